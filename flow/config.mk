# Sequencer flow configuration

# The stock OpenROAD flow reads this file through DESIGN_CONFIG, and flow/ctrl_flow.tcl passes it.

FLOW_INPUTS := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_INPUTS)))

export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_INPUTS)/ctrl.sdc

# Pass the SDC under a name of our own
# SDC_FILE is unset by the time the post-tree hook runs.
export CTRL_SDC = $(FLOW_INPUTS)/ctrl.sdc

# Time both corners
# The flow repairs one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# The core keeps room inside the power ring for one TopMetal1 stripe at 13.6 um.
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6

# Align the tracks with the cells' grid
export MAKE_TRACKS = $(FLOW_INPUTS)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_INPUTS)/fastroute.tcl

# Build the clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing once the tree is built, with port delays against it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_INPUTS)/post_cts.tcl

# Fill without decap cells
# Decap cells put in as fill after routing break the kit's rules.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
