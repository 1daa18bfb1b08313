# DTC

## 1. Design

The DTC delays the reference edge by a code-controlled time. An inverter (`ckb`) turns the rising `ckref` edge into a falling gate edge for a 10-fin PMOS driver, which charges the ramp node. The ramp carries a fixed 40 fF and ten binary capacitors of 0.5 fF × 2^i, each switched at its bottom plate by an NMOS whose gate is the code bit, so a high bit adds load and delay. A 48-fin slvt inverter loaded by 2 fF on `mid` and a 2-fin inverter sharpen the ramp into `ckdtc`, which clocks the detector. Every capacitor is scaled by `kcap`, and each bit capacitor holds 0.15 fF over its binary weight to offset the wire load of its floating bottom plate. The cell has 18 transistors.

At full code the ramp crosses the first stage's trip point slowly (0.54 V/ns at tt), and that stage's own output noise, read through the ramp's slope, sets the DTC's noise. With the stage's pole well ahead of the ramp, the time noise is √(kTγ/(A·C))/s for a stage gain A, a ramp slope s and a capacitance C on `mid`, so it falls as 1/√C. The width and `Cmid` together put about 3.4 fF on `mid` at a time constant near 7 ps, which keeps the stage's lag nearly the same at every code and the INL below 0.3 ps. Width alone would cost more crowbar current while the slow ramp crosses the trip point. The 2-fin second stage gives `ckdtc` a steeper edge at the detector for 0.1 fF more on `mid` (`doc/fail-budget-dtc-noise.md`).

The ports are listed in the next table.

| Port | Direction | Function |
|---|---|---|
| `ckref` | in | reference from the receiver |
| `d0` to `d9` | in | code, static between reference edges, `d9` the MSB |
| `ckdtc` | out | delayed reference, rising edge used |
| `vdd`, `vss` | supply | 0.7 V ± 5 % |

## 2. Benches

The `dtc` deck drives a 250 MHz square with 100 ps edges through 200 Ω × kres into the real receiver, holds the code lines through 200 Ω × kres, and loads `ckdtc` with the real detector. Delay is taken from the vdd/2 crossing of `refin` to that of `ckdtc`. It runs 76 codes (0 to 8, the carries of bits 3 and 4 below code 32, then both ends of every 32-code block, which holds every carry of bits 3 to 9) and writes them to `dtc_table.csv`. A run of all 1024 codes with the detector load took 13 minutes at ff.

Each code's transient stops once `ckdtc` has risen past 90 % of the supply, so the stop follows that code's own delay whatever the shape of the curve. The transient is bounded at 2 ns, inside the reference's high phase. A code whose edge has not come by then fails its measure, which voids the run, and its row is left without a delay, which `dtc_measure.py` rejects. A table that lacks any of the bench's codes is rejected as well. The code-0 delay (`dmin_ps`) is read from the first run of the sweep. The model's short DTC run stops its codes the same way.

Range is delay(1023) − delay(0), signed, so a delay that falls with code reads negative. `span_ps` is the largest distance of any delay from that of code 0. A table that spans less than 208 ps still gives its range and span, and the LSB and INL are left out with a note, so the range row judges it. INL is the largest deviation from a least-squares line over the codes from 0 to the first code 208 ps above code 0, and the LSB is that line's slope.

The `dtc_mc` command draws a 15 mV sigma `delvtrand` for every DTC transistor from seeds 1 to 20, runs each seed over both ends of every carry up to 1.2 times the codes needed for 208 ps, and prints the worst INL. Each seed's table is kept as `dtc_mc_seed<N>.csv`. Each code's run stops at its own output edge, as in the `dtc` bench. The earlier rule, with two long runs at the end codes and a stop 80 ps after the straight line between them, gave the same worst INL at every corner (0.1882, 0.3154 and 0.3039 ps at tt, ss and ff, seeds 19, 14 and 19, schematic, `signoff sim signoff/fracpll.toml dtc_mc --corner tt,ss,ff -j 3 --out build/dtcmc_stop` against the CI run on commit bb0f701). The runs took 31.9 CPU minutes for the three corners while other runs shared the machine. To keep a corner under 15 minutes the detector is replaced there by its clock-pin gates (4-fin NMOS and 4-fin PMOS), which moved delays by at most 0.12 ps against the real detector at ff.

