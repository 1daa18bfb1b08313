# DTC noise at full code above its budget

## What was seen

The noise budget (`make budget`) put the DTC's rms time noise an edge at code 1023 at 1.46 ps at tt, 3.61 ps at ss and 0.66 ps at ff, against the DTC's budget of 0.3 ps. At ss it doubles σ_t at the detector (4.2 ps against about 2 ps from the ring alone), and the loop then needs α·K_DCO of 0.67 MHz per decision for an f_3dB of 4.5 MHz, twice the tt figure. These are estimates from `.noise` at frozen points with the kit's default noise model.

## Cause

Of the four stages on the DTC path, the first stage of the sharpening buffer (the 8-fin slvt inverter on `ramp`) gives 1.42 of the 1.46 ps at tt. At full code the ramp rises at 0.54 V/ns at its trip point. The inverter's output pole (g/C of 80 µS over 0.43 fF) is far faster than the ramp, so its output noise settles to W/(4gC), about 12 mV rms, and that is 0.8 mV at its input, or 1.4 ps on the ramp. The ramp node itself, with 554 fF, gives 0.21 ps.

## Analysis

With the stage's pole well ahead of the ramp, `mid` follows the ramp with the stage's gain A = gm/g, and W is close to 4kTγ·gm. The time noise is then

σ_t = √(W/(4gC)) / (A·s) = √(kTγ/(A·C)) / s,

where s is the ramp's slope and C the whole capacitance on `mid`. Width does not enter except through C, because gm, g and W all scale with it. The frozen points of the tt budget run gave the figures in the next table for the present stage.

| Quantity on `mid`, code 1023, tt | Value |
|---|---|
| g | 79.5 µS |
| C | 0.429 fF |
| W | 1.89e-23 A²/Hz |
| slope of `mid` (A·s) | 8.27 V/ns (A about 15) |
| time constant C/g | 5.4 ps |
| edge window (vdd/2)/slope | 42 ps |

The noise falls as 1/√C, so a factor of 2.8 needs about 8 times the capacitance on `mid`. A load capacitor alone would raise C/g to about 40 ps, close to the 42 ps window, and the stage would then lag more at full code than at code 0. That bends the code-to-delay curve in the same way as the weak first stage did (`doc/fail-dtc-buffer-slope.md`), where a time constant of about 28 ps gave a 7.5 ps bend. The 5.4 ps of the present stage gives an INL of at most 0.24 ps, so C/g is kept near that value and the capacitance is added partly as width. Width costs crowbar current, because both devices conduct while the slow ramp crosses the trip point.

The second stage is slew-limited on its detector load (its time constant is 2.5 times its 16 ps window), so its noise falls about as 1/√(drive). Doubling it was expected to take the 0.22 ps of `ckdtc` down by up to half, for 0.1 fF more on `mid`.

## Attempt 1

The first stage was made 64 fins on each side (8 times), and the second stage 2 fins on each side, with no other change. The figures are in the next table, from the schematic.

| Run | Corner | Result |
|---|---|---|
| `signoff sim signoff/fracpll.toml budget --corner tt -j 1 --out build/dtcnoise/budget_tt_1` | tt | DTC 0.734 ps (was 1.456), `mid` C 1.81 fF, g 640 µS |
| `signoff sim signoff/fracpll.toml budget --corner ss -j 1 --out build/dtcnoise/budget_ss_1` | ss | DTC 1.824 ps (was 3.612) |
| `signoff sim signoff/fracpll.toml dtc --corner tt,ss,ff -j 2 --out build/dtcnoise/dtc_1` | tt | power 0.158 mW, LSB 0.467 ps, INL 0.07 ps |
| same run | ss | power 0.159 mW, LSB 0.858 ps, INL 0.18 ps |

The capacitance on `mid` rose only 4.2 times, not 8, because about 0.25 fF of it is wire and second-stage gate. The DTC power rose from 0.065 to 0.158 mW at tt, which leaves little of the 0.2 mW. The ff corner of the `dtc` run was stopped once these figures were in, so that run has no ff result and no range row. This sizing was not kept.

## Attempt 2

