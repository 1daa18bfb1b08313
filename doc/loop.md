# Closed loop: settling run and transistor run

## 1. Design

The loop bench (`benches/loop.py`, signoff command bench `loop`) closes the loop at 6.4 GHz
(N = 25 + 0.6) at the corner that signoff gives, with the control logic in Verilator through
`d_cosim`. A whole transistor run from a 20 ps phase step through a 32-cycle hold window took
40 to 57 CPU minutes a corner, so the bench makes two runs in its place, as the
specification allows past 30 minutes:

- the settling run, in folder `settle/`, with the ring and the divider behavioural and
  fitted at the corner, and the reference receiver, the DTC and the detector on transistors;
- the transistor run, in folder `transistor/`, with the whole core on transistors
  (`spice/pll_core.sp`), started in lock and recorded for ten reference cycles.

The settling run gives the lock figures (`hold_err_ps`, `freq_err_ppm` and the rest). The
transistor run shows that the divider counts the modulator's program in every cycle and that
the detector corrects with the right sign, and gives the power. The bench then compares the
noise-free model with both records (`benches/loop_agreement.py`) and prints `step_err_pct`.

In both runs the logic's outputs leave `d_cosim` through `dac_bridge` elements with 20 ps
edges and 1 kΩ × `kres` of output resistance, and its inputs (`div`, `bb`, `rst`, `ckr`)
are read through `adc_bridge` elements at mid-rail. The reference comes through 200 Ω × `kres`
with 100 ps edges. Every simulation uses trapezoidal integration, with 50 time steps a DCO
period at every corner (section 8). The logic library is copied from
`build/cosim` into each run folder before the run.

## 2. Settling run

The settling deck (`benches/loop_settle.py`) holds the corner's `refrx`, `dtc` and `bbpd`
cells from `$SIGNOFF_NETLIST` with `cwire` on every net between blocks. The ring is the
model's Verilog-A ring (`model/dco_va.va`, compiled into the run folder by OpenVAF) with the
parameters that `loop_runs.fit_corner` fits to the transistor ring points at the corner. The
divider is the model's XSPICE chain of four 2/3 cells with its retiming flops, as written in
`model/loop_model.sp`, clocked by the ring's mid-rail crossings.

