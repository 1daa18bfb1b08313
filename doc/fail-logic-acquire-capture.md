# pll_ctrl: loop left acquire without the phase captured

## What was seen

With the band tables of the dco bench in the logic bench (`make logic`, cases "tt dco table N=25.6" and "ff dco table N=19.2"), two cold starts ended in track with the phase slipping. The DCO sat 2251 ppm and 504 ppm off at 20 µs, the lock flag stayed low, and the LMS, fed by slipping decisions, did not move `g`. The synthetic table had passed, so the fault depended on where the FLL happened to stop.

## Cause

The detector samples the level of `div`, so it has no frequency detection. Once the phase slips, the high and low decisions nearly balance and the loop holds a frequency error only up to its proportional step. At ×64 that step is `alpha`·K_DCO·64 = 16 MHz, while the FLL's exit at ±1 count in 256 cycles leaves up to 25 MHz at N = 25.6 (10 to 15 MHz in these runs). The acquire gear was left on a count of sign changes of `bb`, which a slipping phase also shows for one block as it passes zero, so the sequencer stepped down to ×8 and ×1, where the error could no longer be pulled in.

## Fix

The top gear is ×128 (`gear_top` = 7, a step of 32 MHz). Each acquire gear now waits until two consecutive 64-cycle blocks each hold 16 to 48 high decisions, up to eight times `gear_cycles`. A bad lock window in the lms or track state sends the sequencer back to the top gear. All six cold starts on the dco tables then pass. The first try of gear 7 overflowed the 25-bit proportional sum of `pll_filter` (alpha shifted by 16) and failed 29 checks, so the filter's sums were widened by a bit.
