# SDC_FILE is unset by this step, so the constraints come in under SAWRX_SDC
# and are read again now that the tree exists.
set ::clock_tree_built 1
source $::env(SAWRX_SDC)
repair_timing_helper
detailed_placement
