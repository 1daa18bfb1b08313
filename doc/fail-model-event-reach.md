# Model: a divider event a time point late stopped the tt run

## What was seen

`signoff sim signoff/fracpll.toml model --corner tt --out build/modelcost/tt` stopped its `high` run with "a divider edge lies 0.82 ps from every ring edge plus the divider's delay", so the bench printed no `lock_high_us`, bandwidth, peaking or jitter at tt. The ss and ff runs passed.

## Cause

`run_model.detector_record` pairs each detector skew with the divider's own listed edge and checks that this edge lies within 0.5 ps of a ring edge plus the divider's delay. The XSPICE event lands at the first time point after the ring's crossing. At cycle 10,983 that crossing fell 0.8 ps before a reference edge's breakpoint, and the event came at the breakpoint. The other 17,408 edges agreed within 1e-7 ps. The skew itself is taken from the ring edge, so only the check was too tight.

## Fix

The reach is 5 ps, which still names one ring edge, a DCO period being over 150 ps. A unit test places one event 0.82 ps late, which must pair, and all events 8 ps off, which must fail. The rerun (`--out build/modelfix/tt`) and the CI run printed every tt figure.