The divider's two outputs reach the detector through transistor copies of the divider's
output stages. The behavioural `b` of the last cell is ramped to the rails in 15 ps. `div` is
`b` through the cell's NAND with `modin` high and its three-fin inverter, and `divb` is `div`
through `divsync`'s two-fin inverter, as in the divider. `div` also carries the sixteen clock
gates of `divsync` (kit devices with their channels at the rails), the logic's input and 0.5 fF
× `kcap`. In the zero runs `divb` fell 3.95 and 2.82 ps after `div` rose at tt and ff, against
4.01 and 2.85 ps in the bbpd bench's divider drive (`signoff sim signoff/fracpll.toml loop
--corner tt,ff -j 2 --out build/settle_divb`, schematic).

The hold error of the settling run is taken against the detector's zero point with this
drive. It is found by bisection in runs of the same transistor blocks, at the settling run's
time step, with the DTC at the middle code of the pattern (round(0.6 g)) and the output stages
fed by the same 15 ps ramps. Each run has two reference cycles. The first decides early and
sets the latch, as the bbpd bench does, and the second is judged from `bb` 3 ns after its
reference edge. The first run measures the delays of the two output stages, from which the
digital lead is set. The bracket starts 10 ps either side of the transistor divider drive's
zero point and closes by 5 bisections of the measured skew.

The settling run takes its own held run, which sets its phase step and its integral preset,
because the fitted ring need not run at the transistor ring's frequency at the same codes.

## 3. Transistor run

The transistor run uses the corner's whole core, with the loop's own loading: `ckout` drives
30 fF × `kcap`, and `ckr`, `bb` and `div` carry the logic's inputs. It starts from the presets
of section 4, with its own held run setting the reference's place and correcting the integral
preset, and records ten reference cycles from the 20 ps step.

The count is checked in every recorded cycle. The rising `ckout` edges between the divider
edge of that cycle and the next are counted, and the count must equal 16 + p, where p is the
program word on the core's `p` pins 20 ps before the divider edge that opens the division,
which is the word that `divsync` retimes on that edge. The correction is checked as follows:

- in every recorded cycle whose error lies more than 1 ps from the zero point, `bb` must be 1
  for an error below it and 0 above it;
- the mean error over the last five cycles must lie below that over the first five by at least
  half of what the proportional path alone gives over five cycles at the run's gear.

The error here is taken against the zero point of the bbpd bench's divider drive, measured by
`fit_corner` with 5 bisections, which leave a bracket of about 1.6 ps, so the zero point is
known to ±0.8 ps. The 1 ps margin of the sign check covers it.

## 4. Sequence

The steps of the bench are listed in the next table. They run on three workers: the `bbpd`
and `dtc` decks of the fit start at once beside the ring points, the transistor run's held run
starts as soon as the ring and DTC fits give the preset (its deck does not depend on the
detector's zero point, which it reads only once the run has ended), and the settling run
starts once the zero point is in. The figures are the same as with the steps one after the
other: the ff bench run with `signoff sim signoff/fracpll.toml loop --corner ff --out
build/loopff` printed every figure as the CI run of commit 6010277 did, in 17.3 minutes of wall
time against 16.0 there, on a machine that a model bench at ff loaded at the same time.

| Step | Runs | Result |
|---|---|---|
| corner fit | `loop_runs.fit_corner`: transistor ring points, short DTC table, bbpd zero with the divider drive (5 bisections) | ring fit, DTC table, zero point s0, `divb` lead |
| presets | none | `g` from the DTC table at the loop's codes, `cb`, `fb` and K_DCO from the fitted ring |
| settling zero | 8 runs of the transistor blocks with the settling drive | zero point s0' of the settling run |
| settling held run | settling deck with the logic held, 6 recorded cycles | reference start for the 20 ps step, integral preset |
| settling run | settling deck, 64 recorded cycles | lock figures |
| transistor held run | whole core with the logic held, 6 recorded cycles | reference start for the 20 ps step, integral preset |
| transistor run | whole core, 10 recorded cycles | count, correction, power |
| model comparison | `loop_agreement.compare` on both records, with the same corner fit | `step_err_pct` |

The DTC gain is taken at the loop's codes. The phase with accumulator value a meets the code
round(g·(1 − a)) and a divider edge a DCO periods early, so `g` is chosen to make
delay(code) + a·T equal over the five phases of N = 25.6, with the delays interpolated
linearly from the short DTC table of the corner fit (19 codes, 0, 1, 2, 4, both sides of every
carry from bit 3 and 1023, each held and read at its second reference edge).

The logic is set through its register bus. `pll_regs.mem` is written by
`tb/cosim/pll_regs.py` with the fields in section 5, and the writes are taken on consecutive
`ckr` edges after reset. To save simulated time, the reference runs at 1 GHz from 2 ns for all
but the last two writes, and a 250 MHz train follows 3 ns after the burst. With n writes the
modulator runs from the `ckr` edge n + 2, and the record starts at reference cycle n + 3.

The held run sets `hold` as well, so the logic waits in its held state with the modulator, the
DTC code and the divider program running and the filter at its preset. Its first recorded skew
is the skew that the loop run starts from. For the loop run the 250 MHz train is moved by the
held run's error against the zero point + 20 ps, and the integral preset is corrected once by
the frequency error of the held run, with the phase that this correction gains before the
record added to the move. The burst stays at fixed times, so the DCO codes are written at the
same instants in both runs and the ring reaches the modulator start with the same phase. The
move is never wrapped by a reference period, because that carries the `ckr` edges past a
divider edge and puts the program word one division cycle off
(`doc/fail-loop-held-start.md`).

## 5. Loop settings

The register fields written by the bench are given in the next table. Fields at their reset
values are not written, because each write costs a reference cycle.

| Field | Value | Note |
|---|---|---|
| `enable`, `preset_start` | 1 | preset start, no band search, FLL or gain counts |
| `hold` | 1 in the held runs, 0 in the loop runs | |
| `trim_enable` | 0 | no loop-gain trim |
| `cb_preset`, `fbi_preset` | from the fitted ring | `fbi_preset` corrected by each run's own held run |
| `g_preset` | from the DTC table | |
| `alpha` | 4 × round(0.25 MHz / K_DCO, 1/32 LSB) | ×4 gear held for the whole run |
| `beta` | `alpha` × 2π · 0.75 MHz / f_ref | integral zero at 0.75 MHz |
| `mu`, `mu_start` | 16 (2^-8 code) | `mu_cycles` 0 |
| `gear_top`, `gear_cycles` | 0, 0 | no acquire gears |

The runs hold a ×4 gear throughout, with `alpha` and `beta` written at four times their
calibrated values. The logic's acquire gears last at least 64 cycles each, so a run through
them to ×1 takes some 120 cycles, while at ×1 alone the 20 ps step takes some 130 cycles to
slew in. At ×4 the step is taken in about 20 cycles, which leaves the last 32 of the 64
recorded cycles of the settling run for the hold window (`doc/fail-loop-slew.md`).

## 6. Figures

The skew of a cycle is t(divider edge) − t(`ckdtc` rising through vdd/2), with the divider
edge midway between `div` rising and `divb` falling, the same definition as the detector
bench's zero point (`doc/fail-loop-detector-inputs.md`). `bb` of a cycle is read from the
retimer output 3 ns after its reference edge. Both runs write `lock_record.csv` (columns
`cycle`, `ref_cycle`, `t_ref_ns`, `skew_ps`, `error_ps`, `bb`) and keep their `pll_regs.mem`.

The settling run prints the figures in the next table, with its errors taken against s0'.

| Figure | Definition |
|---|---|
| `step_ps` | error in the first recorded cycle, the phase step as applied |
| `hold_err_ps` | largest \|error\| over the last 32 reference cycles (hold window) |
| `hold_mean_ps` | mean error over the hold window |
| `hold_ripple_ps` | half the spread of the five per-phase mean errors over the hold window |
| `bb_ones_pct` | share of `bb` = 1 over the hold window |
| `bb_sign_errors` | cycles of the hold window whose `bb` disagrees with the sign of the error by more than 0.5 ps |
| `freq_err_ppm` | \|mean ring frequency error\| over the whole modulator patterns (5 reference cycles each) inside the hold window, from the ring's whole cycles |
| `preset_err_ppm` | frequency error of the settling held run |
| `settle_cycles` | first cycle from which \|error\| stays within 8 ps |
| `settle_zero_ps`, `settle_zero_bracket_ps` | s0' and the width of its bracket |
| `settle_zero_shift_ps` | s0' − s0 |
| `settle_steps` | time steps a DCO period of the settling run's decks |

The transistor run prints the figures in the next table, with its errors taken against s0.

| Figure | Definition |
|---|---|
| `tr_step_ps`, `tr_err_first_ps` | error in the first recorded cycle |
| `tr_err_last_ps` | error in the tenth recorded cycle |
| `tr_fall_ps` | mean error over the first five cycles less that over the last five |
| `tr_least_fall_ps` | half the proportional path's move over five cycles, the least `tr_fall_ps` accepted |
| `tr_count_errors` | cycles whose `ckout` count differs from 16 + p |
| `tr_sign_errors` | cycles whose `bb` disagrees with the sign of the error by more than 1 ps |
| `tr_preset_err_ppm` | frequency error of the transistor held run |
| `power_mw` | mean power from the core's supply over the ten recorded cycles, analog core alone |

`step_err_pct` comes from `loop_agreement.compare`, and `cpu_minutes` is the CPU time of the
bench with all of its ngspice runs. After printing, the bench exits with an error (a line that
starts `loop failed:`) when `bb` keeps one sign over the settling run's hold window, when a
transistor cycle is miscounted or decided against its error, when the transistor error does
not fall by `tr_least_fall_ps`, or when the model comparison does not run.

## 7. Results

Every figure below names its run. The settling-run figures come from the behavioural ring
and divider with the transistor receiver, DTC and detector; the transistor-run figures and
`power_mw` come from the schematic of the whole core; `step_err_pct` compares the noise-free
model with both records. The next table gives the figures of
`signoff sim signoff/fracpll.toml loop --corner C --out build/loopsplit/C` (`build/loopsplit/ff2`
at ff), run at each corner C one at a time with two workers, on a machine shared with other
runs.

| Figure | Run | tt | ss | ff | Specification |
|---|---|---|---|---|---|
| `step_ps` | settling | 19.77 | 20.62 | 20.32 | |
| `hold_err_ps` | settling | 3.49 | 4.69 | 3.12 | ≤ 8 |
| `hold_mean_ps` | settling | −0.68 | −1.57 | −0.79 | |
| `hold_ripple_ps` | settling | 2.12 | 2.26 | 1.47 | |
| `bb_ones_pct` | settling | 68.8 | 68.8 | 68.8 | |
| `bb_sign_errors` | settling | 0 | 0 | 0 | |
| `freq_err_ppm` (signed) | settling | 5.54 (−) | 2.88 (−) | 1.15 (−) | ≤ 50 |
| `preset_err_ppm` | settling | 3.3 | 1.7 | −2.3 | |
| `settle_cycles` | settling | 16 | 17 | 16 | |
| `settle_zero_ps` (bracket) | settling drive | 12.586 (0.387) | 19.694 (0.419) | 9.005 (0.327) | |
| `settle_zero_shift_ps` | settling drive | 0.432 | −0.105 | 0.027 | |
| zero point s0 | bbpd, divider drive | 12.154 | 19.799 | 8.979 | |
| `tr_step_ps` | transistor | 20.08 | 19.66 | 20.21 | |
| `tr_err_last_ps` | transistor | 14.31 | 14.87 | 14.79 | |
| `tr_fall_ps` (least) | transistor | 3.28 (1.56) | 3.34 (1.58) | 3.41 (1.55) | |
| `tr_count_errors` | transistor | 0 | 0 | 0 | 0 |
| `tr_sign_errors` | transistor | 0 | 0 | 0 | 0 |
| `tr_preset_err_ppm` | transistor | 107.3 | 191.3 | 20.9 | |
| `power_mw` | transistor, analog core | 0.650 | 0.459 | 0.972 | ≤ 32 at tt, with the logic |
| `step_err_pct` | model against both | 5.57 | 8.75 | 5.13 | ≤ 20 |
| `cpu_minutes` | whole bench | 26.68 | 25.22 | 36.77 | 30 |
| `settle_steps` | settling | 50 | 50 | 78 | |
| `cb`, `fb` preset, `g_preset` | fitted ring, DTC table | 93, 508.32, 331.29 | 118, 655.26, 180.35 | 43, 472.46, 623.59 | |

The tt and ss runs were made before the bench printed `settle_steps`. Both ran their settling
decks at 50 steps a period, as the final bench does at those corners, and every other step of
the bench was as committed, so their figures stand for the final bench.

The bench stayed within 30 CPU minutes at tt and ss, though not at the 20 aimed at, and
exceeded it at ff (36.8 minutes), where every deck then took 78 steps a period. At every corner
the transistor part (held run and ten-cycle run) is the largest share, about half of the
bench, the settling run about a third, and the corner fit most of the rest.

At tt the corner fit took about 4.3 minutes, the settling zero 0.8, the settling held run 1.2
and the settling run 6.5 minutes, side by side with 5.5 minutes for the transistor held run and
about 8 for the transistor run, and the model comparison 0.3 minutes (wall times of the run
folders). The transistor held run corrected the fitted ring's fine code by 107 ppm, and the
settling held run by 3 ppm.

The waveforms of both runs were read at tt. In the settling run the error falls at about
0.8 ps a cycle with `bb` at 0, reaches the zero point at cycle 23 and then stays within
−3.5 to +2.1 ps. Over the hold window `bb` takes both signs in every 5-cycle pattern, mostly two
cycles of 0 and three of 1 (longest run of equal decisions 4 cycles), and the fine code steps between 505 or 506 and 512 or 513 with
each decision while the integral path drifts down by 0.8 LSB over the window. The error is
centred 0.7 ps below the zero point, so the loop is locked and the integral path is still
trimming the last of the step's overshoot. In the transistor run the divider counted 26, 25,
26, 26, 25, 26, 25, 26, 26, 25 DCO cycles, equal to 16 + p in every cycle, and `bb` stayed 0
(divider late) while the error fell from 20.1 to 14.3 ps with the 5-cycle pattern on it, as
the proportional path's 0.6 ps a cycle predicts. The lock transients are shown below
(`python3 benches/plot_lock.py build/loopsplit/tt/spec/loop/tt/settle doc/plots/lock_transient_tt.png`
and the same for `transistor` into `doc/plots/lock_transistor_tt.png`).

![Settling run at tt](plots/lock_transient_tt.png)

![Transistor run at tt](plots/lock_transistor_tt.png)

At ss the settling run reaches the zero point at cycle 23. Over the hold window `bb`
takes both signs (68.8 % ones, `11011110001111111000111111100011`), though not in every
5-cycle pattern: its longest run of equal decisions is 7 cycles. The error runs from −4.7 to
+2.1 ps with two cycles of each pattern near −4 ps. Its mean lies 1.6 ps below the zero point
while the integral path drifts down by 1.1 LSB over the window, so the loop is locked but the
last of the step's overshoot is still being trimmed when the record ends, further from the
centre than at tt. The transistor run at ss counted 16 + p in every cycle, and `bb` stayed 0
while the error fell from 19.7 to 14.9 ps. The settling transient at ss is in
`doc/plots/lock_transient_ss.png`.

At ff the settling run reaches the zero point at cycle 26. Over the hold window `bb` takes both
signs (68.8 % ones, `11001110011111111000110011110111`), with a longest run of 8 equal
decisions, so not in every 5-cycle pattern. The error runs from −3.1 to +2.2 ps with a mean
0.8 ps below the zero point, and the integral path drifts down by 1.0 LSB over the window. The
runs of ones at ss and ff come where the integral path's drift carries the error below the zero
point for a few patterns, a loop still trimming the step's overshoot. The transistor run at ff counted 16 + p in every cycle, and `bb` stayed 0
while the error fell from 20.2 to 14.8 ps. The settling transient at ff is in
`doc/plots/lock_transient_ff.png`.

The settling run locks with the same 5-cycle ripple (2.1 ps at tt) as the earlier whole
transistor runs (1.9 ps at tt, section 9), although its divider's delay does not depend on
the modulus, so the divider is not needed to explain it. The receiver, the DTC and the
detector remain, for instance a detector zero point that moves with the DTC code. The settling
zero point was taken at the middle code of the pattern only, and its movement over the codes
was not measured.

The CI run of `bash .ci/run` on commit 0bad3dc printed the same figures at every corner as the runs above, and its hold-window records (`settle/lock_record.csv` of each corner) were read again: `bb` holds 68.8 % ones at each corner, with longest runs of equal decisions of 4, 7 and 8 cycles at tt, ss and ff. The bench took 20.6, 19.3 and 24.3 CPU minutes there.

## 8. Special cases

At ff (−40 °C) the trapezoidal rule at 50 steps a DCO period stopped with "timestep too small"
in the detector's sense amplifier. It stopped first when `divb` rose into a detector left
undecided while both divider outputs were low (`doc/fail-loop-ff-timestep.md`). With the
complementary `divb` it stopped where an inner node fell 0.28 V or more within one 3.125 ps
step, when an input turned on against a tail already at ground, before or after the decision,
and at a `ckdtc` edge that found both inputs high (`doc/fail-loop-ff-divb-rise.md`). Every deck of the ff run therefore took 78 steps a period
(2.0 ps), which cost about half as much CPU time again. The detector's input nodes now carry
0.3 fF and its tail 0.5 fF (both times `kcap`, `doc/bbpd.md`), and every deck at every corner
takes 50 steps. With them the ff bench (`signoff sim signoff/fracpll.toml loop --corner ff -j 1
--out build/loop_ff50b` on commit 07bd6e3, schematic) met every row at 50 steps, with a hold
error of 3.732 ps, `bb` at 65.6 % ones and of both signs about the zero point, 12.49 ppm and an
agreement of 6.85 %. At tt the bench on the same detector (`signoff sim signoff/fracpll.toml
loop --corner tt -j 1 --out build/loop_tt`, schematic) held 3.423 ps with `bb` at 65.6 % ones,
1 in 21 hold cycles at skews of 5.89 to 9.29 ps and 0 in 11 at 9.42 to 11.56 ps about its zero
point of 9.39 ps, with 1.77 ppm, an agreement of 8.55 % and 0.672 mW, against 3.49 ps, 5.54 ppm,
5.57 % and 0.650 mW in section 7. At ss (`--corner ss -j 1 --out build/loop_ss`) it held
5.419 ps with `bb` at 75.0 % ones, 1 in 24 hold cycles at 10.07 to 15.59 ps and 0 in 8 at 15.41
to 17.58 ps about its zero point of 15.49 ps, with 21.48 ppm (signed −21.48), 20 cycles to
settle, an agreement of 10.87 % and 0.483 mW, against 4.69 ps, 2.88 ppm, 8.75 % and 0.459 mW in
section 7. Every row was met at both corners, and both transistor cores counted every one of
their ten cycles against the program. The bench prints the settling run's step as
`settle_steps`.

The settling run's deck cannot take a longer time step away from the reference edges. At tt a
maximum step of 6.25 ps (25 a DCO period) or about 10 ps stopped it with "timestep too small"
at 2.3 to 5.2 ns, and a step bound that opened to 25 ps between the edges stopped it at the
first switching event inside a wide step (`doc/fail-loop-settle-step.md`). The settling run
therefore keeps the loop's step, and its cost is set by the 91 transistors of the receiver,
the DTC, the detector, the output stages and the retiming load at that step.

## 9. Whole transistor runs before the split

Before the split the bench ran the whole transistor core from the 20 ps step for 64 recorded
cycles (72 at ff), with presets from a transistor DCO search and the bbpd bench's zero point
at 10 bisections. Those runs (`signoff sim signoff/fracpll.toml loop --corner tt,ss -j 2`, and
at ff an earlier 72-cycle run, all schematic) gave hold errors of 3.14, 3.38 and 3.34 ps,
mean errors of 0.25, −0.58 and 0.29 ps, a 5-cycle ripple of 1.90, 2.25 and 1.53 ps, `bb` ones
of 65.6, 68.8 and 62.5 %, frequency errors of +2.78, +0.73 and −4.93 ppm and 16, 17 and 16
cycles to settle at tt, ss and ff. They took 40.9, 38.1 and 45.1 CPU minutes, of which the
64-cycle loop run alone was some 24 at tt.

The points of those runs that still hold are these:

- a lock is read from the hold window's decisions, not from the hold error alone. The ×4 gear
  takes the step in about 20 cycles, and `bb` of both signs over the hold window is required
  (`doc/fail-loop-slew.md`);
- the skew is taken midway between `div` rising and `divb` falling, and the zero point with the
  drive that the detector sees in the run (`doc/fail-loop-detector-inputs.md`);
- the held run places the step and corrects the preset without wrapping the reference
  (`doc/fail-loop-held-start.md`), and every search or fit point takes the loop's own time step
  (`doc/fail-loop-search-step.md`).

The split changes what the lock figures rest on. The settling run's ring follows the fit of the
transistor ring's points at the corner (40 ppm worst at tt), so it has no start-up transient,
no supply or code-switching coupling and no dependence of its frequency on the simulator's step
beyond that of the points, and its divider has a fixed delay that does not depend on the
modulus. Its detector, DTC and receiver are the corner's transistors, and its zero point is
taken with its own drive, which lies 0.43 ps from the transistor divider drive's zero at tt.
The transistor run no longer shows a lock. It shows over ten cycles that the whole core counts
the modulator's program and that the detector pulls the error toward the zero point. The
presets no longer come from a transistor DCO search. The band and fine code come from the fitted
ring, and each run's own held run corrects the fine code.
