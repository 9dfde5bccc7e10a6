# Stock ORFS settings for the sequencer on ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = monitor_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/monitor_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/monitor_ctrl.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the hook reads
# the constraints under a name of its own.
export SEQUENCER_SDC = $(SDC_FILE)

# Repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# Clock tree. Liberty's fanout limit of 8 holds for the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets count from the built tree, so timing is repaired only after
# the constraints are read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Final figures
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
