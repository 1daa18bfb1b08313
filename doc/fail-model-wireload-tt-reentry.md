# Lock at 6.4 GHz after 20 µs at tt with doubled wire loads

## What was seen

With every wire load doubled, the model's cold start at 6.4 GHz at tt read `lock_high_us` = 22.96 µs against the 20 µs row, set by the lock flag (50 ppm at 19.46 µs, `g` within 2 % throughout). The same run at ss and ff read 15.02 and 15.31 µs, and the cold start at 4.8 GHz at tt 15.31 µs (`signoff sim signoff/fracpll.toml model bbpd --corner tt,ss,ff --at cwire=0.3e-15 -j 3 --out build/wireload/double_model`, model fitted to that load's block runs).

## Cause

The doubled load moves the ring's bands, and the band search chose band 94, where 6.4 GHz lies at fine code 439. The FLL accepts an error of ±1 count in 256 cycles, so it stopped at 512 and acquisition started 73 fine LSB (about 3,000 ppm) fast. The trace (`pll_trace.csv` of the `high` run) shows the following.

1. At the top gear (×128) the first 59 decisions were low. The phase had started in the low part of the `div` cycle, which is 16 of 25.6 DCO cycles long, so the loop first drove the fine code up from 512 to 637 until the phase slipped into the high part.
2. The top gear ended after its least 128 cycles with `fbi` at 488 and still falling. The capture test needs two balanced 64-cycle blocks, but its count and its flags were not cleared on entry to acquire. The first block held about 26 decisions from the gain counts, where `div` at modulus 16 makes about half of them high, and with the 5 high decisions of the first slew it read 19, inside 16 to 48. The block flag from the gain counts was still set, so the gear passed as captured.
3. The ×8 gear started 48 LSB above the final code with the phase far from zero. At ×8 one swing of the slew takes 500 to 600 cycles, and `fbi` ran to 405 and back to 463. The gear ended by its time limit of 8·`gear_cycles` at cycle 3,945 without capture.
4. The LMS gears started with the fine code 23 LSB off and slewing, and the loop entered track at cycle 4,905. The lock detector's first loss judgement comes 1,024 cycles after lms entry, 65 cycles into track. It covered quarters of the uncaptured slew, found them bad and sent the loop back to acquire at ×8, as a bad window must. The flag rose at cycle 5,738 (22.96 µs).

The judgement that sent the loop back was right, and the fault lies in the capture test. The logic bench had not shown it because its detector held `div` high for half the cycle, where the divider holds it high for 8 + (p mod 8) DCO cycles. The first slew in the wrong direction was then at most about 52 cycles, and the mixed first block never passed at the top gear.

## Attempts

| # | Change | Logic bench | Model, doubled loads, tt, 6.4 GHz |
|---|---|---|---|
| 0 | bench only: `div` high for 8 + (p mod 8) DCO cycles, and 40 cold starts at the tt mix with the target 73 fine LSB below and above mid-range of band 97 | 242 passed, 4 failed: two of the new cold starts at 23.71 and 28.32 µs, tt N = 24 − 450/65536 seed 4 at 30.92 µs, and the listed ss step miss (scratch build of commit c30ee94 with the bench change) | not run |
| 1 | the capture test counts its blocks in acquire alone, and its count and flags are cleared in every other state | 246 passed, 0 failed (commit 4f25339) | `lock_high_us` 15.02 µs from the flag (50 ppm at 12.29 µs, `g` at 13.48 µs), `lock_low_us` 15.56 µs (`build/acq_double_tt`, commit 4f25339) |

## Fix

The capture test of `pll_sequencer` now counts its blocks in acquire alone. The count of high decisions and both block flags are held at zero in every other state, so each gear's first block holds exactly its own first 64 decisions, whichever state the sequencer came from. The lock detector's judgement and its thresholds are unchanged.

In the model with doubled loads at tt (`BENCH_WORKERS=2 signoff sim signoff/fracpll.toml model --corner tt --at cwire=0.3e-15 --out build/acq_double_tt`) the top gear now ran 320 cycles and left at `fbi` 444 against a final 440.7. The ×8 gear captured after 192 cycles, and the flag rose at cycle 3,753 in lms and did not fall again. Every row of that run is met. The logic bench's 40 cold starts with the target 73 fine LSB from mid-range lock in 14.49 to 15.26 µs. The case of a 0.1 % DCO step at the ss mix with seed 3, a listed miss before, now passes with mean `g` 0.37 % from its value before the step, and the ff step cases relock in 9.0 µs against 6.7 to 8.7 µs before.

The model at the normal wire load was then run at tt, ss and ff one after another on commit 4f25339 (`BENCH_WORKERS=2 signoff sim signoff/fracpll.toml model --corner C --out build/acq_base_C`). Every row of the three runs is met, and the next table compares their figures with those of the CI run on commit 4e31902. All figures come from the model with the co-simulated logic, not from a transistor run.

| Figure | tt | tt, CI | ss | ss, CI | ff | ff, CI |
|---|---|---|---|---|---|---|
| `lock_high_us` (µs) | 14.76 | 14.25 | 15.02 | 14.76 | 15.27 | 15.27 |
| `lock_low_us` (µs) | 14.50 | 15.02 | 15.02 | 15.02 | 14.57 | 14.26 |
| `bw_mhz` (MHz) | 5.14 | 5.00 | 4.82 | 4.26 | 5.41 | 5.41 |
| `peaking_db` (dB) | 1.20 | 1.22 | 1.27 | 1.39 | 1.16 | 1.16 |
| `spur_dbc` (dBc) | −51.6 | −51.6 | −49.3 | −49.7 | −53.1 | −53.1 |
| `monitor_err_pct` (%) | 0.51 | 0.51 | 0.09 | 0.09 | 0.18 | 0.18 |

The flag set every lock time in these runs except `lock_low_us` at ff, where `g` came 64 ns after it. No flag fell after its first rise. A top gear can leave after its least 128 cycles only with the block flag set before its first block ends, which only the gain counts could set. In the CI run the top gear left that way in the cold starts at 6.4 GHz at tt and ss and at 4.8 GHz at ff. It now runs 192 to 320 cycles, so those cold starts lock 0.26 to 0.51 µs later, while the cold start at 4.8 GHz at tt locks 0.52 µs earlier.
