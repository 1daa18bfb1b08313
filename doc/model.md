# Loop model

## 1. Design

The loop model is an ngspice deck (`model/loop_model.sp`) in which every analog block is behavioural and fitted, at the corner being judged, to short transistor runs of the blocks. The control logic is the real `pll_ctrl` in Verilator through `d_cosim`, loaded from the run folder's copy of `build/cosim/pll_ctrl_cosim.so`. The command bench `model` (`benches/model.py`) makes the block runs, fits the deck, runs it five times and prints the loop figures. `make model CORNER=c` runs it through `signoff sim` into `build/model/c/`.

The blocks of the deck are listed in the next table.

| Block | Model | Source of its parameters |
|---|---|---|
| ring DCO | Verilog-A phase integrator (`model/dco_va.va`), frequency 1/T(cb, fb) | transistor ring points at the corner |
| reference and DTC | Verilog-A (`model/ref_dtc_va.va`), delay t0 + Σ w_i·d_i + bow | short rerun of the `dtc` bench |
| divider | Vaucher chain of four 2/3 cells in XSPICE gates and flops, with the program word retimed on `div` | cell equations of `doc/divider.md`, `divb` lead from the `bbpd` bench |
| detector | XSPICE flop comparing `div` with `divb` at the delayed `ckdtc`, then the retimer on `ckr` | zero-decision skew from the `bbpd` bench |
| logic | `pll_ctrl` in Verilator, register image `pll_regs.mem` | register fields of each run |
| noise | seeded held records through XSPICE `filesource` | the noise budget's sources |

The ring integrates its frequency into a phase in cycles, writes that phase as the node `cyc` and drives `ring` with a steep function of it. Its period is a cubic in the switched band units (127 − cb) plus a fine term in the switched fine units u = 1023 − fb. The fine term is u·(1 + q2·u/1023 + q3·(u/1023)²) times a slope that moves with the band, because the fine step shrinks by some 40 % from one end of the fine range to the other (`fail-model-fine-shape.md`). A piecewise-linear correction over the band code, with a knot at every measured band (16 at most), takes up the uneven weights of the band bits (`fail-model-ring-fit.md`). A seeded record adds a fractional frequency deviation in ppm through the pin `fn`.

The DTC delay is an offset, ten bit weights and a quadratic and cubic bow over the code, fitted by least squares. A seeded record adds a time in ps through the pin `tn`, and the module writes its present delay to the node `tdtc`. The fault of the specification (switches on the inverted code) gives negative weights, which the model runs without change.

The divider cells follow `a <= nor(a, b & modin & p)`, `b <= a` and `modout = b & modin`, each cell clocked by the `a` of the cell before, the last with `modin` high. So `div` is high for 8 + (p mod 8) `ckd` periods and low for 8 + 8·p3. `divb` is `div` through an inverter, as on transistors, so the pair is complementary in every part of the cycle. The detector decides high when `div` is high and `divb` low at the sampling edge. Its two delays place the even decision at the benched zero skew.

Every delay of the XSPICE part is set explicitly, as given in the next table.

| Path | Delay (ps) |
|---|---|
| ring crossing to `ckd` (adc bridge) | 10 |
| each cell flop (clock delay plus output delay) | 10 |
| each gate | 1 (the least that XSPICE keeps, `fail-model-gate-delay.md`) |
| last cell to `div` | 100 |
| last cell to `divb`, through the inverter | 100 less the benched `divb` lead |
| program word flops on `div` | 20 |
| `ckdtc` and `ckr` adc bridges | 1 |
| sense flop data path (after the compare gate) | 30 |
| sense flop clock path | 30 + zero skew − 0.01 |
| sense flop and retimer outputs | 60 each |
| logic (`d_cosim`) and code lines (`dac_bridge`, 20 ps edges) | 100 |

Every edge is placed exactly. The ring and the reference module call `$bound_step` so that a time point falls 0.01 ps after each mid-swing crossing that an adc bridge reads, so the ring needs two time points a cycle. The run takes about four points a DCO cycle in all. The detector skew is taken from the records, not from waveform crossings. A `ckdtc` edge is the reference edge plus `tdtc`, which holds from one `ckr` edge to the next. The deck lists the rising edges of `div` with `eprint`, which costs no time points, and each `ckdtc` edge is paired with the nearest of them. The skew is taken from the ring edge that made that divider edge, from the phase record, plus the fixed delay from the ring crossing to `div` (150 ps), so it is exact up to half a reference period either way (`fail-model-agreement-pairing.md`).

## 2. Fit

The bench reruns the blocks at its corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, each limited to the points that the model uses. The runs are listed in the next table.

| Run | Points | Result |
|---|---|---|
| ring (DCO, output buffer, first divider cell, 30 fF spine) | bands 0, 48, 64, 80, 96, 112 and 127 at fine code 512; the bands on either side of 6.4 and of 4.8 GHz at fine code 512; fine codes 0, 256, 384, 640, 768 and 1023 in the band chosen at 6.4 GHz, 0 and 1023 in the band chosen at 4.8 GHz | period surface, fine shape and band correction |
| `dtc` bench deck, code sweep cut to 19 codes, each held and read at its second reference edge | codes 0, 1, 2 and 4, both sides of every carry from bit 3, code 1023 | DTC weights and bow |
| `bbpd` bench deck, bracket and 5 bisection runs | divider-driven detector | `zero_skew_ps`, `divb_lead_ps` |
| `dtc_mc` fixture, 20 seeds of `delvtrand` (15 mV), first edge | code 0 and the codes that set the pattern's span and every bit apart | the three seeds with the largest 1/64 tone |
| `dtc_mc` fixture, those three seeds, each code held | the same codes | worst seed by its 1/64 tone |
| ring | fine codes 256 and 768 in the monitor run's band | the monitor's reference step |
| noise budget (`model/budget.py`, `measure_sources`) | its own runs | ring, DTC, receiver, divider and detector noise |

The band chosen at each target is the one that the transistor loop's search chooses, the nearer to the target at fine code 512 of the two bands that straddle it, found from a cubic of the period over the bands already run. The fine shape (q2, q3) is the cubic through the chosen 6.4 GHz band's seven fine codes, and the fine slopes come from the changes inside each band alone, so the band bits' uneven weights cannot lean on them. The fit meets its 19 to 22 points within 40 ppm (tt), 75 ppm (ss) and 17 ppm (ff). The ring runs use the transistor loop's own time step (50 points a 6.4 GHz period at every corner) at and below 6.4 GHz, and 50 points a period above. The worst mismatch seed is the one whose table, read at the 64 codes that the DTC visits at a fraction of 1/64 and with the least-squares line over the pattern taken out (the LMS trims the gain to it), carries the largest 1/64 component. A held run costs several first-edge runs, so the 20 seeds are ranked on their first edges and the three with the largest tones are rerun with each code held, as the DTC runs in the loop. The worst of those three by its held table is fitted as a least-squares change to the nominal fit, so bits above the span keep their nominal weights. The spur runs use that fit. In the tt run of section 5 the held tones of the three seeds were 77.7 to 85.6 fs against 50.6 to 85.5 fs at the first edge over all 20.

