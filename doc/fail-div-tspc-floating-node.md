# Divider cells clocked twice by a drooping TSPC node

## Seen

The first chain of four `div23` cells, with the raw TSPC output driving the next cell's clock and no keeper, divided by 16.5 and 12.5 in alternate cycles instead of 25 at word 9. The run was a scratch deck at tt, 6.4 GHz, 20 ns from `uic`. The clocks of cells 2 and 3 showed short dips and a slow ramp, and the precharged node of cell 2 fell from 0.7 V to 0.3 V within 250 ps while its clock was high.

## Cause

When flop a falls, its first-stage node (`xa`) loses its pull-down and floats low for the whole evaluate phase, because the clock pmos blocks the pull-up. Coupling from the rising clock and from b lifted it to about 0.2 V. That is enough for the lvt evaluate device to leak, so the precharged node drooped and the output rose part-way. The later cells have clock high phases of 300 ps to 1 ns, long enough for the droop to reach the next cell as a clock edge.

## Fix

A one-fin rvt keeper from `xa` to the evaluate footer, gated by the precharged node, holds `xa` low through the evaluate phase. Flop b got the same keeper. The b input of the swallow stack was moved to the bottom of the stack, away from `xa`, and `ckout` became a static two-inverter copy of a. The same deck then divided by 25 in every cycle, and the testbench gives the right modulus at words 0, 9, 10 and 15.
