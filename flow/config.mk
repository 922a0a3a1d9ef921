export DESIGN_NAME = sawrx_wake
export DESIGN_NICKNAME = sawrx_wake
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SAWRX_ROOT)/rtl/sawrx_wake.sv
export SDC_FILE = $(SAWRX_ROOT)/flow/sawrx_wake.sdc
export SAWRX_SDC = $(SDC_FILE)

# CORNERS
LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The power ring needs a core of at least 100 um a side, far more than the
# few dozen cells need. The core snaps inward to the rows and sites, so it
# is drawn a little larger.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 126 126
export PLACE_DENSITY = 0.3

# CLOCK TREE
# Liberty allows a fanout of 8, which binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SAWRX_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05

# ROUTING
export MAKE_TRACKS = $(SAWRX_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SAWRX_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(SAWRX_ROOT)/flow/pre_route.tcl
