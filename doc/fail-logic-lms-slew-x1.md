# pll_ctrl: frequency overshoot while the LMS slews g at x1

## What was seen

In scratch runs of the logic bench with the sliding lock detector, the cold starts at ss with slow fractions (N = 20 − 300/65536, 21 + 400/65536, 23 + 200/65536, 24 − 450/65536) reached the SoC's lock time at 23.7 to 24.5 µs over eight noise seeds. The trace showed the frequency 150 to 190 ppm high some 1.5 µs after lms entry, and a phase error of up to 166 ps, while `g` moved from the tt preset (425 codes) to about 230.

## Cause

`d = g·(1 − a)` has a mean of about g/2, so training `g` from a preset that is far off moves the mean DTC delay, at ss by about 90 ps over a few hundred cycles. That is a phase ramp of up to 0.2 ps a cycle, against a proportional step of about 0.16 ps a decision at gear ×1. The loop follows it with long runs of one decision, the integral path winds up, and the frequency overshoots and settles late, which also spoils the lock windows.

## Fix

The first LMS gear runs with the filter still at ×8, whose steps follow the ramp, and the filter drops to ×1 at the first halving of `mu`. The worst SoC lock time over the bench's cold starts fell from 24.5 to 19.0 µs over the eight seeds (scratch runs), and to 18.4 µs in the bench's own run on commit 9972d40. Running the lock detector through the ×8 acquire gear as well was tried and not kept: windows that held the ×8 gear's drift were judged bad and restarted the LMS gears, and at ff and N = 25.6 the flag then rose at 21.4 µs.
