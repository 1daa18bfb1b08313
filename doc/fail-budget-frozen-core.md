# Frozen-point noise of the core without an operating point

## What was seen

The first edge-noise deck held only the nodes on the edge paths and left the rest of the core to its DC solution. At tt the operating point of every frozen point failed: gmin stepping, source stepping and the transient start all failed, the solution was NaN, and `.noise` stopped with "Timestep too small ... trouble with node p1". After 14 minutes two of the 25 points had finished, and the run was stopped.

## Cause

The TSPC cells of the divider and the latches of the detector have no DC operating point of their own (`doc/fail-div-dc-operating-point.md`), and the ring left free sits at its metastable point.

## Fix

Every node of the core is now held at its value at the frozen instant, so the operating point is given, and the current noise into a held node is exactly its short-circuit noise. Only the detector's integration nodes (`xdiv`, `xbar`, `tail`) are left free for its input-referred noise. The 23 frozen points and the detector point then take about 6 s together at tt.
