# =============================================================================
# config.mk : stock ORFS flow settings for the DQ logic
# =============================================================================

FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LOGIC_DIR       := $(abspath $(FLOW_CONFIG_DIR)/..)

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export PLATFORM           = asap7
export DESIGN_NAME        = argent_dq_logic
export DESIGN_NICKNAME    = argent_dq_logic
export VERILOG_FILES      = $(sort $(wildcard $(LOGIC_DIR)/rtl/*.sv))
export SDC_FILE           = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 15

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export CORE_UTILIZATION       = 35
export CORE_ASPECT_RATIO      = 1
export CORE_MARGIN            = 2
export PLACE_DENSITY          = 0.45
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0

# One site of padding leaves no two cells abutting, so pin access analyses
# each cell alone. Rows of abutting cells cost 12 to 21 CPU minutes a pass.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

export MIN_ROUTING_LAYER = M2
export MAX_ROUTING_LAYER = M7

# Repair after global routing can spend minutes on a path it cannot mend.
export SKIP_INCREMENTAL_REPAIR = 1

# -----------------------------------------------------------------------------
# Run cost
# -----------------------------------------------------------------------------

export NUM_CORES           = 4
export SKIP_LAST_GASP      = 1
export SKIP_REPORT_METRICS = 1
export USE_FILL            = 0
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
