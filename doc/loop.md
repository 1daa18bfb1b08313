# Closed transistor loop

## 1. Design

The loop bench (`benches/loop.py`, signoff command bench `loop`) runs the whole analog core as
transistors with the control logic in Verilator through `d_cosim`. The core is
`spice/pll_core.sp`, which holds the reference receiver, DTC, DCO, output buffer, divider and
detector with a `{cwire}` capacitor on every net between them. The logic's outputs leave
`d_cosim` through `dac_bridge` elements with 20 ps edges and 1 kΩ × `kres` of output
resistance, and its inputs (`div`, `bb`, `rst`, `ckr`) are read through `adc_bridge` elements
at mid-rail. The reference comes through 200 Ω × `kres` with 100 ps edges, and `ckout` drives
30 fF × `kcap`.

The loop is closed at 6.4 GHz (N = 25 + 0.6) at the corner that signoff gives. Every
simulation of the bench uses trapezoidal integration with 50 time steps a DCO period (78 at ff,
section 6). The logic library is copied from `build/cosim` into each run folder before the run.

## 2. Sequence

The bench takes its presets from short runs at the same corner and then runs the loop. The
steps are listed in the next table.

| Step | Runs | Result |
|---|---|---|
| detector | `bbpd` bench, bracket and 10 bisection steps | zero-decision skew s0 with the divider drive (`doc/bbpd.md`) |
| DTC | dtc bench circuit at 2, 15 and 5 codes | `g` that keeps the detector skew flat over the modulator pattern |
| band search | core with static codes, fine code 512, 7 bisection steps | `cb` |
| fine search | core at fine codes 384, 640 and the interpolated code | `fb` preset, K_DCO |
| held run | core with the logic held, 6 recorded cycles | reference start for a 20 ps phase step, `fb` preset corrected by the held frequency |
| loop run | core with the logic running, 64 recorded cycles | figures |

The DTC gain is taken at the loop's own codes. The phase with accumulator value a meets the
code round(g·(1 − a)) and a divider edge a DCO periods early, so `g` is chosen to make
delay(code) + a·T equal over the five phases of N = 25.6. The delays come from the dtc bench's
circuit run at three codes about each phase's code (±12 % of the straight-line gain), with
linear interpolation between them, and the five codes of the chosen `g` are run once more to
give the ripple that the preset leaves.

The logic is set through its register bus. `pll_regs.mem` is written by
`tb/cosim/pll_regs.py` with the fields in section 3, and the writes are taken on consecutive
`ckr` edges after reset. To save simulated time, the reference runs at 1 GHz from 2 ns for all
but the last two writes, and a 250 MHz train follows 3 ns after the burst. With n writes the
modulator runs from the `ckr` edge n + 2, and the record starts at reference cycle n + 3.

The held run sets `hold` as well, so the logic waits in its held state with the modulator, the
DTC code and the divider program running and the filter at its preset. Its first recorded skew
is the skew that the loop run starts from. For the loop run the 250 MHz train is moved by the
held run's error against s0 + 20 ps, and the integral preset is corrected once by the
frequency error of the held run, with the phase that this correction gains before the record
added to the move. The burst stays at fixed times, so the DCO codes are written at the same
instants in both runs and the ring reaches the modulator start with the same phase. The move is
never wrapped by a reference period, because that carries the `ckr` edges past a divider edge
and puts the program word one division cycle off.

## 3. Loop settings

The register fields written by the bench are given in the next table. Fields at their reset
values are not written, because each write costs a reference cycle.

| Field | Value | Note |
|---|---|---|
| `enable`, `preset_start` | 1 | preset start, no band search, FLL or gain counts |
| `hold` | 1 in the held run, 0 in the loop run | |
| `trim_enable` | 0 | no loop-gain trim |
| `cb_preset`, `fbi_preset` | from the searches | `fbi_preset` corrected by the held run |
| `g_preset` | from the DTC runs | |
| `alpha` | 4 × round(0.25 MHz / K_DCO, 1/32 LSB) | ×4 gear held for the whole run |
| `beta` | `alpha` × 2π · 0.75 MHz / f_ref | integral zero at 0.75 MHz |
| `mu`, `mu_start` | 16 (2^-8 code) | `mu_cycles` 0 |
| `gear_top`, `gear_cycles` | 0, 0 | no acquire gears |

The run holds a ×4 gear throughout: `alpha` and `beta` are written at four times their
calibrated values. The logic's acquire gears last at least 64 cycles each, so a run through
them to ×1 takes some 120 cycles and overruns the CPU budget, while at ×1 alone the 20 ps step
takes some 130 cycles to slew in. At ×4 the step is taken in about 20 cycles, which leaves the
last 32 of the 64 recorded cycles for the hold window.

## 4. Figures

The skew of a cycle is t(divider edge) − t(`ckdtc` rising through vdd/2), with the divider
edge midway between `div` rising and `divb` falling, the same definition as the detector
bench's s0. `bb` of a cycle is read from the retimer output 3 ns after its reference edge. The
bench prints the figures in the next table.

| Figure | Definition |
|---|---|
| `step_ps` | skew − s0 in the first recorded cycle, the phase step as applied |
| `hold_err_ps` | largest \|skew − s0\| over the last 32 reference cycles (hold window) |
| `hold_mean_ps` | mean of skew − s0 over the hold window |
| `hold_ripple_ps` | half the spread of the five per-phase means of skew − s0 over the hold window |
| `bb_ones_pct` | share of `bb` = 1 over the hold window |
| `bb_sign_errors` | cycles of the hold window whose `bb` disagrees with the sign of skew − s0 by more than 0.5 ps |
| `freq_err_ppm` | \|mean ckout frequency error\| over the whole modulator patterns (5 reference cycles each) inside the hold window, from interpolated rising crossings |
| `power_mw` | mean power from the core's supply over the hold window |
| `preset_err_ppm` | frequency error of the held run |
| `settle_cycles` | first cycle from which \|skew − s0\| stays within 8 ps |
| `cpu_minutes` | CPU time of the bench with its ngspice runs |

