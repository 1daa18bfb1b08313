# pll_ctrl: a return at x8 that does not capture a frequency step

## What was seen

With a bad window in track sending the sequencer back to acquire at ×8, the logic bench's 0.1 % DCO step at the ff noise mix never relocked in two of eight scratch seeds: the loop went from track to acquire and back every 2,000 cycles, with the frequency swinging by ±1,600 ppm.

## Cause

A 0.1 % step, 6.4 MHz at 6.4 GHz, needs about 1,300 one-sided decisions of the ×1 integral path, so the phase slips before the loop catches it, and by the bad window the phase error is over 1 ns. At ×8 the loop slews that error with large frequency swings, the capture test sees balanced 64-cycle blocks as the phase passes zero, and the return to track at ×1 fails again.

## Fix

A return from track starts at ×8 after a bad window alone. A count slip, or a second bad window before `lock` has risen again, returns through the top gear, keeping `g` and the trim. On commit 9972d40 the bench's step cases relock in 4.9 µs (ss) and 6.9 µs (ff). Over eight other seeds the ff case relocked in 7 to 29 µs, beyond 20 µs in two, where the first return at ×8 did not capture. That stays open in `signoff/pending` (`relock-step-ff`).
