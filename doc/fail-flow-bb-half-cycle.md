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

The falling-edge capture itself stays, because it leaves 2 ns of margin on the
`bb` input both ways (13.4 to 31.3 ps of retimer delay against a 2 ns half cycle).

## Fix
The RTL now keeps every path from the `bb` capture but the filter's update within a full cycle (commit 4d17876).

- `pll_ctrl` copies `bb_held` into `bb_late` on the next rising edge of `ckr`. Only the filter takes `bb_held`, so the proportional path keeps its delay, and the LMS, the calibration, the lock detector and the sequencer take `bb_late`.
- The calibration latches the window's sum at the window end and runs its product, compares and scaling over the next 160 cycles on one shift-add unit of 43 bits, with `alpha` and `beta` held in registers. The decision is the same as before and lands 160 cycles after the window end, well inside a window of 1024 or 2048 cycles.
- The LMS registers its step `mu`·(a − ā) from `a` two edges back, so the step meets `bb_late` one edge later and the add and limit compares have a full cycle after it.
- The calibration pairs `bb_late` with the dither sign three edges back.
- The `div` counter became a 4-bit prescaler whose registered carry steps the upper 12 bits, with the all-ones flags of their nibbles registered in between, which also fixes its 0.17 ns miss of the 833 ps period.

The logic bench passed all 246 checks on that commit. The flow then routed with no violation, and with setup at +0.255 ns at slow and +0.630 ns at fast after routing, with no setup repair (`flow.md` section 4). The row `flow_setup` can leave `signoff/pending` once the flow bench is in the sign-off configuration.
