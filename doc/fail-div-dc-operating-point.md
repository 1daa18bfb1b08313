# Divider has no DC operating point

## Seen

The first scratch deck of one `div23` cell and its clock driver failed its operating point at tt. Gmin and source stepping both failed and every node, the driver input included, came out as NaN. With `.options rshunt=1e10` the same deck converged.

## Cause

TSPC nodes float whenever their clock phase disconnects them, so at DC they are held by leakage alone and the matrix is close to singular.

## Fix

The testbench starts every transient from zero with `uic` and discards the first two `div` edges. A deck that holds the divider, the closed loop among them, must also start with `uic` (or give the dynamic nodes `.ic` values) or set a shunt conductance, because its operating point will otherwise fail in the same way.