The first stage was set to 48 fins on each side (6 times), and a capacitor `Cmid` of 2 fF × kcap was placed on `mid`, with the 2-fin second stage of attempt 1. The sizing from the figures of attempt 1 was C = 1.43 + 2 = 3.4 fF and g = 480 µS, so C/g is 7 ps, close to the 5.4 ps of the 8-fin stage, and √(3.4/0.43) = 2.8 less noise from `mid`. The crowbar from attempt 1 (1.7 µW a fin at tt) put the DTC at about 0.13 mW. The figures are in the next table, from the schematic, with the previous design's figures beside them.

| Figure | Run | tt | ss | ff |
|---|---|---|---|---|
| DTC noise at code 1023 (ps rms) | `budget`, `budget_<corner>_2` | 0.592 (1.456) | 1.360 (3.612) | 0.289 (0.659) |
| of which `mid` (ps rms) | same | 0.528 (1.42) | | |
| DTC noise at code 0 (ps rms) | same | 0.110 (0.234) | 0.219 (0.498) | 0.062 (0.123) |
| rj of the DTC in the loop (ps) | same | 0.159 (0.354) | 0.353 (0.871) | 0.078 (0.161) |
| rj total (ps) | same | 1.349 (1.408) | 1.859 (2.118) | 0.918 (0.936) |
| range (ps) | `dtc`, `dtc_2` | 478.32 (480.25) | 873.55 (877.55) | 254.46 (255.66) |
| LSB (ps) | same | 0.4696 (0.4714) | 0.8624 (0.8661) | 0.2491 (0.2503) |
| INL nominal (ps) | same | 0.19 (0.14) | 0.22 (0.19) | 0.24 (0.24) |
| power at code 1023 (mW) | same | 0.131 (0.065) | 0.130 (0.057) | 0.122 (0.068) |
| INL, worst of 20 seeds (ps) | `dtc_mc`, `dtc_mc_2` | | 0.34 (0.32) | |
| hold error (ps) | `loop`, `loop_tt` | 2.76 (3.49) | | |

The runs were `signoff sim signoff/fracpll.toml budget --corner C -j 1 --out build/dtcnoise/budget_C_2` for C of tt, ss and ff, `signoff sim signoff/fracpll.toml dtc --corner ff,ss,tt -j 2 --out build/dtcnoise/dtc_2`, `signoff sim signoff/fracpll.toml dtc_mc --corner ss -j 1 --out build/dtcnoise/dtc_mc_2` and `signoff sim signoff/fracpll.toml loop --corner tt -j 1 --out build/dtcnoise/loop_tt`. The previous noise figures are those of `make budget` above, the previous `dtc` figures come from `build/dtcnoise/dtc_0` (the same command on the previous circuit), and the previous mismatch INL and hold error are those of `doc/dtc.md` and `doc/loop.md`. Noise and rj are model estimates from simulated sensitivities and device noise.

The noise fell by a factor of 2.5 at tt, 2.7 at ss and 2.3 at ff, and ff now meets 0.3 ps. At tt and ss the DTC is still above its budget. The rest at tt is `mid` (0.53 ps), the ramp node (0.22 ps) and `ckdtc` (0.16 ps, from 0.22). The slope of `mid` fell from 8.27 to 7.88 V/ns, so the stage starts to lag the ramp at full code, and a larger `Cmid` would buy less than 1/√C.

The loop bench at tt passed its own checks, with a hold error of 2.76 ps, a mean error of −0.09 ps in the hold window, 68.8 % ones in `bb` and no sign errors. Every `dtc` and `dtc_mc` figure above holds, so this sizing was first taken into the design. The worst-seed INL was run at ss only, and the loop at tt only.

It was then taken out again after the whole sign-off run of `bash .ci/run` on commit 369d881. With this buffer the model bench at ff could not read its bandwidth and peaking: the gain calibration, trimming to the lower σ_t, moved α from 25/32 to 22/32 LSB at cycle 11,627, inside the 3,072-cycle window, so both rows had no figure. The ff spur at 1/64 also rose from −50.7 to −41.2 dBc (at 20 + 1/64), within its −32 dBc row and 1.2 dB inside the −40 dBc stretch row. The other model rows held (lock 11.3 to 15.7 µs, bandwidth 4.52 and 4.84 MHz at tt and ss, jitter 0.92 to 1.73 ps). The buffer was reverted to its earlier sizing, so the DTC's noise stays as in the table at the top of this note.

