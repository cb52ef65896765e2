# ------------------------------------------------------------------
# config.mk: stock OpenROAD flow settings for the lane logic
# ------------------------------------------------------------------
# LANE_ROOT is the project's root, given by flow.sh.
export DESIGN_NAME        = rx_logic
export DESIGN_NICKNAME    = rx_logic
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(LANE_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LANE_ROOT)/flow/constraint.sdc

# The platform would take ABC's target from the SDC's first clock, pclk.
export ABC_CLOCK_PERIOD_IN_PS = 3200

# corners
# The flow repairs and reports at both Liberty corners in one session.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan and placement
export CORE_UTILIZATION   = 50
export PLACE_DENSITY      = 0.56

# clock tree
# Liberty's fanout limit of 8 binds the tree's leaves, and the root needs
# buffers along its wire.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# routing
# Tracks on the cells' own grid, and a lighter layer adjustment, route in
# a third of the platform's time.
export MAKE_TRACKS        = $(LANE_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL      = $(LANE_ROOT)/flow/fastroute.tcl

# fill without decap, so it is placed before detailed routing cleanly
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# reports
export POST_FINAL_REPORT_TCL = $(LANE_ROOT)/flow/corners.tcl
