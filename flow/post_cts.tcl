# -----------------------------------------------------------------------------
# post_cts.tcl  Timing repair of pll_ctrl once the clock tree is built
# -----------------------------------------------------------------------------

set ::clock_tree_built 1
read_sdc $::env(PLL_CTRL_SDC)
estimate_parasitics -placement

repair_timing_helper -setup -max_iterations $::env(PLL_CTRL_SETUP_ITERATIONS)
repair_timing_helper -hold

detailed_placement
check_placement -verbose
