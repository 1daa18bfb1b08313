# DTC

## 1. Design

The DTC delays the reference edge by a code-controlled time. An inverter of 8 and 4 fins (`ckb`) turns the rising `ckref` edge into a falling gate edge for a 10-fin PMOS driver, which charges the ramp node. The ramp carries a fixed 40 fF and ten binary capacitors of 0.5 fF × 2^i, each switched at its bottom plate by an NMOS whose gate is the code bit, so a high bit adds load and delay. A 48-fin slvt inverter loaded by 2 fF on `mid` and a 2-fin inverter sharpen the ramp into `ckdtc`, which clocks the detector. Every capacitor is scaled by `kcap`, and each bit capacitor holds 0.15 fF over its binary weight to offset the wire load of its floating bottom plate. The cell has 18 transistors.

While `ckref` is low, `ckb` holds a 24-fin NMOS on, which resets the ramp. The DTC runs at the reference rate, so each edge starts from what the 2 ns low phase left on the ramp. The reset leaves at most about 0.2 mV at any code at ss, and at full code 0.2 mV at ss and 0.03 mV at ss and −40 °C, so the code-to-delay curve in the loop is that of a ramp starting from ground (`doc/fail-dtc-ramp-reset.md`). The rest at the low codes at 125 °C is leakage through the floating bottom plates. The 12 fins of the `ckb` inverter slow the receiver's `ckref` edge to 16.3 ps at tt.

At full code the ramp crosses the first stage's trip point slowly (0.54 V/ns at tt), and that stage's own output noise, read through the ramp's slope, sets the DTC's noise. With the stage's pole well ahead of the ramp, the time noise is √(kTγ/(A·C))/s for a stage gain A, a ramp slope s and a capacitance C on `mid`, so it falls as 1/√C. The width and `Cmid` together put about 3.4 fF on `mid` at a time constant near 7 ps, which keeps the stage's lag nearly the same at every code and the INL below 0.3 ps. Width alone would cost more crowbar current while the slow ramp crosses the trip point. The 2-fin second stage gives `ckdtc` a steeper edge at the detector for 0.1 fF more on `mid` (`doc/fail-budget-dtc-noise.md`).

The ports are listed in the next table.

| Port | Direction | Function |
|---|---|---|
| `ckref` | in | reference from the receiver |
| `d0` to `d9` | in | code, static between reference edges, `d9` the MSB |
| `ckdtc` | out | delayed reference, rising edge used |
| `vdd`, `vss` | supply | 0.7 V ± 5 % |

## 2. Benches

The `dtc` deck drives a 250 MHz square with 100 ps edges through 200 Ω × kres into the real receiver, holds the code lines through 200 Ω × kres, and loads `ckdtc` with the real detector. Each code is static from the start of its transient, and its delay is read at the second reference edge, from the vdd/2 crossing of `refin` to that of `ckdtc`. The ramp has then been charged and reset once with the code's own load, as before every edge in the loop. The deck runs 12 codes (0, both sides of the carries of bits 5 to 9, and 1023) and writes them to `dtc_table.csv`. Those codes crowd the low end, so the least-squares line of the nominal INL leans on them and the figure reads higher than over a dense sweep. The `dtc_inl` row is judged on `dtc_mc`.

Each transient stops once `ckdtc` has risen past 90 % of the supply after the second edge has begun, and is bounded at 6.1 ns, inside that edge's high phase. A code whose edge has not come by then fails its measure, which voids the run, and its row is left without a delay, which `dtc_measure.py` rejects. A table that lacks any of the bench's codes is rejected as well. The code-0 delay (`dmin_ps`) is read from the first run of the sweep, and the supply power at code 1023 over the second cycle.

Range is delay(1023) − delay(0), signed, so a delay that falls with code reads negative. `span_ps` is the largest distance of any delay from that of code 0. A table that spans less than 208 ps still gives its range and span, and the LSB and INL are left out with a note, so the range row judges it. INL is the largest deviation from a least-squares line over the codes from 0 to the first code 208 ps above code 0, and the LSB is that line's slope.

The `dtc_mc` command draws a 15 mV sigma `delvtrand` for every DTC transistor from seeds 1 to 20 and prints the worst INL. A nominal run at codes 0, 511 and 1023 sets the slope, and each seed then runs code 0, both sides of every carry at a power-of-two step and the last code needed for 1.2 times the 208 ps span, at most 12 codes. That is 10 codes to 542 at tt, 10 to 301 at ss and 8 to 1012 at ff. Each code is held and read at its second edge as in the `dtc` deck, and each seed's table is kept as `dtc_mc_seed<N>.csv`. The detector is replaced by its clock-pin gates (4-fin NMOS and 4-fin PMOS), which moved first-edge delays by at most 0.12 ps against the real detector at ff.

