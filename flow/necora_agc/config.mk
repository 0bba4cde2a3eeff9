export DESIGN_NAME = necora_agc
export DESIGN_NICKNAME = necora_agc
export PLATFORM = ihp-sg13g2

AGC_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
AGC_RTL ?= $(abspath $(AGC_FLOW_DIR)/../../ip/necora_agc.sv)

# tools/agc_flow.py writes the hook scripts here before it starts the flow
AGC_HOOKS ?= $(abspath $(WORK_HOME))/hooks
export AGC_SDC = $(AGC_FLOW_DIR)/constraint.sdc

export VERILOG_FILES = $(AGC_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(AGC_SDC)

# both corners of the kit's own Liberty, so the flow repairs hold at the fast one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export NUM_CORES = 2

# floorplan
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.7

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(AGC_HOOKS)/make_tracks.tcl
export FASTROUTE_TCL = $(AGC_HOOKS)/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# port budgets count from the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(AGC_HOOKS)/post_cts.tcl

# fillers without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
