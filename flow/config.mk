# -----------------------------------------------------------------------------
# config.mk  ORFS configuration of pll_ctrl on asap7
# -----------------------------------------------------------------------------

# PROJECT_ROOT is set by flow/run.sh, so the configuration reads the RTL and
# the SDC in place and the flow writes only under WORK_HOME.

export PLATFORM                  = asap7
export DESIGN_NAME               = pll_ctrl
export DESIGN_NICKNAME           = pll_ctrl

export VERILOG_FILES             = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND        = slang
export SDC_FILE                  = $(PROJECT_ROOT)/flow/pll_ctrl.sdc

# Corners
# Synthesis maps on the slow library, and every repair sees both corners.
export CORNER                    = WC
export CORNERS                   = slow fast
export SLOW_LIB_FILES            = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES            = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION          = 30
export CORE_ASPECT_RATIO         = 1
export CORE_MARGIN               = 2
export PLACE_DENSITY             = 0.40

# Timing repair after the tree
# The flow's own repair after the tree runs on the SDC that it wrote at
# placement. It is skipped, and post_cts.tcl reads the project's SDC again
# with the tree built, so the repair sees its derates and propagated clocks.
export SKIP_CTS_REPAIR_TIMING    = 1
export POST_CTS_TCL              = $(PROJECT_ROOT)/flow/post_cts.tcl
export PLL_CTRL_SDC              = $(SDC_FILE)
export HOLD_SLACK_MARGIN         = 20
export SETUP_SLACK_MARGIN        = 0

# Run time
# Setup repair is bounded by count, so a path that fails by more than sizing
# can recover does not take the run's time. The repair after global routing
# is skipped, and hold is repaired after the tree with HOLD_SLACK_MARGIN to
# cover the move to routed parasitics, which report.tcl then judges.
export TNS_END_PERCENT           = 5
export SKIP_LAST_GASP            = 1
export SKIP_INCREMENTAL_REPAIR   = 1
export SKIP_REPORT_METRICS       = 1
export PLL_CTRL_SETUP_ITERATIONS = 100
