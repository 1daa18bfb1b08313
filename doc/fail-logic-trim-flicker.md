# pll_ctrl: coarse trim step after settling with the ring's flicker

## What was seen

Once the ring's flicker FM was added to the logic bench's noise mixes, the case "ff quiet mix N=25.6" failed its check "calibration settles" (`make logic` on commit 1d6a15c, behavioural loop with the real logic). The calibration settled at 41.67 µs, and one long window at 115.40 µs took a coarse step of `alpha`. `alpha` stayed within 18 to 23 (1/32 LSB) against 21.5 for the target f_c, so the case's check of `alpha` passed. Without flicker the case had passed (246 checks, none failed).

## Attempts

| Attempt | Result | Run |
|---|---|---|
| the lock detector and `loss_sum` = 192 of commit 8d72d61, with the flicker | the same coarse step at 115.40 µs | scratch copy of the logic bench with that RTL |
| eight further noise seeds | no coarse step after settling at any of them, `alpha` 18 to 23 | `logic_bench settle` with `LOGIC_SEED` 201 to 208, a build with the logic of commit 1d6a15c |
| the flicker generator drawing one Box-Muller value a draw, as the white noise does | the case passed, and the 0.1 % step at the ss mix, seed 1, moved mean `g` by 0.548 % against the bench's 0.5 % | scratch build before commit 1d6a15c |

## Present state

The coarse step comes from the loop-gain calibration (`pll_trim`), which this change leaves alone, and one seed in nine takes it. The third row shows that at least one other case, the LMS's wander after a step at ss, is as close to its limit under the flicker. The case stays in the bench as a listed miss (`tb/logic_misses.txt`), and the `logic_bench` row stands in `signoff/pending`.
