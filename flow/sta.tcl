read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY_FILE)
set ::clock_tree_built 1
read_sdc $::env(SAWRX_SDC)
read_spef $::env(RESULTS)/6_final.spef

# WORST PATHS
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
puts "setup_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"
