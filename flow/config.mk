# ==============================================================================
# config.mk  ORFS settings for the access sequencer
# ==============================================================================

export DESIGN_NAME     = twiline_ctrl
export DESIGN_NICKNAME = twiline_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(DESIGN_DIR)/../rtl/twiline_ctrl.sv)
export SDC_FILE           = $(abspath $(DESIGN_DIR)/twiline_ctrl.sdc)
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(abspath $(DESIGN_DIR)/make_tracks.tcl)

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree as well, so leaves are clustered by
# eight at most and the root gets buffers every 100 um.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

export FASTROUTE_TCL = $(abspath $(DESIGN_DIR)/fastroute.tcl)

# Fill goes in after detailed routing, where decap cells are not clean, so the
# filler step uses plain fillers only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
