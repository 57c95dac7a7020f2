# ==============================================================================
#  config.mk  OpenROAD flow settings of guilloche_ctrl on asap7
# ==============================================================================

# ------------------------------------------------------------------------------
#  Design
# ------------------------------------------------------------------------------
export PLATFORM           = asap7
export DESIGN_NAME        = guilloche_ctrl
export DESIGN_NICKNAME    = guilloche_ctrl
export VERILOG_FILES      = $(sort $(wildcard $(GUILLOCHE_ROOT)/rtl/*.sv))
export SDC_FILE           = $(GUILLOCHE_ROOT)/flow/constraints.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC's periods are variables, which the flow's own scan misses. The
# mapping target is the ref period, where the trim arithmetic lies. At the
# cnt_clk period abc spent over seven minutes on the multipliers.
export ABC_CLOCK_PERIOD_IN_PS = 4000

# The generic abc pass ran for over a quarter of an hour on the trim
# multipliers, so only the flow's own mapping pass is kept
export SYNTH_ARGS         = -noabc

# ------------------------------------------------------------------------------
#  Corners
# ------------------------------------------------------------------------------
# Synthesis maps at the slow corner. Placement, tree and route repair both.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 10

# Repair after the tree runs from post_cts.tcl with a cap on setup moves. The
# repair after global routing is skipped because it repeated the same
# unbounded setup repair.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(GUILLOCHE_ROOT)/flow/post_cts.tcl
export SKIP_INCREMENTAL_REPAIR = 1

# ------------------------------------------------------------------------------
#  Floorplan and placement
# ------------------------------------------------------------------------------
# At utilisation 40 and density 0.60 the detailed router took five passes to
# clear 3137 violations. Here it takes four.
export CORE_UTILIZATION   = 35
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.50

# ------------------------------------------------------------------------------
#  Run
# ------------------------------------------------------------------------------
export OR_SEED            = 7
export NUM_CORES         ?= 2
