# pll_ctrl: a return at x8 that does not capture a frequency step

## What was seen

With a bad window in track sending the sequencer back to acquire at ×8, the logic bench's 0.1 % DCO step at the ff noise mix never relocked in two of eight scratch seeds: the loop went from track to acquire and back every 2,000 cycles, with the frequency swinging by ±1,600 ppm.

## Cause

A 0.1 % step, 6.4 MHz at 6.4 GHz, needs about 1,300 one-sided decisions of the ×1 integral path, so the phase slips before the loop catches it, and by the bad window the phase error is over 1 ns. At ×8 the loop slews that error with large frequency swings, the capture test sees balanced 64-cycle blocks as the phase passes zero, and the return to track at ×1 fails again.

## Fix

A return from track starts at ×8 after a bad window alone. A count slip, or a second bad window before `lock` has risen again, returns through the top gear, keeping `g` and the trim. That alone still left the ff case beyond 20 µs in two of eight seeds (25.6 and 29.0 µs): the trace showed the ×8 gear ending by its time limit of 8·`gear_cycles` without capture, and track then held a 1,000 ppm error for 3,700 cycles, because a phase slipping through whole DCO periods balances the window sums and moves the 256-cycle count by less than one. A return whose ×8 gear times out without capture therefore starts once more from the top gear. On commit 81e8999 the bench's step cases relock in 4.9 µs (ss) and 6.9 µs (ff), and over eight other seeds (scratch runs) the ff case relocked in 6.9 to 10.3 µs.
