# Detector decision read at the latch before the retimer

## Seen
To make the short `bbpd` deck of the model and loop benches cheaper, each bracket and bisection
run was stopped 0.5 ns after its judged `ckdtc` edge, and the decision was read from the SR
latch's `q` there instead of from `bb` after the `ckr` edge 1.8 ns later. The measured skews of
every run were unchanged, and the short deck's zero point stayed at 12.1537 ps at tt and
8.9785 ps at ff with 22 to 34 % less CPU time. At ss it moved from 19.7993 to 18.0865 ps, because the
third bisection run read 0 at the latch where `bb` reads 1 (schematic, short deck at each corner
from the cells of `build/det/bbpd_before`).

## Cause
Near the zero point at ss the decision reverses after the clock edge. In a single run of that
stimulus (complementary skew 12.81 ps, divider skew 18.95 ps at the pins, waveforms in
`build/det/probe`, schematic) both detectors first leaned towards 0: `rstn` fell to 0.27 V and
`q` fell within 50 ps. The inputs then switched, and with `divb` low the falling side lost its
path to the tail, so `rstn` could not reach ground and the amplifier held about 0.62 V against
0.27 V. The `div` side discharged `setn` slowly through the partly open cross-coupled device,
and about 0.9 ns after the edge the amplifier regenerated the other way and `q` rose again.
The retimer samples the final state, so `bb` reads 1.

## Fix
The latch reading was not kept. A run must last until the retimer has sampled, which leaves
each run nearly as long as it was, so the short deck saves time only by making the first run
the early end of its brackets, one run of eight (`bbpd.md`, section 4). The reversal is part of the detector as the loop sees it: its zero point is defined by
`bb` at the `ckr` edge, 1.65 to 1.95 ns after `ckdtc` in the loop.