The stop was checked against the earlier rule, which ended each code's run 60 ps after a straight line between the delays of codes 0 and 1023. Both rules were run on the schematic with `signoff sim signoff/fracpll.toml dtc --corner tt,ss,ff -j 2` (the earlier rule's folder moved to `build/stop/dtc-before`, the present one in `build/stop/dtc`). All 262 delays of every corner, and so every printed figure, came out the same to the table's last digit (the bench then ran 262 codes). The next table gives each corner's ngspice CPU time, read from the process every 0.5 s while other runs shared the machine.

| Corner | CPU time, straight-line stop (s) | CPU time, stop at the edge (s) |
|---|---|---|
| tt | 345.8 | 283.5 |
| ss | 432.4 | 357.5 |
| ff | 313.2 | 228.8 |

The sweep was then cut from 262 codes (both ends of every 8-code block) to the 76 above, because no row reads the nominal INL and the bench runs nine times in CI (three corners, and two planted faults at each). The next table compares the two sweeps, both on the schematic (`build/stop/dtc` and `signoff sim signoff/fracpll.toml dtc --corner tt,ss,ff -j 3 --out build/dtc76`). The range, `dmin_ps` and power are the same to the last digit. The INL moves because the best-fit line is drawn through fewer codes. The 76-code run took about 3.5 minutes of wall time for the three corners side by side.

| Corner | INL, 262 codes (ps) | INL, 76 codes (ps) | LSB, 262 codes (ps) | LSB, 76 codes (ps) |
|---|---|---|---|---|
| tt | 0.1396 | 0.1302 | 0.47139 | 0.47145 |
| ss | 0.1852 | 0.1792 | 0.86609 | 0.86611 |
| ff | 0.2439 | 0.2650 | 0.25032 | 0.25043 |

The earlier rule fails on a curve that steps back (review finding R28). With `dtc_msb.patch` the codes just below 512 lie more than 60 ps above that line at tt and ss (code 511 at 324.99 ps against a line at 263.3 ps at tt), so their edges come after the stop and the run is voided. The earlier rule was not rerun with the patch. With each run stopped at its own edge, both planted faults of section 4 print their range at every corner. The next table gives the schematic figures of `signoff sim signoff/fracpll.toml dtc --corner tt,ss,ff -j 2` in a copy of the project with each patch applied (`build/stop/dtc-msb` and `build/stop/dtc-inverted` in that copy).

| Patch | Range at tt (ps) | Range at ss (ps) | Range at ff (ps) |
|---|---|---|---|
| `dtc_msb.patch` | 358.30 | 655.46 | 190.36, missed |
| `dtc_inverted.patch` | −482.56, missed | −877.60, missed | −257.69, missed |

With the MSB patch the tt and ss ranges stay above the 230 ps limit, so the `dtc_range` row is missed at ff alone. A copy of the bench bounded at 300 ps in place of 2 ns was run at tt to check the failure of a late edge. Every code with no edge by then failed its measure, `signoff sim` gave the corner no value, and `dtc_measure.py` rejected the table.

## 3. Results

The next table gives the schematic figures from `signoff sim signoff/fracpll.toml dtc --corner tt,ss,ff -j 3 --out build/dtcq/dtc` and `signoff sim signoff/fracpll.toml dtc_mc --corner tt,ss,ff -j 1 --out build/dtcq/dtc_mc`, with the present buffer. The figures of the earlier buffer (8-fin first stage, no `Cmid`, 1-fin second stage) from the CI runs of the `dtc` and `dtc_mc` benches are given in brackets.

