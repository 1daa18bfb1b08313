# -----------------------------------------------------------------------------
# report.tcl  Slack, violations, power and area of the routed pll_ctrl
# -----------------------------------------------------------------------------

# The flow's own corner list may differ from what sign-off needs, so this
# session loads the slow and fast corners itself, and typical for power.

set report $::env(FLOW_REPORT)

# =============================================================================
# Design and corners
# =============================================================================

define_corners slow fast typical
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
foreach lib $::env(TC_NLDM_LIB_FILES) { read_liberty -corner typical $lib }

read_db $::env(RESULTS_DIR)/5_route.odb
set ::clock_tree_built 1
read_sdc $::env(PLL_CTRL_SDC)

# Extraction
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS_DIR)/pll_ctrl.spef
foreach corner {slow fast typical} {
    read_spef -corner $corner $::env(RESULTS_DIR)/pll_ctrl.spef
}

# =============================================================================
# Slack
# =============================================================================

set out [open $report w]
puts $out "section slack"
foreach corner {slow fast} {
    puts $out "setup $corner [sta::worst_slack -max -corner $corner]"
    puts $out "hold $corner [sta::worst_slack -min -corner $corner]"
}

# =============================================================================
# Routing
# =============================================================================

puts $out "section routing"
puts $out "antenna [check_antennas]"
puts $out "unrouted [expr {[design_is_routed] ? 0 : 1}]"

# =============================================================================
# Area and power
# =============================================================================

# Fill and tap cells are left out of the cell area.
set block [ord::get_db_block]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
set physical [concat $::env(FILL_CELLS) $::env(TAP_CELL_NAME)]
set cells 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[lsearch -exact $physical [$master getName]] < 0} {
        set cells [expr {$cells + double([$master getWidth]) * [$master getHeight]}]
    }
}
set die [$block getDieArea]

puts $out "section area"
puts $out "die_um2 [expr {double([$die dx]) * [$die dy] / $micron / $micron}]"
puts $out "cells_um2 [expr {$cells / $micron / $micron}]"
puts $out "design_um2 [expr {[rsz::design_area] * 1e12}]"
puts $out "utilization_pct [expr {[rsz::utilization] * 100}]"
close $out

# Worst paths, before div is redefined for power
report_checks -path_delay max -corner slow -group_path_count 5 > $::env(FLOW_PATHS)
report_checks -path_delay min -corner fast -group_path_count 5 >> $::env(FLOW_PATHS)
report_checks -path_delay min -corner slow -group_path_count 5 >> $::env(FLOW_PATHS)
report_checks -path_delay max -corner fast -group_path_count 5 >> $::env(FLOW_PATHS)

# =============================================================================
# Power
# =============================================================================

# In lock div averages the reference rate, so its clock is taken at 4 ns.
# Each SAIF of FLOW_SAIF annotates the register outputs and the inputs from a
# dump of the locked loop, and OpenSTA propagates that activity through the
# gates. The annotated counts go into the report, so that a dump whose names
# miss the netlist is seen. The clock inputs are left out of the count,
# because OpenSTA reports a clock pin's activity from its clock, and the
# dump's ckr and div run at the clocks' 250 MHz.
create_clock -name div -period 4000 [get_ports div]

set out [open $report a]
if {$::env(FLOW_SAIF) ne ""} {
    foreach {label saif} $::env(FLOW_SAIF) {
        read_saif -scope pll_ctrl $saif
        set registers 0
        set registers_annotated 0
        foreach pin [all_registers -output_pins] {
            incr registers
            if {[lindex [get_property $pin activity] 2] eq "saif"} { incr registers_annotated }
        }
        set inputs 0
        set inputs_annotated 0
        foreach port [all_inputs -no_clocks] {
            incr inputs
            if {[lindex [get_property $port activity] 2] eq "saif"} { incr inputs_annotated }
        }
        puts $out "section activity_$label"
        puts $out "registers $registers"
        puts $out "registers_annotated $registers_annotated"
        puts $out "inputs $inputs"
        puts $out "inputs_annotated $inputs_annotated"
        report_power -corner typical > $::env(FLOW_POWER)_$label.txt
    }
} else {
    set_power_activity -input -activity 0 -duty 0.5
    set_power_activity -input_ports bb -activity 0.5 -duty 0.5
    set_power_activity -global -activity $::env(FLOW_ACTIVITY) -duty 0.5
    report_power -corner typical > $::env(FLOW_POWER)_stated.txt
}
close $out