The bench makes every one of these runs in its own folder under `$SIGNOFF_DIR` and reads no run of another bench or of an earlier run. The `loop` bench and the noise budget make their own ring points, short decks and ring noise runs, although several of their decks equal the model's.

## 3. Runs

Each corner runs the deck five times, two at a time, with fixed seeds. The runs are given in the next table.

| Run | Ratio | Start | Reference cycles | Noise | Figures |
|---|---|---|---|---|---|
| `high` | 25.6 | cold, from reset | 25,600 | budget sources, plus a 0.5 ps tone at f_ref/60 on the reference | `lock_high_us` and its parts, `bw_mhz`, `peaking_db`, `tone_check_db`, calibrated gain, `rj_ps`, hold and frequency error |
| `low` | 19.2 | cold, from reset | 17,408 | budget sources | `lock_low_us` and its parts |
| `monitor` | 25.6 | preset at the fitted band and fine code, straight into tracking, monitor requested 64 edges after enable | 8,500 | budget sources | `monitor_err_pct` |
| `spur20` | 20 + 1/64 | preset at the fitted band and fine code and the worst seed's gain, through the acquire and LMS gears into tracking | 10,816 | budget sources | spur at 20 + 1/64 |
| `spur25` | 25 + 1/64 | as `spur20` | 10,816 | budget sources | spur at 25 + 1/64 |

The register fields are the logic's reset values except for the ratio and the fields named. The monitor request is a strobe that acts only in tracking, and the register image is written on the first `ckr` edges after reset. The `monitor` run therefore starts from presets with the gear and LMS timers at zero, which passes through acquisition in a few cycles, and writes the request later.

A run whose logic enters FAIL, where it stays until `enable` is written low, ends 64 reference cycles later: the co-simulation wrapper raises a `halt` bit and the deck stops on it. Such a run is accepted short only if its trace ends with those 64 cycles in FAIL, and its figures are read over the record up to the stop.

The `low` run is 17,408 cycles long, so that a re-entry of acquisition after lock shows at 4.8 GHz too. It costs about 3 CPU minutes a corner more than the 6,000 cycles that it ran before. The `high` run goes on for 8,192 cycles more, so that its bandwidth window holds about eight of the calibration's long windows (section 6).

`make lockstats` runs the same bench at tt, ss and ff with `MODEL_LOCKSTATS=1`, which CI never sets. After the same fit without the mismatch seeds, each corner makes cold starts at N = 19.2 and 25.6 over eight fixed noise seeds (31 to 38) of 8,192 cycles each, and at ss two reruns of the `high` run with the detector's zero point moved by −1 and +1 ps from its fitted value, which log every change of state and of `lock`. Each corner writes `lockstats.json` in its run folder, and `model/lockstats.py` writes `doc/lockstats.md` from them. `CORES` (default 6) caps the workers of the whole target, `LOCKSTATS_CORNERS` and `LOCKSTATS_SEEDS` (the first N seeds) give a reduced run.

The seed of each run's noise is 11 plus a fixed step, 0 for `high`, 1 for `low`, 2 and 3 for the spur runs and 4 for `monitor`. `MODEL_NOISE_SEED`, a whole number that CI never sets, is added to all five, and the bench prints the `high` run's seed as `noise_seed`. `make model-seeds CORNER=c` runs the bench at offsets 0, 100, 200 and 300 one after another, each through `signoff sim` into its own folder under `build/model-seeds/c/`, and `model/seeds.py` writes each noisy figure per seed, with its spread, to `doc/model_seeds.md` (section 6). The runs take two workers each, because the bench runs its ring points in its own thread beside its pool, so a run holds three threads at most. The lockstats and self-test modes keep their own seeds.

The spur runs start from presets too, so that the 2,700 to 3,000 cycles of band search, FLL and gain counts that a cold start takes are not simulated again. Lock from a cold start is judged on the `high` and `low` runs. The acquire gears and the LMS gears run from their reset fields (`fail-model-spur-preset.md`), and the run allows 2,048 cycles for them before tracking. `g_preset` is one DCO period over the mean step of the worst seed's fitted table. `kdco_preset` is the gain count that the fitted ring's step in the preset band gives (K_DCO·21504/f_ref), and `alpha` and `beta` are the values that the gain counts set from it (688/count in 1/32 LSB, and 10·`alpha`), so the loop-gain calibration starts where it does after a cold start.

## 4. Figures

The bench prints the figures of the next table (`name = number`), all from the model.

