# Noise budget

## 1. Method

The budget estimates the random jitter of `ckout` at 6.4 GHz from 10 kHz to 100 MHz. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate from simulated sensitivities and device noise. The ASAP7 model cards carry no noise parameters, so the device noise is BSIM-CMG's default model (flicker NOIA 6.25e39, NOIB 3.125e24, NOIC 8.75e7, EF 1, charge-based thermal noise), and each corner is also given with the flicker ten times higher. All runs are schematic runs of the corner's header and cell netlist, through `signoff sim signoff/fracpll.toml budget`, and `make budget` runs the three corners and prints the table of section 3.

The ring is measured in three steps. A short search sets the band and fine code nearest 6.4 GHz (two bands at fine code 512, up to three secant steps, then fine codes 384 and 640), with the ring loaded by its output buffer, the 30 fF spine on `ckout` and the first divider cell's clock gates on `ckd` (1.5 fF, as in the DCO bench). One transient then kicks the three ring nodes with 48 triangular charges of 0.5 fC, 16 phases a node and five cycles apart, after 6 ns of settling at a 1 ps step. One least-squares fit of the whole edge record (period, a small quadratic drift and one step a kick) gives the edge shift per unit charge h(φ) of each node. The node voltages at 24 points of an undisturbed cycle are the bias points, and `.noise` with the three nodes held by DC sources at each point gives the current noise of every device into every node, fitted as W + F/f from 10 kHz to 1 GHz. Each device is one source that reaches the held nodes coherently, so the white-FM constant and the flicker coefficient are

    c = ½ · Σ_dev ⟨(Σ_node h·√W)²⟩        K = Σ_dev ⟨Σ_node h·√F⟩²

with the average over the cycle. The accumulated timing variance of the free ring is c·τ, L(f) = f₀²·(c/f² + K/(2f³)), and the 1/f³ corner is K/(2c).

