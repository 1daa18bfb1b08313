# -----------------------------------------------------------------------------
# stage.tcl  Slack of pll_ctrl after the clock tree
# -----------------------------------------------------------------------------

# Placement parasitics, the project's SDC and propagated clocks, as the repair
# after the tree saw them

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }

read_db $::env(RESULTS_DIR)/$::env(FLOW_STAGE_DB)
set ::clock_tree_built 1
read_sdc $::env(PLL_CTRL_SDC)
source $::env(SET_RC_TCL)
estimate_parasitics -placement

set out [open $::env(FLOW_STAGE_REPORT) w]
puts $out "section slack"
foreach corner {slow fast} {
    puts $out "setup $corner [sta::worst_slack -max -corner $corner]"
    puts $out "hold $corner [sta::worst_slack -min -corner $corner]"
}
close $out

report_checks -path_delay min -corner fast -group_path_count 5 > $::env(FLOW_STAGE_PATHS)
report_checks -path_delay max -corner slow -group_path_count 5 >> $::env(FLOW_STAGE_PATHS)
