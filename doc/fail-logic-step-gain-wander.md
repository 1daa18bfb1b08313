# pll_ctrl: mean g after a DCO step at the ss noise mix

## What was seen

The logic bench's case of a 0.1 % DCO step in track at the ss noise mix, run over four noise seeds, failed at seed 3: the loop relocked 5.15 µs after the step, as the SoC sees it, but the mean of `g` over the last 1,024 cycles of the run lay 0.61 % above its mean over the 1,024 cycles before the step, against the bench's 0.5 %. Seeds 0 to 2 read −0.25 to +0.02 %.

## Cause

The return after a bad window keeps `g`: the LMS is stopped in acquire and resumes with the tracking `mu`. The difference is the LMS's own wander over the 32 µs between the two means. At ss a DTC code is 0.55 % of `g`, and with the ss mix's detector-side noise (3.6 ps rms against 0.87 ps a code) `bb` holds little of a small gain error, so the sign-data update wanders by several tenths of a percent over tens of microseconds.

## Attempts

| Tracking `mu` | Result | Run |
|---|---|---|
| 64 | one of eight scratch seeds read 0.55 % | logic bench, `LOGIC_SEED` 201 to 208, commit 81e8999 |
| 32 | seed 3 reads 0.61 %, seeds 0 to 2 within 0.25 % | logic bench, commit of this note |
| 16 | seed 3 reads 0.49 %, every other check passed | scratch build of the logic bench with `mu` = 16 |

`mu` = 32 is kept. At 16 the case passes by 0.01 % of `g`, so a further seed would likely miss it as well, and the model and the loop were not run with it. The case stays in the bench as a listed miss (`tb/logic_misses.txt`), and the `logic_bench` row stands in `signoff/pending`.

## Present state

With the acquisition's capture fix of commit 4f25339 (`doc/fail-model-wireload-tt-reentry.md`), the case reads 0.37 % at seed 3 (`make logic`, 246 checks, none failed), and it is no longer listed. The fix changes the relock after the step, which passes through acquisition, and `mu` stays at 32. Why the wander of `g` at this seed is now smaller was not traced further, so a further seed may still miss.