The second edge agrees with the third within 0.13 ps at ss and 0.001 ps at tt and ff, in scratch runs of three cycles with each code held. Three cycles at trap's 1 ps step would double the cost of every code, and ngspice lost codes to its time-step limit when the quiet parts of the cycle ran at 5 or 10 ps steps, so the benches keep 1 ps and two cycles (`doc/fail-dtc-ramp-reset.md`). A dense held sweep of the nominal DTC (every 8th, 4th and 16th code at tt, ss and ff, scratch runs) gave an INL of 0.18, 0.15 and 0.27 ps. Read at a seed's codes by interpolation in that sweep, the INL was 0.20, 0.11 and 0.37 ps.

## 3. Results

The next table gives the schematic figures from `signoff sim signoff/fracpll.toml dtc --corner tt,ss,ff -j 3 --out build/fix12/dtc` on commit 9d09dc9 and `signoff sim signoff/fracpll.toml dtc_mc --corner tt,ss,ff -j 3 --out build/fix/dtc_mc` on commit 64a9651, whose `dtc_mc` is the same.

| Corner | Range (ps) | LSB (ps) | INL nominal (ps) | INL, worst of 20 seeds (ps) | Code-0 delay (ps) | Power at code 1023 (mW) |
|---|---|---|---|---|---|---|
| ff | 254.49 | 0.2489 | 0.35 | 0.41, seed 10 | 59.6 | 0.088 |
| tt | 478.27 | 0.4694 | 0.19 | 0.26, seed 10 | 90.7 | 0.103 |
| ss | 873.15 | 0.8626 | 0.21 | 0.32, seed 4 | 141.9 | 0.115 |

The range keeps 24.5 ps (11 %) over the specification's 230 ps at ff, and the worst INL 1.09 ps under its 1.5 ps. Most of the power is the crowbar current of the first buffer stage while the slow ramp crosses its trip point.

The crossings of the specification's ranges were run once with the `dtc` deck on commit 9d09dc9 (`doc/crossings.md`), as given in the next table. The mismatch run was not repeated at the crossings.

| Condition | Range (ps) | INL nominal (ps) | Code-0 delay (ps) | Power (mW) |
|---|---|---|---|---|
| ss, −40 °C, 0.665 V | 708.8 | 0.44 | 119.4 | 0.090 |
| ff, 125 °C, 0.665 V | 338.0 | 0.79 | 77.9 | 0.091 |
| ss, kcap and kres 0.8 | 578.6 | 0.39 | 116.5 | 0.085 |
| ff, kcap and kres 1.2 | 384.5 | 0.40 | 70.8 | 0.131 |

With every wire load doubled to 0.3 fF the `dtc` deck reads a range of 477.9, 872.8 and 254.1 ps and a nominal INL of 0.64, 0.54 and 0.69 ps at tt, ss and ff (`signoff sim signoff/fracpll.toml dtc --corner tt,ss,ff --at cwire=0.3e-15`, commit 9d09dc9), and `dtc_mc` a worst INL of 0.56, 0.58 and 0.57 ps (seeds 10, 14 and 10, commit 64a9651). The range at ff moves by −0.35 ps and the INL margin by −0.17 ps (`doc/wireload.md`). The noise budget (`make budget`, `doc/budget.md`) estimates the DTC's time noise at code 1023 at 0.59, 1.36 and 0.29 ps rms at tt, ss and ff, and at code 0 at 0.11, 0.22 and 0.06 ps, from `.noise` at frozen points of the schematic with the kit's default noise model, on the DTC before its reset was widened. The block budget of 0.3 ps is met at ff only, and at tt most of what is left is the first stage on `mid` (0.53 ps) and the ramp node (0.22 ps).

## 4. Planted faults

Two slips of the DTC are kept as patches in `signoff/faults/`, each applied with `patch -p1` to a copy of the project. The next table gives the `dtc` deck's range with each patch, from `signoff sim signoff/fracpll.toml dtc --corner tt,ss,ff` in a copy of commit 64a9651 with the patch applied (schematic, each code held). The range reads from codes 0 and 1023 alone, so the deck's later cut to 12 codes leaves it as it is.

| Patch | Slip | Row | Range at tt (ps) | Range at ss (ps) | Range at ff (ps) |
|---|---|---|---|---|---|
| `dtc_msb.patch` | MSB capacitor sized as bit 8's | `dtc_range` | 356.85 | 652.35 | 189.49, missed |
| `dtc_inverted.patch` | switches driven by the inverted code | `dtc_range` | −480.45, missed | −873.09, missed | −256.41, missed |

With the MSB patch the tt and ss ranges stay above the 230 ps limit, so the `dtc_range` row is missed at ff alone. The `dtc_inl` row cannot catch this slip. At tt and ss the 208 ps span ends below code 512 (near codes 441 and 240), so the INL fit never reaches the MSB. At ff the faulty table spans only 189.5 ps, so `dtc_mc` cannot form the INL and stops with an error (read from `benches/dtc_mc.py`, not run with the patch).

With the inverted code the code-0 delay is 569.0 ps at tt and the INL over the span stays at 0.12 to 0.61 ps, so only the signed range and the loop see the slip. Sign-off plants this slip against the model's spur row alone (fault `dtc-inverted`), since `dtc-msb` already stands on the range row. Under it the loop-gain calibration fails and the spur reads far above its limit (section 3 of `doc/model.md` and the CI runs in `doc/ci_cost.md`).
