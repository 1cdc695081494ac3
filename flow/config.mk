# rm_ctrl through the stock ihp-sg13g2 flow
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = rm_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../logic/rm_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is unset by the time the clock tree is built, so the hook reads this one
export RM_CTRL_SDC = $(FLOW_DIR)/constraint.sdc

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl

# corners and repair
export CORNERS            = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100

# The Liberty fanout limit of 8 holds on the clock tree too, so leaves are clustered by 8 and the root
# is buffered along its length.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets count from the built tree. The flow's own repair after the tree is skipped and run
# again from the hook, once the SDC has been read with the tree in place.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Decaps carry Metal1 inside the cell and the fill goes in after detailed routing, so only the empty
# fill cells are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