The bench exits with an error, after printing its figures, when `bb` does not take both signs
in the hold window, because the loop is then slewing and not locked. The power figure is the
analog core alone.

## 5. Results

Every figure below is from the schematic and names its run. The bench as committed records 64
cycles (hold window from cycle 32). The next table gives the figures of
`signoff sim signoff/fracpll.toml loop --corner tt,ss -j 2 --out build/loop/final64` (tt and ss)
and, for ff, of `signoff sim signoff/fracpll.toml loop --corner tt,ss,ff -j 3 --out build/loop/final`,
an earlier run of the same bench with 72 recorded cycles (hold window from cycle 40). The ff
corner was not rerun with 64 cycles.

| Figure | tt | ss | ff (72 cycles) | Specification |
|---|---|---|---|---|
| `step_ps` | 20.00 | 19.55 | 20.22 | |
| `hold_err_ps` | 3.14 | 3.38 | 3.34 | ≤ 8 |
| `hold_mean_ps` | 0.25 | −0.58 | 0.29 | |
| `hold_ripple_ps` | 1.90 | 2.25 | 1.53 | |
| `bb_ones_pct` | 65.6 | 68.8 | 62.5 | |
| `bb_sign_errors` | 2 | 2 | 0 | |
| `freq_err_ppm` (signed) | 2.78 (+) | 0.73 (+) | 4.93 (−) | ≤ 50 |
| `power_mw` (analog core) | 0.650 | 0.459 | 0.971 | ≤ 32 at tt, with the logic |
| `preset_err_ppm` | 70.0 | 16.2 | −0.1 | |
| `settle_cycles` | 16 | 17 | 16 | |
| `cpu_minutes` | 40.87 | 38.08 | 45.07 | 30 |
| zero skew s0 (ps) | 12.493 | 19.173 | 8.940 | |
| `cb`, `fbi_preset`, `g_preset` | 93, 505.87, 331.29 | 118, 650.38, 180.30 | 43, 471.88, 623.76 | |

The 72-cycle run gave at tt and ss the same step and settling, hold errors of 3.14 and 3.23 ps,
mean errors of 0.41 and −0.38 ps, frequency errors of +6.90 and −6.46 ppm and 30.29 and 27.86
CPU minutes. The CPU time of the same decks moved by a third between the two runs, with the
machine shared by other runs, so the 30-minute budget was not shown to hold at any corner.

The waveforms were read at every corner. After the step the error falls at about 0.8 ps a cycle
with `bb` at 0, crosses s0 near cycle 22 and then stays within −3.4 to +4.0 ps, with `bb` taking both
signs in every 5-cycle pattern. The lock transient at tt is shown below
(`python3 benches/plot_lock.py build/loop/final/spec/loop/tt/loop doc/plots/lock_transient_tt.png`, from
the 72-cycle run). The ss and ff transients of the same run are in `doc/plots/lock_transient_ss.png`
and `doc/plots/lock_transient_ff.png`.

![Lock transient at tt](plots/lock_transient_tt.png)

The locked error carries a 5-cycle ripple of 1.5 to 2.2 ps. It is not the DTC gain, which the
bench sets at the loop's own codes to leave 0.2 ps (tt), 0.1 ps (ss) and 0.05 ps (ff) of ripple,
and only 0.5 ps per unit of the accumulator `a` of it is linear in `a` at tt. The decisions follow
it, so `bb_ones_pct` reads 62 to 69 % while the mean error lies within 0.6 ps of s0. The few
sign errors at tt and ss are cycles 0.5 to 0.9 ps above s0 that were decided as early, a sign
that the detector's zero point moves by about a picosecond across the pattern.

## 6. Special cases

At ff the trapezoidal rule at 50 steps a DCO period stops with "timestep too small" when `divb`
rises into a detector left undecided while both divider outputs were low
(`doc/fail-loop-ff-timestep.md`). Every deck of the ff run therefore takes 78 steps a period
(2.0 ps), and the ff run went through. The finer step costs about half as much CPU time again at
ff. Every corner read over 30 CPU minutes in at least one run, and the specification's two-run
split (model settling run and ten transistor cycles started in lock) is not built.

The model comparison (`agreement` row, `step_err_pct`) is not printed by the bench. The model
side (`noise_free_run` of `model/loop_runs.py`) needs its own corner fit, some 4.4 CPU minutes of
block runs, on top of a bench that is already over its budget. `benches/loop_agreement.py` makes
the comparison by hand for a finished run: it fits the model at the run's corner, runs the
noise-free model from the run's register image, sets the model's own 20 ps step and its own
integral preset with held model runs (the fitted ring need not run at the transistor ring's
frequency at the same codes), and prints `step_err_pct`, the rms difference of the two error
trajectories over the cycles before the hold window, as a share of the 20 ps step.

It was run once, at tt, against the 72-cycle run
(`python3 benches/loop_agreement.py build/loop/final/spec/loop/tt`, 7.1 CPU minutes). The fitted
ring ran 937 ppm slow at the loop's codes, so the model's integral preset came out 21 LSB higher
(526.98 against 505.87), and its step was set to 18.9 ps. The two trajectories agree within about
2 ps over the first 23 cycles, while the step is taken, but the model then keeps slewing past its
zero point to −17 ps at cycle 40, where the transistor loop locks. `step_err_pct` reads 32.7 %
against the specification's 20 %. The model's decision near its zero point has not been examined.
