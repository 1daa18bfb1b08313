# pll_ctrl: trim scaled from the sequencer's live gains

## What was seen

Two size changes were made on separate branches from commit 99876db. The trim dropped its own copies of the loaded `alpha` and `beta` and took the base of every scaling step from the sequencer's outputs. The sequencer dropped its registers of those outputs and formed them from the quotient register, or from the fields in idle. Each branch passed the logic bench alone. Reading the merged RTL showed that after a preset start the sequencer's outputs read the quotient register, which the band search also uses, so the trim's next decision would scale a gain that it had never been loaded with.

## Cause

Each side relied on the other to hold the loaded values, and neither did. The logic bench has no case in which the trim decides after a preset start, so neither branch's bench run could show it.

## Fix

The trim keeps `alpha_base` and `beta_base` again, written only by a load (commit 3eb2e6c). The merged logic gave the same `bash tb/run_logic.sh` log as the sequencer's branch, with 529 passed and the one listed miss. The logic bench now starts the loop from a preset with `alpha` and `beta` loaded a factor of three low, at the tt and ss mixes with the calibration on (`trimmed after a preset start`). The calibration must bring the measured f_3dB into 2 to 10 MHz with at most 3 dB of peaking and at least double `alpha`, keeping β/α at its loaded ratio within the quantisation of the scaled `alpha`. With the fix, `bash tb/run_logic.sh` on the present logic gave 4.48 and 4.52 MHz with `alpha` at 1.281 and 2.656 LSB (531 passed and the one listed miss). In a scratch copy whose trim took its scaling base from the sequencer's `alpha_value` and `beta_value` again, both cases failed at 1.24 and 0.87 MHz with `alpha` stuck at 0.438 LSB, and every other case but the listed miss passed.
