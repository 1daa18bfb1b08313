# CI over its CPU and wall-time budget

## What was seen

The CI run of `bash .ci/run` on commit 4e31902 (fresh clone, empty HOME, 8 cores) took 4991 s (83 minutes) of wall time (spec phase 2383 s, faults 2522 s) and about 297 CPU minutes, against 200 CPU minutes in all and 60 minutes of wall time. Its verdict was SIGNOFF OPEN with every failure on `signoff/pending`. The run before these changes, on commit bb0f701, took 3364 s and about 361 CPU minutes.

## Cause

Six runs of the `model` bench dominate: three in the spec phase and three for the planted fault that must move a model row (`dtc-inverted-spur`), at 22 to 29 CPU minutes each. The `loop` bench takes 18 to 33 CPU minutes a corner (ff at 78 steps a DCO period, `doc/fail-loop-ff-divb-rise.md`). Both benches run the same block fits (ring points, the short DTC and detector decks), because benches share no results.

The wall time has two tails. In the spec phase the `loop` bench at ff started last and ran alone on its two threads. In the fault phase signoff ran the four faults side by side under `-j 4`, so the `model` bench's three corners for the spur fault got one slot and partly ran one after another (tt 18:22 to 18:37, ff from 18:37).

## Attempt 1

Each command bench takes `BENCH_WORKERS` threads (two in CI) and signoff runs with `-j` of the cores over that. The `dco` bench runs every eighth band and then only the bands that can reach 4.8 to 6.4 GHz (CPU time about a third of the full sweep; `make dco-sweep` keeps the full one). The `dtc` bench runs 76 codes in place of 262, and the `dtc` and `dtc_mc` runs stop at each code's own edge. The detector's short deck saves one run of eight. The CPU time fell from about 361 to about 297 minutes, and the wall time rose from 3364 to 4991 s, most of it in the fault phase.

## Attempt 2

Two costs are cut without a change to any deck or figure. A model run whose logic enters FAIL now ends 64 reference cycles later, because the logic stays there until `enable` is written low (`doc/model.md`, section 3). Under the planted inverted-DTC fault every run but `monitor` fails calibration. The fit runs that the `model` and `loop` benches both make (the ring points at tt and ss, the short `bbpd` and `dtc` decks) and the budget's ring runs, which the fault does not touch, are kept by the content of all that ngspice reads and reused (`doc/model.md`, section 2). The fault phase's copy of the project carries the spec phase's kept runs, so the spur fault's model takes them too.

The CI run of `bash .ci/run` on commit a2be5a4 (fresh clone, empty HOME, 8 cores) ended with SIGNOFF OPEN and every failure on `signoff/pending`. Its costs are given in the next table, against the run on 4e31902.

| Figure | 4e31902 | a2be5a4 |
|---|---|---|
| wall time (s) | 4991 | 3645 |
| spec phase (s) | 2383 | 2193 |
| fault phase (s) | 2522 | 1343 |
| CPU time, user and system (minutes) | 297 | 235 |
| `loop` bench at tt, ss, ff (CPU minutes) | 20.6, 18.4, 33.4 | 15.3, 14.7, 24.1 |
| `model` bench at tt, ss, ff (CPU minutes) | 22.5, 22.2, 24.0 | 22.6, 22.8, 23.7 |
| `model` bench under the spur fault at tt, ss, ff (CPU minutes) | 28.8, 28.7, 27.9 | 13.2, 15.3, 11.7 |