The edge blocks come from one 7 ns transient of the whole core at static codes (the ring's codes, the DTC at code 1023 for the first reference edge and code 0 for the second, modulus 25). The path of each edge is read from it: receiver `mid` and `ckref`, DTC `ckb`, `ramp`, `mid` and `ckdtc`, and on the divider the buffer's `od1` and `ckd`, then every TSPC node of the four cells that switches on the way to the `divb` edge. Every node of the core is then held at its value at the instant one path node crosses vdd/2, and `.noise` gives the current noise W + F/f into that node, while a 1 GHz AC run gives its conductance g and capacitance C. Over the edge's window τ = (vdd/2)/slope the node's voltage noise is W/(4gC)·(1 − e^(−2gτ/C)), and the edge moves by that over the slope. Stages add in power. The flicker of a stage moves every edge of its block alike, so it enters the loop as 1/f time noise at the detector, added to the white floor. The detector's input-referred noise is read with its inputs balanced at vdd/2 halfway through the integration, averaged over at most 100 ps of integration, and divided by the sum of the `div` and `divb` slopes. The DTC LSB is the delay difference of codes 1023 and 0 over 1023, and its rounding adds LSB²/12 at the detector.

The loop is modelled in the phase domain at the reference rate. One decision moves the divider edge by s = α·K_DCO/(f_DCO·f_ref) through the proportional path, and the integral path adds β/α of that for every decision held. The loop's calibrated gain is given as α·K_DCO in Hz per decision, and the latency is two reference cycles. The detector is linearised as K_PD = √(2/π)/σ_t with an uncorrelated quantization of variance 1 − 2/π, and σ_t is solved so that σ_t² equals the variance of the detector error that its own K_PD gives (the largest such σ_t, with every pole of the linearised loop inside the unit circle). With P the divider-edge movement per decision and L = K_PD·P, the ring reaches the output through 1/(1 + L), the detector-side sources through L/(1 + L), and the quantization through P/(1 + L). f_c is the crossover of |L|, f_3dB and the peaking are those of L/(1 + L).

The design point of each corner is the α·K_DCO that puts f_3dB at 4.5 MHz with the integral zero at f_c/4 (β/α = 2π·f_c/(4·f_ref)). A seeded time-domain run of the loop (262,144 cycles after 16,384 of settling, true sign, the same latency and the same sources) checks the linear model at that point and gives the `bb` statistics that the logic uses. The white-FM constant read back from its injected ring drift is printed with it, so a scaling slip in the injection shows.

## 2. Loop design numbers

The next table gives the design point of every corner and its time-domain check. The figures come from `make budget` (`signoff sim signoff/fracpll.toml budget --corner tt,ss,ff -j 1 --out build/budget/run`) on commit a1b1b80, with the DTC buffer of 48 fins on its first stage, 2 fF on `mid` and a 2-fin second stage, model with the sources of section 3. The block sum is the mean square of Σ(2bb − 1) over 64-cycle blocks, the statistic of the logic's gain trim.

| Figure | tt | ss | ff |
|---|---|---|---|
| α·K_DCO (kHz per decision) | 242 | 379 | 159 |
| β/α | 0.0205 | 0.0205 | 0.0205 |
| f_c (MHz) | 3.27 | 3.27 | 3.27 |
| f_3dB (MHz) | 4.51 | 4.51 | 4.51 |
| peaking (dB) | 1.40 | 1.40 | 1.40 |
| σ_t, linear model (ps) | 1.53 | 2.40 | 1.00 |
| σ_t, time domain (ps) | 1.61 | 2.43 | 1.09 |
| jitter, 10 kHz to 100 MHz (ps rms) | 1.35 | 1.86 | 0.92 |
| lag-1 autocorrelation of `bb` | 0.50 | 0.37 | 0.55 |
| rms of Σ(2bb − 1) over 1,024 cycles | 33.5 | 25.4 | 39.2 |
| largest \|Σ(2bb − 1)\| over 1,024 cycles, 256 windows | 124 | 98 | 138 |
| mean square of Σ(2bb − 1) over 64 cycles | 472 | 329 | 555 |

With K_DCO of 0.274, 0.265 and 0.250 MHz/LSB at tt, ss and ff (from the budget's ring search), α is 0.88, 1.43 and 0.63 LSB. The spread comes from σ_t, in which the DTC at ss is still the largest detector-side term, and not from K_DCO. With the earlier buffer (8-fin first stage) α·K_DCO was 327, 670 and 186 kHz and σ_t 2.07, 4.24 and 1.18 ps.

The block sum at 4.5 MHz is not one number over the corners. A trim that holds it at 416 would set α·K_DCO near 0.32 MHz at ss, where f_3dB is about 2.2 MHz with 2.5 dB of peaking (a sweep of α with `budget.simulate` at ss, on the sources of the earlier buffer, 65,536 cycles and seed 1, gave 389 at 2.32 MHz and 216 at 3.17 MHz), because the detector-side noise makes `bb` more random at the same bandwidth. The lag-1 autocorrelation moves the same way (0.37 to 0.55). With the quieter DTC `bb` is less random at every corner, and the largest window sum over 1,024 cycles is 138 at ff in 256 windows, against 116 with the earlier buffer. The lock detector judges its own statistics from the logic bench (`doc/pll_ctrl.md`), whose loop reads lower sums than this model.

## 3. Sources and jitter by corner

The next table gives the sources and the jitter at the design point. All are estimates from simulated sensitivities and device noise with the kit's default noise model, from the schematic.

| Source | tt | ss | ff |
|---|---|---|---|
| ring band, fine code | 93, 522 | 119, 155 | 43, 496 |
| f_DCO (GHz) | 6.401 | 6.387 | 6.401 |
| ring L(1 MHz) (dBc/Hz) | −85.1 | −82.9 | −88.1 |
| ring c (as) | 50.1 | 98.5 | 21.6 |
| ring 1/f³ corner (kHz) | 495 | 272 | 761 |
| DTC at code 1023 (ps rms an edge) | 0.59 | 1.36 | 0.29 |
| DTC at code 0, not in the total (ps rms an edge) | 0.11 | 0.22 | 0.06 |
| receiver (ps rms an edge) | 0.21 | 0.30 | 0.16 |
| divider and its buffer (ps rms an edge) | 0.30 | 0.52 | 0.19 |
| detector (ps rms an edge) | 0.006 | 0.04 | 0.012 |
| DTC LSB (ps) | 0.479 | 0.893 | 0.250 |
| jitter from the DCO (ps) | 1.31 | 1.77 | 0.89 |
| BB quantization and limit cycle (ps) | 0.28 | 0.43 | 0.18 |
| DTC (ps) | 0.16 | 0.35 | 0.08 |
| receiver, divider and detector (ps) | 0.09 | 0.14 | 0.06 |
| DTC quantization (ps) | 0.03 | 0.06 | 0.02 |
| total (ps rms) | 1.35 | 1.86 | 0.92 |
| flicker × 10, same α·K_DCO (ps) | 4.43 | 3.14 | 5.88 |
| flicker × 10, gain trimmed to 4.5 MHz (ps) | 2.10 | 2.52 | 1.59 |

The worst corner is ss, at 1.86 ps against the specification's 5 ps and the 3.5 ps stretch row (2.12 ps with the earlier buffer). With the flicker ten times higher and the gain trimmed back to 4.5 MHz, ss gives 2.52 ps. At the same gain as nominal, flicker ten times higher pulls f_3dB at ff down to 1.17 MHz with 4.5 dB of peaking and the jitter up to 5.88 ps, above the specification's 5 ps, so the trim must act on the measured `bb` statistics and not on a fixed gain. The quieter DTC lowers the nominal gain, which makes this fixed-gain case worse than with the earlier buffer (3.74 ps at ff), while the trimmed figure is the same or lower at every corner.

The DTC exceeds its block budget of 0.3 ps at full code at tt and ss, and meets it at ff. Most of it is the first stage of its sharpening buffer, which meets the slow full-code ramp (0.54 V/ns at tt), so its own output noise, read through the ramp's slope, becomes time noise. The 48-fin stage with 2 fF on `mid` cut this from 1.42 to 0.53 ps at tt, and the ramp node (0.22 ps) and `ckdtc` (0.16 ps) give the rest (`doc/fail-budget-dtc-noise.md`). At the codes that the loop uses (one DCO period, about a third of full code at tt and a sixth at ss) the ramp is faster and the figure lower, between the code-0 and full-code rows, so full code is the pessimistic end.

The phase noise by source of the worst corner is plotted in `doc/plots/phase_noise_worst.png`, made by `model/budget_plot.py` from the corners' `budget.json` records.

## 4. Ring against the stretch row

The ring as drawn meets the stretch row of 3.5 ps at every corner with f_3dB of 4.5 MHz and 1.4 dB of peaking, and it still does with the flicker ten times higher once the gain is trimmed (2.52 ps at ss). No change of ring power or sizing is needed for the stretch row on these estimates, and the margin at ss is 1.6 ps. For scale, on the sources of the earlier buffer at ss with the gain trimmed to 4.5 MHz, the DTC at its code-0 figure gives 1.82 ps (σ_t 2.0 ps), and a ring with half the noise power, that is twice its power at the same figure of merit, gives 1.69 ps. The bench prints the factor by which the ring's noise power must fall for 3.5 ps with the flicker ten times higher (`ring_noise_factor_stretch`, from `budget.ring_scale_for`), and it is 1 at every corner.

## 5. Bench figures

The `budget` bench prints one line `name = number` for each figure in the next table, and writes every source, the design point and its check to `budget.json` in its run folder. `make budget` prints the three corners side by side from those records and draws the plot.

| Figure | Unit | Meaning |
|---|---|---|
| `f_dco_ghz` | GHz | ring frequency at the searched codes |
| `ring_l1m_dbc`, `ring_c_as`, `ring_flicker_khz` | dBc/Hz, as, kHz | free ring at 1 MHz, white-FM constant, 1/f³ corner |
| `dtc_sigma_fs`, `dtc_code0_sigma_fs`, `refrx_sigma_fs`, `div_sigma_fs`, `det_sigma_fs` | fs | rms time noise an edge |
| `dtc_lsb_fs` | fs | DTC step |
| `alpha_kdco_khz`, `beta_ratio` | kHz per decision, 1 | design point |
| `fc_mhz`, `f3db_mhz`, `peaking_db`, `sigma_t_ps` | | loop at the design point |
| `rj_ps`, `rj_dco_ps`, `rj_bb_ps`, `rj_dtc_ps`, `rj_edges_ps`, `rj_dtc_quant_ps` | ps | jitter, 10 kHz to 100 MHz, total and by source |
| `td_sigma_t_ps`, `td_rj_sampled_ps`, `model_rj_sampled_ps` | ps | time-domain check against the linear model |
| `bb_lag1`, `bb_sum1024_rms`, `bb_sum64_ms` | 1 | `bb` statistics of the time-domain run |
| `rj_flicker10_ps`, `peaking_flicker10_db`, `f3db_flicker10_mhz` | ps, dB, MHz | flicker × 10 at the nominal gain |
| `rj_flicker10_retrimmed_ps`, `alpha_kdco_flicker10_khz` | ps, kHz | flicker × 10 with the gain set for 4.5 MHz |
| `ring_noise_factor_stretch` | 1 | factor by which the ring's noise power must fall for 3.5 ps with flicker × 10 (1 when met) |
| `cpu_minutes` | min | the corner's CPU time, 3.3 to 4.2 minutes in the run of section 2 |

The model bench calls `measure_sources(run)` and `jitter(sources, alpha_kdco_hz, beta_ratio, f_dco_hz)` from `model/budget.py`. `jitter` needs the keys `ring_c_s`, `ring_flicker_hz`, `ring_l1m_dbc`, `dtc_sigma_s`, `refrx_sigma_s`, `div_sigma_s`, `det_sigma_s`, `dtc_lsb_s` and `f_dco_hz`, each a finite number, and takes the edge blocks' flicker from the optional `NAME_flicker_s2` keys.

## 6. Caveats

- The device noise is the kit's default BSIM-CMG model. Flicker in silicon may lie well above it, which the rows with flicker ten times higher cover.
- The kit's thermal noise is charge-based with no excess factor, so the white-FM figures are probably optimistic. The ring's power was not measured in these runs.
- The ring's noise runs hold only its three nodes. The band plates and the starving footer are solved at DC, and the footer's noise is counted as reaching the three nodes coherently, with one sign at each.
- The impulse sensitivity is sampled at 16 phases a node and interpolated linearly to the 24 bias points. A kick shifts the edges by up to 0.62 ps, and the fit leaves a residual of 1 fs rms (4 fs at most) at tt.
- The edge windows τ = (vdd/2)/slope treat every stage as a node charged from a rail. The receiver's source resistor and the reference itself are not counted.
- The DTC is taken at full code and the divider on one `divb` edge at modulus 25. The detector's window is capped at 100 ps, because the transient's detector inputs are not balanced at the sampling instant. Its term is two orders below the others.
- The quantization of the bang-bang detector is taken as white. The time-domain check, which has the true sign, agrees with the linear model within 2 % on σ_t at tt and ss and 3 % at ff, and within 5 % on the sampled jitter.
- The output jitter uses the continuous spectrum of the free ring through the sampled loop's transfer. The sampled spectrum, which the time-domain run is compared with, gives figures within 1 % of it.
