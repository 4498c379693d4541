# ==============================================================================
# config.mk  --  OpenROAD flow settings of the sequencer
# ==============================================================================

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR  := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME         = milbo_sequencer
export PLATFORM            = ihp-sg13g2
export VERILOG_FILES       = $(PROJECT_DIR)/rtl/milbo_sequencer.sv
export SDC_FILE            = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND  = slang

# ------------------------------------------------------------------------------
# Corners, the kit's own Liberty
# ------------------------------------------------------------------------------
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES      = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES       = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The platform's power ring needs a core of at least 100 um, 20 um inside the
# die, although the cells fill only a few percent of it.
export DIE_AREA            = 0 0 140 140
export CORE_AREA           = 20 20 120 120
export PLACE_DENSITY       = 0.60

# Decap cells break rule M1.b of the kit's DRC deck
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE    = 8
export CTS_BUF_DISTANCE    = 100
export HOLD_SLACK_MARGIN   = 0.1
export SETUP_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
export NUM_CORES           = 2
export OR_SEED             = 1