The loop reused 22, 21 and 5 runs at tt, ss and ff (its ring points at ff run at 78 steps a period and are not equal to the model's), and the spur fault's model 29 to 30 runs a corner. The spur under the fault read −17.2 to −9.6 dBc, as before. The model's figures at the three corners and the loop's at tt equal those of separate `signoff sim` runs of the same blocks without reuse (the model runs named in `doc/wireload.md`, and `build/halt_loop_tt` on commit a28873e).

Neither limit is met: 235 CPU minutes against 200, and 60.75 minutes against 60.

## Attempt 3

In the spur fault of the run above, the `model` bench at ss took 16 minutes of wall time for 15 CPU minutes. The 20 mismatch seeds ran on a nested pool of one worker, the inverted DTC's long delays made each seed slow, and the model runs had halted, so one thread worked alone. Each seed is now a job of the bench's own pool and takes any worker that the fit and the model runs leave free. The `model` bench at tt printed the same figures with the change (`signoff sim signoff/fracpll.toml model --corner tt --out build/seeds_model_tt` on commit 005d23b, 10.2 minutes of wall time against 11.5).

The CI run of `bash .ci/run` on commit 005d23b (fresh clone, empty HOME, 8 cores) exited 0 with SIGNOFF OPEN, every failure on `signoff/pending`, 4 of 4 faults caught, and every row figure equal to the run on a2be5a4. It took 3498 s (58.3 minutes) of wall time: spec phase 2303 s, faults 1097 s, with the spur fault's model at 11.2, 13.2 and 11.0 CPU minutes. CPU time was user 229.2 and system 8.2, about 237 minutes. The wall time is met. The CPU time is not, after three recorded attempts, and its best figure is the 235 minutes of the run on a2be5a4.

## What is left

The remaining cost is the work that the rows need. The `model` bench runs five loop runs a corner (about 11.5 CPU minutes, at about 4 time points a DCO cycle) and its fit (about 11), twice over with the spur fault. The `loop` bench at ff runs every deck at 78 steps a period (`doc/fail-loop-ff-divb-rise.md`), and as the last bench of the spec phase it sets the phase's tail, since signoff starts the benches in the order of the rows. The `dtc_mc` bench runs 20 seeds at every corner. Further cuts would come from a loop at 50 steps at ff (a detector that keeps `xbar` defined when `divb` rises while `ckdtc` is high) and a faster model deck (a ring and divider that need fewer time points a cycle). The OpenROAD flow, when it enters CI, must first come down from over 70 CPU minutes a run. The item stays printed as unmet in `signoff/pending` with its best figure.

## Without kept runs, with the flow

The store of finished runs was removed (review finding R33), so every bench makes each run that it reads. The `dtc-inverted-range` entry, which repeated the slip of the spur fault and the row of `dtc-msb`, was dropped, and the flow bench and its `flow-hold` fault entered sign-off. Three changes keep the cost within the limits. The flow bench ends after the clock tree when a slack there already fails, so its fault costs 2.7 CPU minutes and not a routing run. The detector's inner nodes carry small capacitors, so the ff loop runs at 50 steps a period. The flow takes four threads in CI, since it starts late in the spec phase.

The CI run on commit 3c63bc4 (fresh clone, empty HOME, 8 cores) exited 0 with SIGNOFF OPEN, 22 of 23 rows met with the open one on `signoff/pending`, and 4 of 4 faults caught. It took 2537 s (42.3 minutes) of wall time, spec phase 1647 s and faults 767 s, and 192.2 CPU minutes (184.5 user, 7.7 system). Both limits are met, by 4 % in CPU time and 6 % in wall time, and the aim of 30 minutes is not. Each bench's and fault's cost is in `doc/ci_cost.md`. The largest parts left are the flow's detailed routing, the `model` bench with its spur fault, and the `loop` bench, which each fit their own blocks at a corner.

A placement density of 0.40 in place of 0.50 took the flow from 44.6 to 33.6 CPU minutes in CI (`doc/flow.md` section 4.2). The CI run on commit faaba9c (fresh clone, empty HOME, 8 cores) exited 0 with the same verdict and every row figure but the flow's equal to the run on 3c63bc4, in 2240 s (37.3 minutes) of wall time, spec phase 1354 s and faults 760 s, and 164.4 CPU minutes (157.4 user, 7.0 system), 18 % inside the CPU limit and 17 % inside the wall-time limit.
