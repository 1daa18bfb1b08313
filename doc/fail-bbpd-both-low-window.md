# Detector without an input while div is low

## Seen
`divb` was the last divider cell's `ckout`. At moduli 24 to 31 that cell swallows one period of
its clock, and its a and b flops are then both low, so `div` and `divb` sat low together for
8 `ckd` periods (1.25 ns at 6.4 GHz) of every cycle. The `bbpd` bench's run that clocks the
divider-drive detector 1.5 ns after `div` rises, 0.17 ns into that window, found no decision
until `divb` rose: the latch settled 1204, 1215 and 1196 ps after `ckdtc` at tt, ss and ff
(schematic, the bench's calibration and div-low runs on the cells of
`build/det/bbpd_before`, results in `build/det/low_old_C`). With no current in its input pair the
amplifier's `setn`, `rstn` and drains float, at ff above the supply, and the ff loop bench stopped
with "timestep too small" when `divb` rose into that state (`fail-loop-ff-timestep.md`).

## Cause
Two flops of one cell drive the pair, and they are complementary only while the cell divides
by 2. The detector has no defined input during the swallowed period. Before lock, on every slip
and on every re-entry of the lock sequence, `ckdtc` can rise there.

## Fix
`divb` is now a two-fin inverter on `div` inside `divsync`, and the last cell's `ckout` is left
open with its wire load. The pair is complementary in every part of the cycle, and `divb` falls 2.9 to 5.2 ps
after `div` rises. The same run now decides in 33.7, 45.7 and 25.4 ps at tt, ss and ff, at
least 1.75 ns before `ckr` (schematic, `signoff sim signoff/fracpll.toml bbpd --corner tt,ss,ff
-j 3 --out build/det/bbpd_base`). The detector's zero point moves with the new edge and is
given in `bbpd.md`. The ff loop bench still stops at 50 steps a DCO period, now where `divb`
rises while `ckdtc` is high, and keeps 78 (`fail-loop-ff-divb-rise.md`).

The loop bench at tt on commit 3db1f0c locks with this divider (`signoff sim
signoff/fracpll.toml loop --corner tt -j 1 --out build/det/loop_tt`). The whole transistor core
(schematic) counted every cycle of its ten against the program and its error fell from 20.5 to 14.9 ps. The
settling run (fitted behavioural ring and divider, transistor detector) held 3.558 ps of error over its last 32 cycles, with `bb` at 68.8 % ones, and its
record decays from the 19.8 ps step to about zero within 28 cycles and then alternates in sign.
Its divider copy in `benches/loop_settle.py` still takes `divb` from the last cell's a flop, so
that run still shows the 1.25 ns both-low window in every cycle.
