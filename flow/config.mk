export DESIGN_NAME = los_cal
export PLATFORM    = ihp-sg13g2

# FLOW_DIR is passed in by flow/run.py
export VERILOG_FILES = $(FLOW_DIR)/../rtl/los_cal.sv
export SDC_FILE      = $(FLOW_DIR)/los_cal.sdc

# the post-CTS hook reads the SDC again, and SDC_FILE is unset by then
export LOS_CAL_SDC = $(FLOW_DIR)/los_cal.sdc

# timing corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.55

# routing tracks on the cells' grid
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, in the hook with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
