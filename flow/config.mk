# ==============================================================================
# config.mk        OpenROAD flow settings for rotdsm_logic
# ==============================================================================
FLOW_FOLDER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = rotdsm_logic
export DESIGN_NICKNAME    = rotdsm_logic
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_FOLDER)/../rtl/rotdsm_logic.sv
export SDC_FILE           = $(FLOW_FOLDER)/rotdsm_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# The clock leaves several nanoseconds on every path, so synthesis maps for area.
export ABC_AREA           = 1

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan, placement and clock tree
# ------------------------------------------------------------------------------
export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.10

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------
export MAKE_TRACKS   = $(FLOW_FOLDER)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl

# Decap cells as fill break the rules once routed, so only fill cells go in.
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
