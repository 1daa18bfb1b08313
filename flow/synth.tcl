# -----------------------------------------------------------------------------
# synth.tcl  Generic synthesis and asap7 mapping of pll_ctrl
# -----------------------------------------------------------------------------

yosys -import

set root $::env(SYNTH_ROOT)
set libs [split $::env(SYNTH_LIBS)]

# Same cells as the flow's DONT_USE_CELLS
set dont_use {}
foreach pattern {*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*} {
    lappend dont_use -dont_use $pattern
}

set liberty {}
foreach lib $libs {
    read_liberty -lib $lib
    lappend liberty -liberty $lib
}

read_slang --keep-hierarchy --top pll_ctrl {*}[lsort [glob $root/rtl/*.sv]]
hierarchy -check -top pll_ctrl
synth -top pll_ctrl
tee -q -o stat_generic.txt stat

# Mapping
dfflibmap {*}$liberty {*}$dont_use
abc {*}$liberty {*}$dont_use
opt_clean -purge
tee -q -o stat.txt stat {*}$liberty -top pll_ctrl
