# ==============================================================================
# config.mk    hoonel_ctrl through the stock ORFS flow
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME           = hoonel_ctrl
export DESIGN_NICKNAME       = hoonel_ctrl
export PLATFORM              = ihp-sg13g2

# Synthesis
export VERILOG_FILES         = $(FLOW_DIR)/../rtl/hoonel_ctrl.sv
export SYNTH_HDL_FRONTEND    = slang
export SDC_FILE              = $(FLOW_DIR)/constraint.sdc
export FLOW_SDC_FILE         = $(FLOW_DIR)/constraint.sdc

# Corners
export CORNERS               = slow fast
export SLOW_LIB_FILES        = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES        = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The stock power ring needs a core of about 100 um that sits 20 um inside the
# die, so the block's few cells get far more room than they use. The core's edges are on
# the 0.48 um site and the 3.78 um row grid.
export DIE_AREA              = 0 0 141.12 141.12
export CORE_AREA             = 20.16 22.68 120.96 120.96
export MAKE_TRACKS           = $(FLOW_DIR)/make_tracks.tcl

# Placement and clock tree
# Liberty's fanout limit of 8 holds for the tree as well.
export PLACE_DENSITY         = 0.65
export CTS_CLUSTER_SIZE      = 8
export CTS_BUF_DISTANCE      = 100
export HOLD_SLACK_MARGIN     = 0.1

# Routing
export FASTROUTE_TCL         = $(FLOW_DIR)/fastroute.tcl
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/restore_clock.tcl

# Decap cells break rule M1.b, so rows are filled with fill cells alone.
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
