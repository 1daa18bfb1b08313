# pll_ctrl: a count slip returned through a top gear that does not capture

## What was seen

With the relock entered from a railed integral alone, the supply-step cases of the logic bench passed at the bench's own seed but not at others. Over eight noise seeds (scratch runs of `logic_bench steps` with `LOGIC_SEED` 11 to 18, before commit b2a6588, behavioural loop with the real logic), the +1.5 % step at the ff mix never relocked in four seeds and took 29.4 to 31.4 µs in three, and the ±4.5 % steps missed 20 µs in 12 of 48 runs (20.2 to 23.0 µs in 11, never in one). The traces showed a count slip sending track to the top gear, and the top gear and ×8 passing their capture test on balanced blocks of a slipping phase, returning to track, slipping again and repeating every 600 cycles or so. The integral wandered meanwhile, at ff +4.5 % from 687 up to 1,023, the wrong way for a faster DCO.

## Cause

A count slip needs at least two `div` edges off 256 in a quarter, an error of 0.8 % or more, while the top gear captures about ±25 MHz (0.4 %) from a phase that is not slipping. Once the phase slips the decisions carry no frequency information, so the return through the top gear cannot find the frequency, and the capture test of two balanced 64-cycle blocks passes by chance.

## Fix

A count slip in track or in the LMS gears relocks through the FLL at the integral's code, which counts the error and moves the code, hopping bands when it must. A step within the fine bank then costs one or two FLL windows and a return through the acquire gears. On the same eight seeds and the default one the 108 steps in track relocked in 6.76 to 16.89 µs, and with the FLL's closing step of `doc/fail-logic-relock-clipped-step.md` in 6.76 to 11.00 µs (commit ab05fe9). A bad window without a slip still returns at ×8, and a second one before `lock` rises at the top gear.
