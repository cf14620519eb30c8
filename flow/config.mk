# Squill sequencer on the ihp-sg13g2 platform; paths count from the project's root
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = squill_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SQUILL_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(SQUILL_ROOT)/flow/constraint.sdc
# The SDC is sourced again after the clock tree, when the flow has unset SDC_FILE
export SQUILL_SDC = $(SDC_FILE)

# Slow and fast stdcell corners, timed and repaired together
# The kit's own Liberty is taken, which is newer than the platform's copy.
export SQUILL_LIBS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SQUILL_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SQUILL_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(SQUILL_LIBS)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# Floorplan
# About 200 cells, at 35% so that hold buffers find room. The stock margin holds the power ring.
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Tracks on the cells' grid
export MAKE_TRACKS = $(SQUILL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SQUILL_ROOT)/flow/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves and root too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree, against port budgets that follow the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SQUILL_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Fill without decap cells, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(SQUILL_ROOT)/flow/fill.tcl
