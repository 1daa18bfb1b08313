# pll_ctrl: slow fractions at ss held in acquire to the gear's time limit

## What was seen

The logic bench's cold starts at ss and at the ss noise mix, at fractions of 1/256, 1/192, 1/128, 1/96 and 1/64 either side of an integer (N = 20 ± k, 22 + k, 23 − k and 25 ± k, four noise seeds each), locked as the SoC sees it between 14.50 and 21.20 µs (`make logic` on commit 58a0783, behavioural loop with the real logic). 28 of the 240 locked after 20 µs, at 20.12 to 21.20 µs, all of them at 1/128 and 1/192. In every one of the 28 the sequencer stayed in acquire for 1,280 to 1,408 cycles, against 384 to 768 cycles at 1/256, 1/96 and 1/64. Over eight other noise seeds (scratch runs with `LOGIC_SEED` 301 to 308 on the same commit, 480 cold starts) 58 locked after 20 µs, the worst at 21.95 µs (N = 25 − 1/192, set by `g`).

## Cause

The LMS is stopped in acquire, and a cold start's preset of `g` is tt's gain, 85 % high at ss and 91 % at the ss mix. Until the first LMS gear trains it, `d` carries (g − g_DTC)·(1 − a), a sawtooth of 0.85 to 0.91 of a DCO period (136 to 182 ps) over each accumulator period. The loop at ×8 follows the ramp with a lag, and the step at each wrap gives a run of decisions of one sign. An accumulator period of 128 cycles spans exactly two of the capture test's 64-cycle blocks, and one of 192 cycles three, so the ramp and the wrap fall into the blocks the same way in every period, and two consecutive blocks seldom both hold 16 to 48 high decisions. In 74 of the 96 cold starts at these two fractions the ×8 gear ended at its limit of 8·`gear_cycles` (1,024 cycles, 4.1 µs), and the LMS gears started about 700 cycles later than at the neighbouring fractions. In a scratch run with the preset of `g` at the DTC's own gain, acquire took 384 to 576 cycles at every fraction and all 240 cold starts locked by 16.94 µs.

## Attempts

The attempts are given in the next table. Each was a scratch build of the logic bench on commit 58a0783, run over the whole bench.

| Attempt | Result |
|---|---|
| The first LMS gear judged every 64 cycles instead of every 192, so that it ends once `g` stops moving | 86 checks failed, 4 of them cases that passed before, because the first gear could end after 64 cycles with `g` still far from its value |
| The shift's training weight ±½ instead of ±¼ in the first LMS gear at slow fractions, so that `g` trains in about half the time | 27 of the 240 locked after 20 µs, the worst at 21.40 µs, and every other check passed |
| The shift's training run through the first ×8 acquire gear of a cold start at `mu_start`, with no other LMS update in acquire (near an integer the training then starts in that gear as well) | 486 passed and 0 failed, the 240 locked by 17.34 µs and the 480 scratch cold starts with `LOGIC_SEED` 301 to 308 by 17.38 µs, and the worst other cold start fell from 18.98 to 17.10 µs |

The first two leave the cause in place and were not kept. The third removes it, because `g` is trained before the capture test judges the blocks, but it sets the LMS controls of the acquire state in `rtl/pll_sequencer.sv` and needs a port from the sequencer to `pll_lms` through `rtl/pll_ctrl.sv`, so it was not committed with these cases. The 28 cases stay in the bench as listed misses (`tb/logic_misses.txt`).

## Fix

The third attempt is now in the design. In the ×8 acquire gear of a start, but not of a return, the sequencer runs the LMS at `mu_start` with the coarse flag, and `pll_lms` takes only the shift's training updates in acquire. On commit 2deb270, with the other changes of the logic merged, the 240 cold starts locked between 14.50 and 17.61 µs, median 15.56 µs (`make logic`), and over eight other noise seeds (scratch runs of `logic_bench slow` with `LOGIC_SEED` 301 to 308, 1,920 cold starts) between 14.50 and 18.62 µs, all from the behavioural loop with the real logic. The 28 cases are no longer listed misses. The model's cold starts at 19.2 and 25.6 are not slow fractions and do not train in acquire.
