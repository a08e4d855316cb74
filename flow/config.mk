# ==============================================================================
# config.mk  --  stock OpenROAD flow settings for sar_logic
# ==============================================================================

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR     := $(abspath $(FLOW_DESIGN_DIR)/..)

export DESIGN_NAME        = sar_logic
export DESIGN_NICKNAME    = sar_logic
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/sar_logic.sv
export SDC_FILE           = $(FLOW_DESIGN_DIR)/sar_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DESIGN_DIR)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree and timing repair
# ------------------------------------------------------------------------------

# The kit's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# The SDC leaves the clock ideal until the tree is built, so the stock repair
# after the tree is skipped. post_cts.tcl reads the SDC again with the tree in
# place and repairs against it. SDC_FILE is unset by then, so its path goes
# under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DESIGN_DIR)/post_cts.tcl
export SAR_LOGIC_SDC      = $(SDC_FILE)

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.02

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

export FASTROUTE_TCL      = $(FLOW_DESIGN_DIR)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
