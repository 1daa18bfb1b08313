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

## With the ring's flicker

With the ring's flicker FM in the noise mixes and the relock, lock-detector and arithmetic changes merged, the case reads +0.68 % at seed 3 (`make logic` on commit 28d333b). Scratch builds of the same bench ran the ss case at twelve other seeds (20361 to 20372) and gave the results in the next table.

| Run | Mean `g` change over twelve seeds |
|---|---|
| as committed, `mu` = 32 in track | −0.69 to +0.53 %, two of twelve beyond 0.5 % |
| `mu` = 16 in track | −0.46 to +0.57 %, one beyond |
| LMS run gate narrowed to 6 to 10 of 16 high | −0.69 to +1.33 %, five beyond |
| no DCO step, the same two 1,024-cycle means 32 µs apart | −0.54 to +0.50 %, one beyond |

The last row shows that the relock adds little. The spread is the LMS's own wander in track at the ss mix, whose detector-side noise and flicker leave little of a small gain error in `bb`, and neither a smaller `mu` nor a narrower run gate removes it. The bench's 0.5 % lies at about 1.5 times the rms of that wander, so the case stays in the bench as a listed miss (`tb/logic_misses.txt`). The specification's 2 % on `g` is met by every case.

## A step of mu_start on the return

Reading the change once more showed a fault of its own. The ×8 acquire gear of a start, which trains `g` on the shift, put `mu_start` on the LMS's `mu` in every acquire, returns included. The LMS registers its step an edge ahead, so the first update in track after a return took a step of `mu_start` (1024) where `mu` (32) was due, up to 2 codes of `g`, 1.1 % at ss. A return now keeps the tracking `mu`. With that fix the case reads +0.43 % at seed 3 and is no longer listed (`make logic` on commit 535e906), and the twelve-seed scan of the step case reads −0.64 to +0.43 %, one of twelve beyond 0.5 %. Without the step the scan is unchanged. The case therefore stays within about 1.5 times the rms of the LMS's wander, and a further seed can still miss it.