| Corner | Range (ps) | LSB (ps) | INL nominal (ps) | INL, worst of 20 seeds (ps) | Code-0 delay (ps) | Power at code 1023 (mW) |
|---|---|---|---|---|---|---|
| ff | 254.46 (255.7) | 0.2491 (0.250) | 0.24 (0.24) | 0.33, seed 13 (0.30) | 56.6 (54.7) | 0.122 (0.068) |
| tt | 478.32 (480.2) | 0.4696 (0.471) | 0.19 (0.14) | 0.24, seed 5 (0.19) | 87.1 (84.4) | 0.131 (0.065) |
| ss | 873.55 (877.5) | 0.8624 (0.866) | 0.22 (0.19) | 0.34, seed 19 (0.32) | 137.3 (133.5) | 0.130 (0.057) |

The range keeps 24.5 ps (11 %) over the specification's 230 ps at ff, and the worst INL 1.16 ps under its 1.5 ps. The wider buffer doubles the DTC's power, because both devices of the first stage conduct while the slow ramp crosses its trip point.

The crossings of the specification's ranges were run once with the `dtc` deck on the earlier buffer, as given in the next table. They were not rerun with the present buffer.

| Condition | Range (ps) | INL nominal (ps) | Code-0 delay (ps) | Power (mW) |
|---|---|---|---|---|
| ss, −40 °C, 0.665 V | 709.6 | 0.17 | 111.5 | 0.051 |
| ff, 125 °C, 0.665 V | 340.3 | 0.43 | 72.1 | 0.059 |

The mismatch run was not repeated at the crossings. The doubled wire load was not run with the present buffer (`wireload-dtc` in `signoff/pending`). The noise budget (`make budget`, `doc/budget.md`) estimates the DTC's time noise at code 1023 at 0.59, 1.36 and 0.29 ps rms at tt, ss and ff (1.46, 3.61 and 0.66 ps with the earlier buffer), and at code 0 at 0.11, 0.22 and 0.06 ps, from `.noise` at frozen points of the schematic with the kit's default noise model. The block budget of 0.3 ps is met at ff only, and at tt most of what is left is the first stage on `mid` (0.53 ps) and the ramp node (0.22 ps).

## 4. Planted faults

Two slips of the DTC are kept as patches in `signoff/faults/`, each applied with `patch -p1` to a copy of the project. The next table gives the `dtc` deck's range at ff with each patch, from `signoff sim signoff/fracpll.toml dtc --corner ff` in that copy, and without it, both on the earlier buffer. The patches still apply to the present buffer (`git apply --check`), and were not rerun with it.

| Patch | Slip | Row | Range with the patch (ps) | Range without (ps) |
|---|---|---|---|---|
| `dtc_msb.patch` | MSB capacitor sized as bit 8's | `dtc_range` | 190.36, missed | 255.66, met |
| `dtc_inverted.patch` | switches driven by the inverted code | `dtc_range` | −257.69, missed | 255.66, met |

With the MSB patch the delay steps back from 182.7 ps at code 511 to 117.5 ps at code 512. The `dtc_inl` row cannot catch this slip. At tt and ss the 208 ps span ends below code 512 (near codes 441 and 240), so the INL fit never reaches the MSB. At ff the faulty table spans only 190.4 ps, so `dtc_mc` cannot form the INL and stops with an error (read from `benches/dtc_mc.py`, not run with the patch). The range row also costs about 3 minutes a corner, against up to 15 for `dtc_mc`.

With the inverted code the code-0 delay is 310.3 ps and the INL over the span stays at 0.48 ps, so only the signed range and the loop see the slip. Sign-off plants this slip against the model's spur row alone (fault `dtc-inverted`), since `dtc-msb` already stands on the range row. Under it the loop-gain calibration fails and the spur reads far above its limit (section 3 of `doc/model.md` and the CI runs in `doc/ci_cost.md`).
