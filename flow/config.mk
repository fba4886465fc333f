# Wake logic flow configuration

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = wake_logic
export DESIGN_NICKNAME = wake_logic
export PLATFORM = ihp-sg13g2

# Netlist and constraints
# The netlist comes from the project's own synthesis, which the run script passes in WAKE_NETLIST. The
# constraints go in twice: as SDC_FILE, and under a name that the post-tree step can still read.
export SYNTH_NETLIST_FILES = $(WAKE_NETLIST)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export WAKE_SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Clock tree
# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# No repair after global routing
# With both corners in one session, a divided clock takes the slow corner's latency at the fast corner too.
# The repair after global routing then chased a 2.9 ns hold miss that neither corner shows alone, and added
# 13 delay cells (about 4 nA of leakage). Timing is repaired once after the tree and judged one corner at
# a time.
export SKIP_INCREMENTAL_REPAIR = 1

# Routing
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap
# Decap cells leak about 50 pA/um2 and break rule M1.b, so only the plain fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
