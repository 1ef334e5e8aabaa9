PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = pcg_bist
export DESIGN_NICKNAME = pcg_bist
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/pcg_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/pcg_bist.sdc

# SDC_FILE is unset once the tree is built, so the post-CTS step reads this copy of the path.
export BIST_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Strong clock buffers keep the tree short, and with it the gap between the rising edge at chain A's
# registers and the inverted edge at chain B's, which the half-period port paths see.
export CTS_BUF_LIST = sg13g2_buf_8
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# TIMING REPAIR
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# ROUTING
# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get the cells' own pitches.
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# The fill step runs after detailed routing, where decap cells are not clean, so it places fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