| Figure | Definition |
|---|---|
| `lock_high_us`, `lock_low_us` | time from reset release to the latest of three points, judged over the whole run: the last rise of `lock` after which it stays high to the end of the run (`_flag_us`); the start of the first 260-cycle window (52 modulator patterns) after which every window's mean frequency, from interpolated ring edges, is within 50 ppm (`_ppm_us`); and the first trace sample after which `g` stays within 2 % of its value at the end of the run (`_g_us`). A flag that is low at the end of the run gives no figure, and the row fails as unmeasured |
| `lock_high_flag_us`, `lock_high_ppm_us`, `lock_high_g_us` and the `lock_low_` mates | each of the three points alone, from reset release, so that the one that set the lock time can be seen |
| `bw_mhz`, `peaking_db` | −3 dB frequency and peak of the linearised closed loop L/(1 + L) over the bandwidth window of the `high` run, with K_PD = sqrt(2/π)/σ_t, σ_t the spread of the detector error (skew − zero skew) in the window taken as 1.4826 times its median absolute deviation, one decision moving the divider edge by α·K_DCO/(f_DCO·f_ref), the integral path adding β/α of that for every decision held, and two cycles of latency |
| `sigma_t_ps`, `trim_settled_us` | σ_t of the window, and the window's start from reset release |
| `bw_noise_mhz` | −3 dB frequency of H = 1 − E, where E is the Welch cross-spectral estimate (256-cycle segments) from the injected ring time deviation to the detector error, both first differenced, over the same window; it must lie within a factor of 1.4 of `bw_mhz`, or neither figure is printed |
| `tone_check_db` | \|H\| at f_ref/60 from the ring's response to the 0.5 ps reference tone over the window, less \|H\| there from the linearised loop |
| `spur_dbc` | worst of the two runs' line at f_ref/64 in the ring's phase, read at the reference edges over 128 whole patterns from 512 cycles after tracking starts, as 20·log10(π·A) for a peak phase deviation of A cycles. A is fitted by least squares together with a quadratic and with filters of 68 taps (4 of them ahead) on the run's ring noise, integrated to phase, and on its time noise, so the loop's linear response to the injected noise is not read as spur |
| `monitor_err_pct` | \|monitor step × 16 f_ref/(4096 × 512) ÷ transistor step − 1\| × 100, the transistor step being (f(768) − f(256))/512 in the band of the monitor run |
| `rj_ps` | `budget.jitter` with the bench's sources, α·K_DCO and β/α of the `high` run's bandwidth window (at the run's end where there is no window) |
| `alpha_lsb`, `kdco_mhz`, `alpha_kdco_mhz` | calibrated α in fine LSB, the fitted ring's mean step from 256 to 768 in the band, and their product, over the same window as `rj_ps` |
| `hold_err_ps` | largest \|skew − zero skew\| over the last 32 cycles of the noisy `high` run |
| `freq_err_ppm` | mean ring frequency error over the 260-cycle windows of the `high` run from the start of tracking |
| `us_per_cpu_minute`, `cpu_minutes` | simulated model time per CPU minute of the model runs, and the bench's CPU time with all its runs |

The bandwidth window opens once the loop-gain calibration has settled. The calibration ends a window of decisions where `rho` or `alpha` changes in the trace. The window opens at the first such end that comes 2,040 cycles or more after the one before it (a long window of 2,048), so that the three short windows of the calibration's start are over, and that moves `alpha` by no more than 1/32 of its value (one unit of 1/32 LSB more for rounding), which the calibration does only when it finds the loop gain within 25 % of its target. The window runs from there to the end of the run, or to the last trace sample before the next step larger than that, and holds at least 3,072 cycles. If such a step falls inside the first 3,072 cycles, the window opens afresh at the next long window end after that step that moves `alpha` by the fine step. A run with no such window, because the calibration settles too late or keeps stepping coarsely, leaves the bandwidth unmeasured, and the row fails (`fail-model-calibration-window.md`). Once a long window has found the gain within 25 %, the calibration takes a step of 1/8 only after two long windows in a row outside 25 % on the same side, so a settled loop is moved by single noisy windows in steps of 1/32 alone (`fail-logic-trim-settled-steps.md`). α and β are their means over the window, and K_DCO is the fitted ring's mean step from fine code 256 to 768 in the window's band.

A spur run whose calibration fails (the LMS reaches a code limit) has its spur read from the start of its calibration to the failure, so the planted inverted-code fault still prints a spur figure. A check of that case with the tt fit and the DTC weights negated (delay falling by 0.47 ps a code) ran the earlier cold-start `spur25` run without a crash: the LMS drove `g` from 332 to 999 codes, the loop stayed in tracking, and the spur at 25 + 1/64 read −14.6 dBc over 21 patterns. That check used the model's own fit, not the transistor fault patch through `signoff`. Every random figure is an estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so the noise enters as the budget's estimated sources.

## 5. Results

The present figures come from the spec phase of a run of `bash .ci/run` in a fresh clone on commit bfa6b9c, with the DTC's 24-fin ramp reset and its fit to codes held as in the loop (model fitted to the schematic blocks). They are given in the next table.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| `lock_high_us` | 14.80 | 15.89 | 15.06 | ≤ 20 |
| `lock_low_us` | 14.80 | 14.80 | 15.06 | ≤ 20 |
| `bw_mhz` | 4.29 | 4.66 | 5.01 | 2 to 10 |
| `peaking_db` | 1.39 | 1.30 | 1.23 | ≤ 3 |
| `spur_dbc` | −53.47 | −57.23 | −52.20 | ≤ −32 (stretch −40) |
| `monitor_err_pct` | 0.51 | 0.09 | 0.18 | ≤ 10 |
| `rj_ps` (estimate) | 1.31 | 1.73 | 0.82 | ≤ 5 (stretch 3.5) |
| worst DTC seed, its held 1/64 tone (fs) | 10, 85.6 | 3, 88.6 | 10, 120.3 | |
| `cpu_minutes` | 29.08 | 31.30 | 32.52 | |

The three held reruns read tones of 77.7 to 85.6 fs at tt, 80.2 to 88.6 fs at ss and 109.6 to 120.3 fs at ff, against 50.6 to 85.5, 35.3 to 97.9 and 85.6 to 119.9 fs over all 20 seeds at the first edge. With every wire load doubled (`signoff sim signoff/fracpll.toml model --corner tt,ss,ff --at cwire=0.3e-15` on commit 9d09dc9) the spur read −54.49 and −53.93 dBc and the cold start at 4.8 GHz 16.40 and 14.82 µs at ss and ff. At tt that run stopped in the noise budget's core transient, which showed no `divb` fall after 2.5 ns (`wireload-model-tt` in `signoff/pending`).

The runs below were made with the DTC's earlier 4-fin reset and its fit to first-edge delays, and are kept as the record of how the figures moved.


The present runs are `signoff sim signoff/fracpll.toml model --corner C --out build/dtcq/model_C` at tt, ss and ff, one corner at a time, with the DTC buffer of 48 fins on its first stage, 2 fF on `mid` and a 2-fin second stage, and with the gain calibration that takes a step of 1/8 after settling only on two long windows in a row (commit a1b1b80, logic built from it). Their figures are given in the next table, from the model fitted to the schematic blocks, beside those of the CI run of `bash .ci/run` on commit 74dd7b3, whose DTC had the earlier buffer (8-fin first stage).

| Figure | tt | tt, 74dd7b3 | ss | ss, 74dd7b3 | ff | ff, 74dd7b3 | Limit |
|---|---|---|---|---|---|---|---|
| `lock_high_us` | 14.25 (flag) | 14.25 | 14.76 (flag) | 15.32 | 15.27 (flag) | 15.27 | ≤ 20 |
| `lock_low_us` | 14.76 (flag) | 14.76 | 15.02 (flag) | 14.76 | 14.40 (`g`) | 14.25 | ≤ 20 |
| `bw_mhz` | 4.94 | 4.22 | 4.83 | 4.21 | 4.95 | 4.78 | 2 to 10 |
| `peaking_db` | 1.23 | 1.39 | 1.27 | 1.41 | 1.26 | 1.29 | ≤ 3 |
| `sigma_t_ps` | 1.61 | | 2.56 | | 1.03 | | |
| `bw_noise_mhz` | 5.01 | | 4.32 | | 5.51 | | |
| `trim_settled_us` | 36.53 | | 37.81 | | 39.09 | | |
| `tone_check_db` | −4.05 | | −8.12 | | −3.88 | | |
| `spur_dbc` | −53.54 | −50.7 | −48.75 | −45.3 | −40.85 | −48.6 | ≤ −32 (stretch −40) |
| `monitor_err_pct` | 0.51 | 0.51 | 0.09 | 0.09 | 0.18 | 0.18 | ≤ 10 |
| `rj_ps` (estimate) | 1.22 | 1.41 | 1.73 | 2.13 | 0.83 | 0.88 | ≤ 5 (stretch 3.5) |
| `alpha_lsb` | 1.021 | | 1.635 | | 0.719 | | |
| `alpha_kdco_mhz` | 0.282 | | 0.439 | | 0.181 | | |
| `hold_err_ps` (noisy run) | 4.20 | | 5.47 | | 2.82 | | |
| worst DTC seed, its 1/64 tone (fs) | 10, 87.3 | | 14, 116.4 | | 10, 119.6 | | |
| `cpu_minutes` | 21.23 | | 20.25 | | 24.37 | | 15 (target), 25 |

Every corner printed its bandwidth and peaking. The calibration settled 36.5 to 39.1 µs after reset. At tt and ss every step after that was 1/32 or less (at tt 33 down to 29 in 1/32 LSB over four windows). At ff it settled at 23 and held that value through the window, and at cycle 13,867, after the window, two long windows in a row found the loop gain more than 25 % high and it stepped to 20, then 21. The detector error fell from 2.13, 4.33 and 1.19 ps (CI run on commit 0bad3dc) to 1.61, 2.56 and 1.03 ps, so the calibration lowered `alpha` to keep f_c, and the estimated jitter fell at every corner.

The ff spur rose from −48.6 to −40.85 dBc (−40.85 at 20 + 1/64, −41.58 at 25 + 1/64). It lies 8.9 dB inside the −32 dBc row and 0.85 dB inside the −40 dBc stretch row. It comes from the model's fit of the worst mismatch seed, not from the circuit. The seed's short table holds code 0 and 12 codes spread evenly from 10 to 628, and bit 2 is set at only the three highest of them, which also carry bit 9. The least-squares change to the nominal fit (`fit.fit_dtc_with_prior`) therefore trades bit 2's weight against the upper bits: it matches the 13 codes within 0.03 ps but puts 2.56 ps on bit 2 where the nominal fit has 1.00 ps. Over the codes that the spur runs visit (0 to 787 at 20 + 1/64, 0 to 632 at 25 + 1/64) the fitted DTC then carries 2.9 ps of INL peak to peak and a 1/64 tone of 475 and 494 fs, while the seed's own table lies within 0.17 ps of its line and carries a tone of 119.6 fs. The folded detector error of the spur runs has a 1/64 component of 574 and 421 fs, which is the fitted tone seen through a loop whose gain at 3.9 MHz is near 1. Scaled by the ratio of the table's tone to the fit's, the spur would read about −53 dBc at ff, close to tt. At tt and ss the fitted tone (75 and 65 fs at 20 + 1/64) lies below the table's, so those readings are not raised by the fit. These figures come from the run's own records (the deck parameters of the `spur20` and `high` runs and the seed's table in `dtc_mc/`), read back with scratch scripts. The fit is not changed here, so the ff spur figure stands as printed.

Two sets of earlier runs follow, both with the earlier DTC buffer and calibration, all from the model fitted to the schematic blocks. The first are the CI runs of `signoff sim signoff/fracpll.toml model --corner C` (tt through `make model CORNER=tt`), made with the earlier bench, whose bandwidth window opened 256 cycles after tracking started, and with the ring fit before its fine shape (section 2). The second, headed present in the tables of this part, are `signoff sim signoff/fracpll.toml model --corner C --out build/modelcost/C`, made on an export of commit 0354cda with the bench as described here and the logic built from that commit. The next table gives both.

| Figure | tt earlier | tt present | ss earlier | ss present | ff earlier | ff present | Limit |
|---|---|---|---|---|---|---|---|
| `lock_high_us` | 13.31 | 12.38 | 17.57 | 15.21 | 14.06 | 14.51 | ≤ 20 |
| `lock_low_us` | 13.27 | 13.25 | 14.12 | 14.65 | 14.76 | 14.82 | ≤ 20 |
| `bw_mhz` | 3.13 | 4.45 | 3.59 | 4.03 | 4.74 | 5.34 | 2 to 10 |
| `peaking_db` | 0.60 | 1.34 | 0.20 | 1.46 | 0.72 | 1.17 | ≤ 3 |
| `sigma_t_ps` | | 2.15 | | 4.35 | | 1.19 | |
| `bw_noise_mhz` | | 5.08 | | 3.48 | | 5.73 | |
| `trim_settled_us` | | 35.76 | | 37.55 | | 38.32 | |
| `tone_check_db` | 0.72 | −2.01 | −2.75 | −16.90 | 0.33 | −2.66 | |
| `spur_dbc` | −52.66 | −52.48 | −42.35 | −44.47 | −49.31 | −52.03 | ≤ −32 (stretch −40) |
| `monitor_err_pct` | 2.58 | 0.51 | 3.35 | 0.09 | 2.08 | 0.18 | ≤ 10 |
| `rj_ps` | 1.44 | 1.38 | 2.04 | 2.16 | 0.87 | 0.84 | ≤ 5 (stretch 3.5) |
| `alpha_lsb` | 1.094 | 1.229 | 3.156 | 2.302 | 0.813 | 0.896 | |
| `kdco_mhz` | 0.284 | 0.277 | 0.276 | 0.269 | 0.258 | 0.252 | |
| `alpha_kdco_mhz` | 0.311 | 0.340 | 0.872 | 0.619 | 0.209 | 0.226 | |
| `hold_err_ps` (noisy run) | 5.61 | 4.76 | 11.40 | 10.16 | 3.45 | 3.00 | |
| `freq_err_ppm` | 0.04 | 0.03 | 0.16 | 0.05 | 0.03 | 0.01 | |
| worst DTC seed | 10 | 10 | 14 | 14 | 10 | 10 | |
| `cpu_minutes` | 21.5 | 24.8 | 23.8 | 24.5 | 26.2 | 24.8 | 15 (target), 25 |

At tt the bench as run then stopped its `high` run on the check in `run_model.detector_record` that pairs each detector skew with the divider's own edge, whose reach was 0.5 ps. At cycle 10,983 (43.93 µs) the divider's listed edge came 0.82 ps after the ring edge that made it, while the other 17,408 edges agreed within 10⁻⁷ ps. That ring crossing fell 0.8 ps before a reference edge, and the divider's event came at the first time point after the reference edge. The run's records are complete, and the `high` figures of the tt column were computed from them with the bench's own functions, each skew taken from its ring edge, which differs from the checked pairing only at that cycle. The ss and ff runs passed the check and printed every figure themselves. The reach is now 5 ps, which still names one ring edge. The tt bench was then rerun with the present bench, the present ring fit and the logic of the near-integer training (`signoff sim signoff/fracpll.toml model --corner tt --out build/modelfix/tt`), and printed every figure itself: `lock_high_us` 12.36, `lock_low_us` 13.25, `bw_mhz` 4.66, `peaking_db` 1.31, `sigma_t_ps` 2.13, `bw_noise_mhz` 5.16, `trim_settled_us` 35.76, `tone_check_db` −2.55, `spur_dbc` −53.15, `monitor_err_pct` 0.51, `rj_ps` 1.36, `alpha_lsb` 1.271, `kdco_mhz` 0.277, `cpu_minutes` 23.66.

With the window opened after the calibration settles, the tt figures agree with the noise budget at the window's gain, which gives 4.68 MHz and 1.30 dB against the model's 4.45 MHz and 1.34 dB. The linearised loop is the budget's own, so the difference comes from σ_t alone: the model's detector error is 2.15 ps rms against the budget's self-consistent 2.05 ps. The measured noise transfer over the same 3,072 cycles gives 5.08 MHz, 1.14 times the linearised figure, and the tone reads 2.0 dB below the linearised loop at 4.17 MHz. Over the 51 tone periods of the window a 0.5 ps tone is read within about 2 dB, which is the spread of the shorter readings in the earlier records. On the same tt records the earlier window (from 256 cycles after tracking to cycle 11,600, with α moving from 0.844 to 1.250 LSB) reads 3.50 MHz and 0.83 dB. At ss the window gives 4.03 MHz and 1.46 dB against the budget's 4.12 MHz and 1.44 dB at the same gain (σ_t 4.35 against 4.26 ps), and at ff 5.34 MHz and 1.17 dB against 5.81 MHz and 1.11 dB (σ_t 1.19 against 1.10 ps). The noise transfer gives 0.86 and 1.07 times the linearised figure. On the same records the earlier window reads 2.91 MHz and 1.09 dB at ss and 4.82 MHz and 0.90 dB at ff. At ss the tone is lost in the detector error, and over 51 periods it reads 16.9 dB below the linearised loop, so there the noise transfer is the only check on the linearised figure. With the logic before the dither calibration the ss bandwidth had missed the specification's 2 MHz (`fail-model-ss-bandwidth.md`).

The calibration does not stop for good once it settles. At tt it took steps of 1/8 at the ends of its three short windows (0.844 to 1.188 LSB), a step of 1/32 at cycle 8,939 where the window opened, and then, after the window, a step of 1/8 up to 1.344 LSB at cycle 13,035 and back to 1.188 LSB at cycle 15,083. A single window of 2,048 decisions reads the loop gain with about 15 % of noise, so after calibration the gain, and the bandwidth with it, wanders by single steps of 1/8 about its settled value. At ss every step after the window's start was 1/32 or less, and at ff one step of 1/8 (0.844 to 0.750 LSB) came at cycle 15,723.

At tt the bands chosen were 93 at 6.4 GHz and 72 at 4.8 GHz, and the detector zero skew was 12.15 ps with `divb` leading by 9.42 ps. The `rj_ps` figure is the noise budget's estimate with the model's calibrated gain, and random jitter is never taken from the model's own waveforms. The hold error of the noisy run is the largest of 32 noisy cycles, not a settling figure.

The model cold start at 6.4 GHz and tt is shown below (`python3 doc/plots/plot_model_lock.py RUN/spec/model/tt/model_runs/high high 6.4e9`, from the `high` run of the CI run of `bash .ci/run` on commit 74dd7b3, with the lock flag judged over the last two quarters and the first LMS gear at ×8).

![Model cold start at tt](plots/model_lock_tt.png)

The CPU time of one corner is split as given in the next table, in CPU minutes.

| Part | tt earlier | tt present | ss present | ff present |
|---|---|---|---|---|
| noise budget sources (`measure_sources`) | 2.86 | 2.73 | 2.55 | 2.92 |
| ring, `dtc` and `bbpd` runs | 6.09 | 8.30 | 7.75 | 10.19 |
| 20 mismatch seeds of the DTC | 2.32 | 2.92 | 2.88 | 1.68 |
| five model runs | 10.06 (186 µs) | 10.87 (181 µs) | 11.25 (181 µs) | 10.03 (181 µs) |
| monitor's transistor ring runs | 0.17 | 0 (from the fit's points) | 0 | 0 |
| total | 21.5 | 24.8 | 24.5 | 24.8 |

The ring fit of the present runs takes 20 to 22 points where the earlier one took 13. Every present run was made while other benches loaded the machine (load average about 5 on 8 cores). The block runs of the present tt run took the times in the next table, as the sum of each run's own wall time with one ngspice thread a run.

| Block runs at tt | Runs | Minutes |
|---|---|---|
| `bbpd` bench deck, bracket and 5 bisections (0.2 ps steps) | 1 deck, 8 transients | 4.94 |
| `dtc_mc`, 20 seeds at 13 codes | 20 decks, 300 transients | 2.96 |
| ring fit points | 20 | 2.26 |
| budget edge transient of the core (7 ns at 1 ps) | 1 | 1.53 |
| `dtc` bench deck, 48 codes | 1 | 1.44 |
| budget ring ISF, 48 kicks | 1 | 0.66 |
| budget ring `.noise`, ring search, edge and detector `.noise` | 11 | 0.50 |

The model runs of the present tt run took the CPU minutes in the next table, two at a time.

| Run | Loop time (µs) | CPU minutes |
|---|---|---|
| `high` | 69.64 | 4.52 (the part's total less the other four) |
| `low` | 24.01 | 1.35 |
| `monitor` | 34.01 | 2.17 |
| `spur20` | 26.89 | 1.42 |
| `spur25` | 26.89 | 1.41 |

The changes to the runs, what each saves at tt and what it costs in accuracy are given in the next table. Two cuts were tried and not kept, because each read a figure on less than the specification asks.

| Change | Loop time or runs | CPU minutes at tt | Cost in accuracy, from a run |
|---|---|---|---|
| spur runs from presets, through the acquire and LMS gears | 2 × 39.2 to 2 × 26.9 µs | −1.3 | on one tt fit with the same seeds, −56.3 and −54.0 dBc at 20 and 25 + 1/64 from presets against −59.5 and −48.7 dBc from cold starts, so the worse of the two read 5.3 dB lower; 32-pattern halves of the earlier records moved by 1 to 5 dB, so one 64-pattern reading holds to a few dB either way |
| `low` run held 800 cycles after the 5,200 of the lock figure, not 1,500 | 26.8 to 24.0 µs | −0.15 | `lock_low_us` of the earlier CI records, cut at 800 cycles: 13.267 to 13.255 µs at tt, 14.115 to 14.275 µs at ss, 14.755 µs unchanged at ff |
| monitor's reference ring runs taken from the fit's runs of the same band and codes | 2 ring runs | −0.17 | none, the decks and time steps are the fit's (277.06 kHz a code at tt either way) |
| `high` run 17,408 cycles, not 11,600, so that the window follows the calibration | 46.4 to 69.6 µs | +1.3 | the bandwidth of a settled loop, as above |
| DTC seeds ranked at 6 codes and the worst rerun at 12 (not kept) | 195 transients, not 300 | would save 0.8 | ranked seed 4 worst (21.0 fs of 1/64 tone at 12 codes) where the 12-code ranking finds seed 10 (25.2 fs), in a tt run |
| budget ring ISF at 8 kicks a node, not 16 (not kept) | 24 kicks, not 48 | would save 0.4 | ring c 46.0 against 50.1 as (−8 %), L(1 MHz) −85.49 against −85.13 dBc/Hz, an optimistic jitter, from a rerun of the ISF on the tt run's ring |

The block runs and the model runs go side by side on four workers: the noise sources, the `bbpd` and `dtc` decks start at once beside the ring points; the 20 mismatch seeds follow the DTC fit, two at a time; the `high`, `low` and `monitor` runs start once the fit and the sources are in, and the spur runs once the worst seed is known. Each model run's CPU time is now read from its own ngspice process when it ends, so `us_per_cpu_minute` counts the model runs alone. `make model CORNER=ff` printed the same figures as the CI run of commit 6010277 at ff, apart from the CPU figures, in 9.0 minutes of wall time against 15.1 there (24.5 CPU minutes, with a loop bench at ff loading the machine at the same time; the CPU time of a run grows with the load on this machine).

The bench stays above the 15-minute target. The bandwidth after calibration costs as much loop time as the spur runs now save, because the calibration settles 36 to 38 µs after reset, some 24 µs after lock. The block runs took 14 of the 24.8 minutes at tt, and a third of those is the `bbpd` deck at a 0.2 ps step. The ss and ff runs took 24.5 and 24.8 CPU minutes, against 23.8 and 26.2 in the earlier runs.

The CI run of `bash .ci/run` on commit 0bad3dc ran the bench at the three corners with the present ring fit and logic. Its figures are given in the next table, from the model.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| `lock_high_us` | 12.36 | 14.34 | 14.49 | ≤ 20 |
| `lock_low_us` | 13.25 | 14.64 | 14.41 | ≤ 20 |
| `bw_mhz` | 4.66 | 4.48 | 5.36 | 2 to 10 |
| `peaking_db` | 1.31 | 1.34 | 1.17 | ≤ 3 |
| `sigma_t_ps` | 2.13 | 4.33 | 1.19 | |
| `bw_noise_mhz` | 5.16 | 3.92 | 5.97 | |
| `spur_dbc` | −53.15 | −50.17 | −50.67 | ≤ −32 (stretch −40) |
| `monitor_err_pct` | 0.51 | 0.09 | 0.18 | ≤ 10 |
| `rj_ps` (estimate) | 1.36 | 2.10 | 0.84 | ≤ 5 (stretch 3.5) |
| `cpu_minutes` | 19.12 | 19.34 | 19.94 | 15 (target), 25 |

The ss and ff figures differ from the present runs above, which were made on commit 0354cda before the ring fit took the loop's own band and fine shape at every corner. In the same CI run the planted fault with the DTC switched on the inverted code read −27.3 to −28.1 dBc of spur at the three corners.

With the lock flag in the lock figures and the `low` run at 17,408 cycles, `make model CORNER=ss` with the bench of commit 13e44b2 and the logic of commit 44b57ec printed the lock times in the next table, in µs from reset release, from the model. The fit read a detector zero skew of 19.80 ps with `divb` leading by 13.40 ps. Every other loop figure matched the CI run of commit 0bad3dc at ss in the table above to its printed digits, and the bench took 16.4 CPU minutes (5.2 minutes of wall time on an otherwise idle machine), of which the longer `low` run took 2.44.

| Run | Flag | 50 ppm | g within 2 % | Lock time | Set by |
|---|---|---|---|---|---|
| `high`, 6.4 GHz | 16.807 | 14.336 | 14.191 | 16.807 | flag |
| `low`, 4.8 GHz | 16.807 | 12.288 | 14.179 | 16.807 | flag |

In both runs the LMS started at cycle 3,177 and the flag rose at cycle 4,201, at the end of the first 1,024-cycle lock window, some 2.5 µs after the frequency and `g` had settled. The flag therefore sets the lock time at ss, 3.2 µs inside the limit. On that logic the lockstats runs reran the `high` run at ss with the detector's zero point moved by −1 and +1 ps from the fitted 19.80 ps, and both locked at 16.81 µs, set by the flag, with no re-entry of acquisition. The logic now judges lock over the last two quarters at every quarter end and runs the first LMS gear at ×8, and its `make lockstats` (`doc/lockstats.md`, commit f8d8cb3) gives 14.25 to 15.27 µs over 48 cold starts and 15.08 and 15.17 µs for the two moved zero points. On the logic between the two (commit 81e8999, tracking `mu` 64) the moved zero points read 60.86 and 61.04 µs, set by the wander of `g` against the run's last sample, which explains the 61.4 µs of the CI run on commit 774b9cf (`fail-model-lock-gain-wander.md`).

## 6. Spread over noise seeds

A figure read from a noisy run moves with the noise draw. `make model-seeds CORNER=tt` (section 3) runs the bench at the seed offsets 0, 100, 200 and 300, so that the `high` run takes the seeds 11, 111, 211 and 311, and `model/seeds.py` writes the latest table to `doc/model_seeds.md`. A figure's spread is its largest value less its smallest over the four runs, and the target is a spread of no more than 5 % of its mean. Every run below was made on an export of the commit named, with the logic built from it, while other benches loaded the machine, and every figure comes from the model fitted to the schematic blocks at tt. The block runs and the fit were the same in every run.

The attempts are given in the next table, with each figure's spread in % of its mean and the spread itself in parentheses. The CPU minutes are the mean of the four runs' `cpu_minutes`.

| Attempt | Commit | Change | `bw_mhz` | `peaking_db` | `rj_ps` | `spur_dbc` | `lock_high_us`, `lock_low_us` | `monitor_err_pct` | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|
| 0 | bc7300d | the bench before this work | 20.9 (0.91 MHz) | 16.6 (0.23 dB) | 10.3 (0.13 ps) | 23.8 (12.2 dB) | 1.7 (0.26 µs) | 0 | 11.23 |
| 1 | 6c96b0b | bandwidth window from the settled calibration to the end of the run, σ_t from the median absolute deviation, spur line fitted with the noise inputs | 17.1 (0.75 MHz) | 12.9 (0.18 dB) | 10.4 (0.13 ps) | 12.3 (6.8 dB) | 1.7 (0.26 µs) | 0 | 9.82 |
| 2 | fea831e | spur over 192 patterns, not 64 | 17.1 (0.75 MHz) | 12.9 (0.18 dB) | 10.4 (0.13 ps) | 9.6 (5.4 dB) | 1.7 (0.26 µs) | 0 | 11.76 |
| 3 | 9d9f8b8 | `high` run of 25,600 cycles, spur over 128 patterns | 11.0 (0.48 MHz) | 7.9 (0.11 dB) | 8.0 (0.10 ps) | 7.7 (4.3 dB) | 1.7 (0.26 µs) | 0 | 12.02 |

The lock times and the monitor error met the target from the start. The lock flag is judged at fixed quarter ends, so the lock times take one of two values, 14.799 and 15.055 µs, and the monitor reads the same step at every seed.

The bandwidth, peaking and jitter move with the calibrated loop itself, not with the way it is read. On the records of attempt 2 the bandwidth was read with σ_t taken as the standard deviation, from the median absolute deviation, from the interquartile range and from the density of the error at zero, each over the window and as the mean of the readings of the calibration's long windows. Every one of these eight readings spread by 15.7 to 19.4 %. The calibration sets `alpha` against the gain count C, and C differs between draws. In attempts 0 to 2, whose `high` runs are the same draws, the first `alpha` after the gain counts, 688/C rounded down, was 27 (C = 25) at the seeds 11, 111 and 211 and 29 (C = 23) at the seed 311, where the fitted ring gives 23.8. The calibration then holds the loop gain in proportion to 1/C, so at the seed 311 it aims 8.7 % higher than at the others. The trim moves `alpha` by one step of 1/32 a window, on a correlation that a window reads with about 10 % of noise. At the seed 11 the last coarse step left `alpha` at 33 (1/32 LSB), and the trim took it down one step a window to 29 by the end of the 17,408-cycle run, while the seed 211 held 27 to 28 throughout. At the seed 111 the dither correlation ρ read 0.20 against 0.24 at the other seeds and σ_t read 1.80 ps against 1.61 to 1.64 ps, so that loop ran with a lower detector gain over the whole window. The longer `high` run of attempt 3 holds about eight long windows in its bandwidth window where the run of 17,408 cycles held four, and the bandwidth spread fell to 11.0 % with `alpha` over the window at 0.90 to 1.02 LSB. Its gain counts were 25 at the seeds 11 and 111 and 24 at 211 and 311, because the noise records are drawn and shaped over the whole run, so a run of another length takes another draw of every sample. The same holds for the spur runs of attempts 2 and 3.

The spur reading at 64 patterns was mostly noise. In the plain reading of the seed 11 at 25 + 1/64 the bins beside the line lay at −47 to −60 dBc, about the line's own level, and the four readings spread by 12.2 dB. The fit with the noise inputs lowered the residual between 3.5 and 4.5 MHz from −50 to −58 dBc a bin in that run. What remains did not fall when the dither's codes were fitted too, and is taken to be the detector's own decision noise, which is no linear response to any input and falls only as the record grows. The four readings spread by 6.8 dB over 64 patterns, 5.4 dB over 192 and 4.3 dB over 128, each set on its own draws. On the records of attempt 2 filters of 128 and 256 taps gave 6.0 and 5.4 dB against 5.4 dB with 64 (scratch scripts reading the run folders). The worst mismatch seed's DTC carries a 1/64 tone of 82.1 fs at tt, and through a loop of unit gain at 3.9 MHz that gives lines of −57.8 and −55.9 dBc at 20 + 1/64 and 25 + 1/64 (a hand estimate), about which the fitted readings of −53.3 to −59.0 dBc scatter.

Four figures stay above the target after three attempts, and their spreads at tt in attempt 3 are `bw_mhz` 11.0 % (4.08 to 4.56 MHz), `peaking_db` 7.9 % (1.32 to 1.43 dB), `rj_ps` 8.0 % (1.22 to 1.32 ps) and `spur_dbc` 7.7 % (−57.6 to −53.3 dBc). The first three follow the calibrated gain, which the logic sets from a gain count of 384 cycles and a trim that steps by 1/32 on a noisy correlation, so the loop itself differs from draw to draw by about that much, and a still longer run narrows only the trim's share. Every reading lies well inside its limits at every seed: the bandwidth within 2 to 10 MHz, the peaking under 3 dB, the jitter under 3.5 ps and the spur under −40 dBc. The bench at tt took 12.02 CPU minutes on the mean of attempt 3 against 11.23 before, and its model runs 6.92 against 5.99. Only tt was run over seeds. The figures of section 5 were read with the bench before attempt 1.

## 7. Agreement with the transistor loop

The `agreement` row compares the noise-free model with the transistor loop on the response to the same 20 ps phase step. `model/loop_runs.py` provides `fit_corner(run, sources=None, log=print)`, which makes the block runs of section 2 without the mismatch seeds and returns a `Corner`, and `noise_free_run(corner, registers, tref0, cycles, folder, reset=...)`, which runs the deck without noise from the given register fields, first reference edge and reset release. It returns the reference and `ckdtc` edges, the detector skews (t(div) − t(ckdtc), even at `zero_skew`, each paired with the divider's own edge) and the logic's trace.

`compare(spice_run, corner, corner_folder, log)` in `benches/loop_agreement.py` is called by the loop bench at the end of each corner with the corner it has fitted, and fits nothing itself. It reads the two records of the bench's split run, given in the next table (columns `cycle,ref_cycle,t_ref_ns,skew_ps,error_ps,bb`).

| Part | Files in the corner folder | Cycles compared |
|---|---|---|
| transistor | `transistor/lock_record.csv`, `transistor/pll_regs.mem` | all ten |
| settle | `settle/lock_record.csv`, `settle/pll_regs.mem` | the 32 before the hold window, which is the last 32 |

For each record the model is started from the record's register image and set to the record's own first error by held runs of its own (8 recorded cycles, `hold` set). A held run moves the first reference edge and the reset release together, and the start is found by the secant method after a 0.3 ns probe, because the band write moves the ring's phase with the start and a later start lowers the skew by 0.46 (ss) to 1.23 (ff) of the move. The integral preset is corrected by the drift of each held run, so the model runs at its own preset, which holds its ring at the loop's frequency. The start is accepted within 0.25 ps and 10 ppm, after at most eight held runs. The model then runs the record's cycles with the logic running, and each part's figure is the rms difference of the two error trajectories as a share of the 20 ps step. `step_err_pct` is the larger of the two parts. The dict returned also holds each part's figure, its cycles and both trajectories, and each part's run folder holds `step_record.csv`. A missing or garbled record or image, a short record and a model run that does not give every cycle all fail.

`python3 benches/loop_agreement.py CORNER_FOLDER [RUN_FOLDER]` makes the same comparison by hand on a finished corner folder and fits the corner itself. A folder of the earlier whole transistor run (`loop/`) is compared over the cycles before its hold window.

The comparison was first run at tt against the 72-cycle transistor run and gave 32.7 %. Four faults of the model were found in it and mended: the skew was paired with the nearest ring edge, which left the model's divider 1.6 ns from `ckdtc` so that it never locked (`fail-model-agreement-pairing.md`); the ring fit was straight in the fine code and ran 937 ppm slow at the loop's codes (`fail-model-fine-shape.md`); the detector's zero point sat 0.9 ps early (`fail-model-gate-delay.md`); and the band write scattered the ring's phase by up to 5 ps, so that the start could not be set at ss (`fail-model-band-write.md`). The next table gives the figure before and after, each from `python3 benches/loop_agreement.py build/loop/final/spec/loop/C` against the earlier transistor run at that corner (model against schematic, the 40 cycles before the hold window of the 72-cycle run).

| Corner | Model | Model's integral preset (transistor's) | `step_err_pct` | Run folder, CPU minutes |
|---|---|---|---|---|
| tt | first comparison | 526.98 (505.87) | 32.7 | `build/loop/final/spec/loop/tt/agreement`, 7.1 |
| tt | skews paired with the divider's own edge, first fit | 527.01 | 7.97 | `build/agree/old_fit_newpair3`, the first comparison's deck parameters |
| tt | all four faults mended | 508.46 | 5.77 | `build/agree/final_tt`, 7.35 |
| ss | all four faults mended | 655.20 (650.77) | 9.90 | `build/agree/final_ss`, 6.23 |
| ff | all four faults mended | 472.42 (471.88) | 5.57 | `build/agree/after_ff`, 9.21 |

With every fault mended the model at tt starts at 19.6 ps, crosses zero at cycle 26 against the transistors' 23, and then stays within −2.3 to +0.4 ps with `bb` taking both signs. The fitted ring runs 114 ppm (tt), 180 ppm (ss) and 23 ppm (ff) slow at the transistor loop's preset. Most of what is left is a 5-cycle pattern of the transistor error that the model does not carry: taking each phase's mean difference out leaves 3.2 % at tt. In the transistor runs the delay from the `refin` pin to `ckdtc` at the five codes of the pattern lies below the dtc bench's delay at the same codes by amounts that differ from code to code, as the next table gives (ps, schematic).

| Corner | Codes of the pattern | In the loop less the dtc bench (ps) | Spread about the mean (ps) |
|---|---|---|---|
| tt | 331, 265, 199, 133, 66 | −3.3, −2.3, −1.0, −4.1, −1.8 | ±1.6 |
| ss | 180, 144, 108, 72, 36 | −12.4, −11.2, −8.6, −11.3, −8.4 | ±2.0 |

The divider's delay from `ckout` to `div` is the same in every phase within 0.1 ps. These runs had the DTC's 4-fin ramp reset, which left a residue on the ramp that grew with the code, and the dtc bench then read each code's first edge from a ramp at 0 V, which the loop never sees (`doc/fail-dtc-ramp-reset.md`). With the 24-fin reset every edge starts from a reset ramp, and the model's DTC is fitted to codes held as in the loop. This table was not remade with it.

The comparison costs 0.12 to 0.15 CPU minutes a record (four to six held runs and one loop run, with the Verilog-A compiled for each). The ring fit takes 19 to 22 ring points where it took 13; at tt they took 116 s against 84 s of run time, while the `dtc` and `bbpd` runs (83 s and 235 s) are unchanged. The results of section 5 were made before these changes.

## 8. Limits

The bench runs one cold start at each end of the range. The review's wider cases were not run with the model: cold starts with the target 0.9 of a band step above a band and the count phase swept (R3), bandwidth with K_DCO ±40 % and the ring noise doubled (R4), and 100 µs after lock at the noisiest corner for false loss of lock (R17).

The bandwidth figures are those of the linearised loop at the detector error that the model measured, with the loop's structure (two cycles of latency, the proportional and integral paths) taken from the logic. The noise transfer over the same window checks them only to a factor of 1.4, and the tone to about 2 dB. The `high` run is long enough for a calibration that settles by cycle 22,528. A later one leaves the bandwidth unmeasured, and so does a run in which every settled window holds a coarse step.

The worst mismatch seed is fitted from 13 codes as a change to the nominal bit weights, and codes that leave a bit nearly collinear with another let the fit move that bit's weight freely. At ff with the present DTC this raises the spur by about 12 dB over what the seed's table gives (section 5).

The divider's delay from the ring to `div` is a fixed 150 ps at every corner, so the model's phase at lock differs from the transistors' by the difference, which the loop takes up. A tie at the detector (both inputs low) decides low, which no bench has measured. Bands between the measured knots carry the bit-weight error of their neighbours, so the model's band search can settle one band from the transistor ring's choice.

The planted fault that drives the DTC's switches with the inverted code (`signoff/faults/dtc_inverted.patch`) gives a delay that falls by 0.472 ps a code at tt. The model bench run on a patched copy (`signoff sim signoff/fracpll.toml model --corner tt`) fitted that table, and the LMS ran `g` to its limit. It printed `spur_dbc` = −10.0 dBc, against −49.1 dBc without the fault in CI, and no lock or bandwidth figure, because the loop never met the lock condition. With the spur fit of section 4 the bench of commit 9d9f8b8 on a patched export (`signoff sim signoff/fracpll.toml model --corner tt`, two workers) read −16.4 and −15.8 dBc over the 34 patterns before both spur runs failed calibration, so `spur_dbc` = −15.8 dBc missed the −32 dBc row.
