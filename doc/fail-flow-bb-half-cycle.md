# Setup at the slow corner on the paths from the bb capture

## Seen
In the first runs of the stock ORFS flow of `pll_ctrl` (`flow` bench, slow corner, 5 % derate),
the synthesised netlist already missed setup by 4.2 ns before placement, and the repair after
floorplan, placement and the clock tree recovered less than 0.4 ns of it. The worst endpoints are
`trim.scale`, `trim.was_low`, `trim.settled` and `trim.was_high`, followed by `lms.g_reg`, about
0.7 ns short before placement. Every one of these paths starts at `bb_held`, the flop that takes
`bb` on the falling edge of `ckr`. The figures after global routing are in `flow.md`.

## Cause
`bb_held` launches on the falling edge and its loads capture on the rising edge, so every path
from it has half a cycle, 2 ns. In `pll_trim` the decision at a window end runs in that half
cycle from `bb` through the window sum, the product of the sum with `alpha`, the gain count and
`g` (a 40-bit product of four factors), the comparisons with the goal, the new scale and the two
products of the scale with the base gains, whose limits enable the write of `scale`. That is
about 6.2 ns of logic at the slow corner before placement. In `pll_lms` the add or subtract of
the step, chosen by `bb`, and the limit compares on the 36-bit sum take about 2.6 ns.

The falling-edge capture itself is the fix of review finding C3 and leaves 2 ns of margin on the
`bb` input both ways (13.4 to 31.3 ps of retimer delay against a 2 ns half cycle).

## Fix
None in the flow: no constraint or repair can give these paths more time, and the RTL is not
part of this work. Two RTL changes would serve. The window decision in `pll_trim` can take the
window's last sum from a register and run over the following cycles, because `scale` changes
once a window of 1024 or 2048 cycles. The LMS can form both `g + step` and `g − step` with their
limits before `bb` arrives and select between them with `bb` at the end, which leaves `bb` a
single multiplexer to drive. The row `flow_setup` stays in `signoff/pending` until the RTL
closes timing.