The budget retrims the loop gain to the lower σ_t (α·K_DCO of 242, 379 and 159 kHz per decision against 327, 670 and 186), so the model's check with the flicker ten times higher at the same gain reads higher (4.43, 3.14 and 5.88 ps against 2.84, 2.83 and 3.74), while its retrimmed figure is the same or lower (2.10, 2.52 and 1.59 ps against 2.13, 2.72 and 1.60).

## Attempt 2 taken back in

The two faults that had sent attempt 2 out lay in the calibration and in the model, not in the buffer. The gain calibration stepped a settled loop by 1/8 on a single noisy window, and it now takes such a step only on two long windows in a row outside 25 % on the same side. The model's bandwidth window now opens afresh after a coarse step (`doc/fail-logic-trim-settled-steps.md`). The ff spur came from the model's fit of the worst mismatch seed, which at ff puts 2.9 ps of INL on a seed whose own table lies within 0.17 ps of its line (`doc/fail-model-seed-fit-aliasing.md`). The buffer of attempt 2 was then put back unchanged. Its figures are given in the next table, from the schematic for the `dtc` and `dtc_mc` benches and from the model for the loop.

| Figure | Run | tt | ss | ff |
|---|---|---|---|---|
| DTC noise at code 1023 (ps rms, estimate) | `make budget` (`signoff sim signoff/fracpll.toml budget --corner tt,ss,ff -j 1 --out build/budget/run`) | 0.592 | 1.360 | 0.289 |
| rj at the design point (ps, estimate) | same | 1.349 | 1.859 | 0.918 |
| range (ps) | `signoff sim signoff/fracpll.toml dtc --corner tt,ss,ff -j 3 --out build/dtcq/dtc` | 478.32 | 873.55 | 254.46 |
| INL nominal (ps) | same | 0.19 | 0.22 | 0.24 |
| power at code 1023 (mW) | same | 0.131 | 0.130 | 0.122 |
| INL, worst of 20 seeds (ps) | `signoff sim signoff/fracpll.toml dtc_mc --corner tt,ss,ff -j 1 --out build/dtcq/dtc_mc` | 0.24 | 0.34 | 0.33 |
| lock at 6.4 and 4.8 GHz (µs) | `signoff sim signoff/fracpll.toml model --corner C --out build/dtcq/model_C` | 14.25, 14.76 | 14.76, 15.02 | 15.27, 14.40 |
| bandwidth (MHz), peaking (dB) | same | 4.94, 1.23 | 4.83, 1.27 | 4.95, 1.26 |
| spur at 1/64 (dBc) | same | −53.54 | −48.75 | −40.85 |
| rj with the model's gain (ps, estimate) | same | 1.22 | 1.73 | 0.83 |

Every row of the specification that these runs print holds. The ff spur meets the −40 dBc stretch row by 0.85 dB, and about 12 dB of it is the fit's.

With less detector-side noise `bb` is less random, and the lock detector's window sums grow. The logic bench's statistics mode (`logic_bench lockstats`, 2^20 cycles in track at N = 25.6, seed 20261, behavioural loop with the real logic) at the ff mix with its detector-side noise 6 dB down gave an rms window sum of 24.1 (19.5 at the ff mix), a Gaussian rate of 5·10^-6 an hour for a sum beyond `loss_sum` = 192, and no fall of the flag. With the ring noise 6 dB up as well the rms was 27.1 and the rate 5·10^-3 an hour, above the 10^-3 an hour at which the thresholds were set with the earlier mix (`doc/pll_ctrl.md`). The quieter DTC's own mix lies 4.8 dB below the ff mix (0.42 ps with the detector), between the two, and the thresholds were not changed here.

## What is left

At tt and ss the remaining noise follows the ramp's slope at full code, which the range sets, so a further fall needs a DTC whose buffer sees a fixed slope at every code, or a much larger crowbar budget.
