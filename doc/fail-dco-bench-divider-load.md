# DCO testbench with the div23 cell as the divider load

## What was seen

With the first div23 cell loading `ckd`, a typical-corner trial of the DCO testbench over bands 0 to 3 (eight points, 55 steps a DCO cycle) stopped on "Timestep too small", reported at node `cb0`, in three of the eight points with `modin` and `p` tied low. With `p` tied high, five of the eight failed. The same trial with a lumped capacitor in place of the cell passed every point. Halving the step made the trial with the cell pass, but it took 38 s instead of 15 s.

## Cause

Not isolated. The cell alone, clocked at 2.5 GHz through 200 Ω with the same step, ran clean. With `modin` and `p` both low the node between the two lower devices of its swallow stack has no path to a rail, which was the first suspect, but tying `p` high did not cure the failures.

## Fix

The testbench loads `ckd` with 1.5 fF × kcap, the clock-gate load of the first cell. The inverter that drives `ckd` isolates the ring from this load, so the band table does not depend on the choice. The closed-loop deck, which has the real divider on the same buffer, may meet the same failure at 50 steps a cycle.
