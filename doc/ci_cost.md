# CI cost

## 1. Run

`bash .ci/run` builds the logic, runs `make test`, runs `signoff run signoff/fracpll.toml` whole and prints its cost through `benches/ci_cost.py`. The figures below come from one CI run on commit faaba9c, in a fresh clone with `../shared` beside it and an empty HOME, on a host of 8 cores with nothing else running. Signoff ran with `-j 4`, each command bench with two threads (`BENCH_WORKERS=2`) and the flow with four (`FLOW_CORES=4`).

The run ended with SIGNOFF OPEN, 22 of 23 rows met with the open row on `signoff/pending`, and 4 of 4 planted faults caught. Its totals are given in the next table, against the 200 CPU minutes and 45 minutes of wall time that CI may take on 8 cores.

| Figure | Value | Limit | Margin |
|---|---|---|---|
| wall time | 2240 s (37.3 minutes) | 45 minutes | 7.7 minutes (17 %) |
| CPU time, user and system, of `.ci/run` and all that it ran | 157.4 + 7.0 = 164.4 minutes | 200 minutes | 35.6 minutes (18 %) |
| build and `make test` | 126 s | | |
| spec phase | 1354 s | | |
| fault phase | 760 s | | |

No bench reads a run that another bench or an earlier run made, so the `model`, `loop` and fault runs each fit their own blocks at the corner.

## 2. Benches

The next table gives each bench's run at each corner in the spec phase. The wall time spans the first and last file written in the run's folder. The CPU time is the bench's own `cpu_minutes`, the CPU time of its process and all its children, where it prints one. A deck bench is one ngspice thread, so its wall time stands for its CPU time. `dtc_mc` runs its seeds on two workers and prints no CPU time, so its CPU time lies between one and two times its wall time.

| Bench | Corner | Wall minutes | CPU minutes |
|---|---|---|---|
| `dco` | tt, −40 and 125 °C | 1.20, 0.99 | one thread |
| `dco` | ss, −40 and 125 °C | 0.83, 0.92 | one thread |
| `dco` | ff, −40 and 125 °C | 1.50, 1.26 | one thread |
| `dtc` | tt, ss, ff | 0.70, 0.91, 0.54 | one thread |
| `dtc_mc` | tt, ss, ff | 2.39, 2.87, 4.16 | two workers |
| `model` | tt, ss, ff | 5.91, 5.99, 6.14 | 11.17, 11.52, 12.13 |
| `loop` | tt, ss, ff | 13.40, 15.11, 18.71 | 9.67, 10.31, 11.46 |
| `logic` | no corners | 1.34 | one thread |
| `flow` | no corners | 11.38 | 33.58 on four threads |

The `loop` bench at ff now runs at 50 steps a DCO period like the other corners (`doc/fail-loop-ff-divb-rise.md`). Its decks run mostly one after another, so its wall time exceeds its CPU time. The flow's detailed routing takes most of its time (section 4 of `doc/flow.md`).

## 3. Faults

The next table gives each planted fault's run, from its patch to its last file.

| Fault | Bench rerun | Wall minutes | CPU minutes | Caught by |
|---|---|---|---|---|
| `dtc-msb` | `dtc` at tt, ss, ff | 2.06 | one thread a corner | `dtc_range` 189.4 ps at ff |
| `dtc-inverted` | `model` at tt, ss, ff | 12.64 | 26.54 | `spur` −16.9 to −14.6 dBc |
| `lms-sign` | `make logic` | 1.33 | one thread | unlisted failures of the logic bench |
| `flow-hold` | `flow` | 2.11 | 2.76 | `flow_hold` −0.018 ns at fast after the clock tree, where the bench ends |

The spur row's figure is `model.spur_dbc`, so only the bench named `model` can carry it, and its fault reruns that whole bench. Under the inverted DTC the loop-gain calibration fails and four of its five model runs halt 64 reference cycles after the logic enters FAIL, so a corner costs 8 to 10 CPU minutes against 13.5 to 14 without the fault. Signoff runs a fault's corners one after another, so this fault sets the length of the fault phase.

## 4. History

The next table gives the CI runs since the flow entered the plan, all on 8 cores.

| Commit | Wall (s) | CPU minutes | Content |
|---|---|---|---|
| 005d23b | 3498 | 237 | kept runs between benches, five fault entries, no flow |
| 4845c4f | 2778 | 187 | same |
| ba68534 | 1584 | 107 | same, smaller logic and model runs that halt in FAIL |
| 3c63bc4 | 2537 | 192 | no kept runs, four fault entries, the flow and its fault, the ff loop at 50 steps, longer model runs for a steadier bandwidth and spur |
| faaba9c | 2240 | 164 | same, the flow's placement density at 0.40 in place of 0.50 |

Against the run on ba68534, removing the kept runs added about 4 CPU minutes to each of the `loop` bench at tt and ss (the tt bench alone went from 6.85 to 10.48 CPU minutes, `signoff sim signoff/fracpll.toml loop --corner tt` on commit 07ef2be) and about 10 to the spur fault. The `model` bench rose from about 10 to about 14 CPU minutes a corner with its own block runs and its longer `high` and spur runs (`doc/model.md` section 6). The flow and its fault added 47 CPU minutes on 3c63bc4 and 36 on faaba9c, whose lower placement density leaves the router fewer violations in its first pass. Every row figure but the flow's was equal in the two runs, while the `model` and `loop` benches printed 1 to 2.4 CPU minutes less a corner on faaba9c, so a bench's CPU time moves by up to a fifth with what runs beside it on the host.

## 5. Margin

Both limits are met on this host, by 18 % in CPU time and 17 % in wall time, and the aim of 30 minutes is not. A host 1.2 times slower would take about 197 CPU minutes and 45 minutes. The largest parts are the `model` bench with its spur fault (61 CPU minutes), the `loop` bench (31) and the flow (34, of which detailed routing is about 25). The wall time is set by the flow, which signoff starts 11 minutes into the spec phase because it starts benches in the order of their rows, and by the spur fault's three corners in series.
