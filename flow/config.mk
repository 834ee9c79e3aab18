#==============================================================================
# config.mk  ORFS settings of cal_sar on sg13g2_stdcell
#==============================================================================

export DESIGN_NAME           = cal_sar
export PLATFORM              = ihp-sg13g2

export VERILOG_FILES         = $(DESIGN_DIR)/../rtl/cal_sar.sv
export SDC_FILE              = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND    = slang

# The final report records each corner's worst slack beside the overall one.
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl

#------------------------------------------------------------------------------
# Corners
#------------------------------------------------------------------------------
# Both corners are loaded in every session, so repair and the final report
# see the slow setup and the fast hold paths together.
export CORNERS               = slow fast
export SLOW_LIB_FILES        = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES        = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN     = 0.1

#------------------------------------------------------------------------------
# Floorplan and placement
#------------------------------------------------------------------------------
export CORE_UTILIZATION      = 30
export PLACE_DENSITY         = 0.60
export MAKE_TRACKS           = $(DESIGN_DIR)/make_tracks.tcl

# Pins on the left and right edges land beside the ring's via stacks, where
# the router needs many extra passes to clear a Metal3 spacing error.
export PLACE_PINS_ARGS       = -exclude left:* -exclude right:*

#------------------------------------------------------------------------------
# Clock tree
#------------------------------------------------------------------------------
# Liberty limits every pin to a fanout of 8, the tree's leaves included.
export CTS_CLUSTER_SIZE      = 8
export CTS_BUF_DISTANCE      = 100

#------------------------------------------------------------------------------
# Routing and fill
#------------------------------------------------------------------------------
export FASTROUTE_TCL         = $(DESIGN_DIR)/fastroute.tcl

# The platform's list also holds decap cells, which are left out here.
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
