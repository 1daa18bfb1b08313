# CI over its CPU and wall-time budget

## What was seen

The CI run of `bash .ci/run` on commit 4e31902 (fresh clone, empty HOME, 8 cores) took 4991 s (83 minutes) of wall time (spec phase 2383 s, faults 2522 s) and about 297 CPU minutes, against 200 CPU minutes in all and 60 minutes of wall time. Its verdict was SIGNOFF OPEN with every failure on `signoff/pending`. The run before these changes, on commit bb0f701, took 3364 s and about 361 CPU minutes.

## Cause

Six runs of the `model` bench dominate: three in the spec phase and three for the planted fault that must move a model row (`dtc-inverted-spur`), at 22 to 29 CPU minutes each. The `loop` bench takes 18 to 33 CPU minutes a corner (ff at 78 steps a DCO period, `doc/fail-loop-ff-divb-rise.md`). Both benches run the same block fits (ring points, the short DTC and detector decks), because benches share no results.

The wall time has two tails. In the spec phase the `loop` bench at ff started last and ran alone on its two threads. In the fault phase signoff ran the four faults side by side under `-j 4`, so the `model` bench's three corners for the spur fault got one slot and partly ran one after another (tt 18:22 to 18:37, ff from 18:37).

## Attempt 1

Each command bench takes `BENCH_WORKERS` threads (two in CI) and signoff runs with `-j` of the cores over that. The `dco` bench runs every eighth band and then only the bands that can reach 4.8 to 6.4 GHz (CPU time about a third of the full sweep; `make dco-sweep` keeps the full one). The `dtc` bench runs 76 codes in place of 262, and the `dtc` and `dtc_mc` runs stop at each code's own edge. The detector's short deck saves one run of eight. The CPU time fell from about 361 to about 297 minutes, and the wall time rose from 3364 to 4991 s, most of it in the fault phase.

## Attempt 2

Two costs are cut without a change to any deck or figure. A model run whose logic enters FAIL now ends 64 reference cycles later, because the logic stays there until `enable` is written low (`doc/model.md`, section 3). Under the planted inverted-DTC fault every run but `monitor` fails calibration, and the model runs of the fault at ff took 4.75 CPU minutes against 12.68 in the CI run on 4e31902 (`signoff sim signoff/fracpll.toml model --corner ff` on a patched copy of commit a28873e, one worker); the spur still read −13.7 and −10.9 dBc. The fit runs that the `model` and `loop` benches both make (the ring points at tt and ss, the short `bbpd` and `dtc` decks) and the budget's ring runs, which the fault does not touch, are kept by the content of all that ngspice reads and reused (`doc/model.md`, section 2). The `model` bench at tt on commit a28873e printed the same figures as the CI run on 4e31902.

## What is left

The next attempts are a `-j` that gives the fault phase's model corners a slot each (for example `-j 8` with one thread a bench), and a cheaper `model` bench, whose fit and noise runs take about half of its time. The item stays open as `ci-cost` in `signoff/pending`.
