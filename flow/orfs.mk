# =====================================================================
# orfs.mk : conv_ctrl in the stock OpenROAD flow (ORFS), ihp-sg13g2
# =====================================================================
# The design configuration that flow/flow.sh hands to $FLOW_HOME/Makefile.
# FLOW_DIR (this folder) and PLATFORM_DIR (the run-time copy of the
# platform under build/) come from flow.sh.

export DESIGN_NAME     = conv_ctrl
export DESIGN_NICKNAME = conv_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/conv_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/conv_ctrl.sdc
# the SDC again, for the timing repair after the clock tree
export CONV_CTRL_SDC = $(FLOW_DIR)/conv_ctrl.sdc

# The stock flow repairs one corner unless given both
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.0

# Synthesis for area: 8% fewer cells (60,800 against 66,100 um2 before
# placement), a smaller tree, and openb's path within its budget
export ABC_AREA = 1

# Floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60
export TNS_END_PERCENT  = 100

# The Liberty's fanout limit of 8 binds the clock tree too. No delay
# buffers to balance the gates' subtrees against the registers clocked
# by rclk alone: they put up to 0.45 ns more (slow) ahead of openb's
# register, whose output has to reach the core early in the low half of
# rclk (conv_ctrl.sdc); the timing repair after the tree settles what the
# balance would have.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
                  -sink_clustering_size 8 -delay_buffer_derate 0 -no_insertion_delay

# Timing repair after the tree, with the SDC sourced once it is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Routing tracks on the cells' grid, and less blockage of each layer
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Filler without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
