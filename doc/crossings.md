# Corner crossings

## 1. Conditions

The three sign-off corners tie the process to one supply, one temperature and one passive spread. The specification's ranges also allow their crossings, so the shortest bench of each block was run once at four of them, outside CI. Every figure below comes from the schematic with junctions and wire loads (`cwire` = 0.15 fF), run with `signoff sim signoff/fracpll.toml BENCH --corner C --at ...` and `--out build/corners/RUN`. `--at` sets the temperature, the supply and the corner parameters `kres` and `kcap` directly, so the locked corners were not touched. The circuits under `spice/` did not change during these runs. The detector bench was that of commit a28202b and the divider bench that of commit 3522116, and the decks of each bench differ between runs only in their corner parameters. The receiver rows were run on commit 64a9651 and the DTC rows on commit 9d09dc9, both with the DTC's 24-fin ramp reset, and the DTC's 12 codes each held from the start and read at its second reference edge (`--out build/corners/X_refrx_held` and `X_dtc12`).

The crossings are given in the next table.

| Crossing | Transistors | vdd (V) | T (°C) | kres, kcap | signoff arguments |
|---|---|---|---|---|---|
| X1, slow and cold | ss | 0.665 | −40 | 1.2 | `--corner ss --at temp=-40` |
| X2, fast and hot at low supply | ff | 0.665 | 125 | 0.8 | `--corner ff --at temp=125 --at vdd=0.665` |
| X3, slow transistors, fast passives | ss | 0.665 | 125 | 0.8 | `--corner ss --at kres=0.8 --at kcap=0.8` |
| X4, fast transistors, slow passives | ff | 0.735 | −40 | 1.2 | `--corner ff --at kres=1.2 --at kcap=1.2` |

Only the DCO and the DTC hold resistors or capacitors scaled by `kres` and `kcap`. In the receiver, the detector and the divider the passive crossings move only the benches' 200 Ω sources and their small load capacitors.

## 2. Results

The next table gives each block's figures at each crossing against the specification's rows and the block's own budgets. The run folder is under `build/corners/`. INL here is the nominal figure of the `dtc` deck, held to the 1.5 ps of the `dtc_inl` row as a budget, because that row is judged on `dtc_mc`.

| Block | Crossing | Figures | Against | Result | Run |
|---|---|---|---|---|---|
| refrx | X1 | duty 50.10 %, delay 20.1 ps, `ckr` lag 13.2 ps, 0.00033 mW | duty 50 ± 3 %, ≤ 0.1 mW | met | `x1_refrx_held` |
| refrx | X2 | duty 50.09 %, delay 15.7 ps, `ckr` lag 8.1 ps, 0.00045 mW | duty 50 ± 3 %, ≤ 0.1 mW | met | `x2_refrx_held` |
| refrx | X3 | duty 50.06 %, delay 20.8 ps, `ckr` lag 12.3 ps, 0.00035 mW | duty 50 ± 3 %, ≤ 0.1 mW | met | `x3_refrx_held` |
| refrx | X4 | duty 50.13 %, delay 12.5 ps, `ckr` lag 7.8 ps, 0.00051 mW | duty 50 ± 3 %, ≤ 0.1 mW | met | `x4_refrx_held` |
| dtc | X1 | range 708.8 ps, INL 0.44 ps, LSB 0.696 ps, code 0 at 119.4 ps, 0.090 mW | `dtc_range` ≥ 230 ps, INL ≤ 1.5 ps, ≤ 0.2 mW | met | `x1_dtc12` |
| dtc | X2 | range 338.0 ps, INL 0.79 ps, LSB 0.331 ps, code 0 at 77.9 ps, 0.091 mW | `dtc_range` ≥ 230 ps, INL ≤ 1.5 ps, ≤ 0.2 mW | met | `x2_dtc12` |
| dtc | X3 | range 578.6 ps, INL 0.39 ps, LSB 0.569 ps, code 0 at 116.5 ps, 0.085 mW | `dtc_range` ≥ 230 ps, INL ≤ 1.5 ps, ≤ 0.2 mW | met | `x3_dtc12` |
| dtc | X4 | range 384.5 ps, INL 0.40 ps, LSB 0.376 ps, code 0 at 70.8 ps, 0.131 mW | `dtc_range` ≥ 230 ps, INL ≤ 1.5 ps, ≤ 0.2 mW | met | `x4_dtc12` |
| bbpd | X1 | zero skew 14.79 ps (10.95 ps with complementary drive), polarity 1, 1 mV decided in 79.5 ps, 0.00035 mW | polarity 1, 1 mV within 1.5 ns | met | `x1_bbpd` |
| bbpd | X2 | zero skew 13.46 ps (10.36 ps with complementary drive), polarity 1, 1 mV decided in 53.2 ps, 0.00051 mW | polarity 1, 1 mV within 1.5 ns | met | `x2_bbpd` |
| bbpd | X3 | zero skew 18.61 ps (13.59 ps with complementary drive), polarity 1, 1 mV decided in 76.6 ps, 0.00042 mW | polarity 1, 1 mV within 1.5 ns | met | `x3_bbpd` |
| bbpd | X4 | zero skew 9.18 ps (7.10 ps with complementary drive), polarity 1, 1 mV decided in 42.2 ps, 0.00048 mW | polarity 1, 1 mV within 1.5 ns | met | `x4_bbpd` |
| dco | X1 | fmin 1.621 GHz, fmax 8.829 GHz, overlap 34.8 %, K_DCO 0.271 MHz/LSB, 0.344 mW | `dco_fmin` ≤ 4.8, `dco_fmax` ≥ 6.4, `dco_overlap` ≥ 25, K_DCO 0.1 to 0.3, ≤ 1.5 mW | met | `dco` (ss, −40 °C) |
| dco | X2 | fmin 3.290 GHz, fmax 14.264 GHz, overlap 71.3 %, K_DCO 0.322 MHz/LSB, 0.480 mW | as above | rows met, K_DCO budget missed | `x2_dco` (125 °C) |
| dco | X3 | fmin 2.032 GHz, fmax 9.974 GHz, overlap 62.3 %, K_DCO 0.384 MHz/LSB, 0.298 mW | as above | rows met, K_DCO budget missed | `x3_dco` (125 °C) |
| dco | X4 | fmin 3.152 GHz, fmax 15.087 GHz, overlap 57.8 %, K_DCO 0.205 MHz/LSB, 0.796 mW | as above | met | `x4_dco` (−40 °C) |
| divider | X1 | moduli 16, 25, 26 and 31, fmax 17 GHz, 0 sequence errors in 8 cycles, word margin 1.71 ns, 0.011 mW | moduli 16 + p, no sequence error, fmax ≥ 1.15 × DCO top (10.15 GHz), ≤ 1 mW | met | `r15_div_ss` (ss, −40 °C) |
| divider | X2 | moduli 16, 25, 26 and 31, fmax 26 GHz, 0 sequence errors in 8 cycles, word margin 1.71 ns, 0.014 mW | as above, with the DCO top of X2 (16.40 GHz) | met | `x2_div` |
| divider | X3 | moduli 16, 25, 26 and 31, fmax 17 GHz, 0 sequence errors in 8 cycles, word margin 1.71 ns, 0.012 mW | as above, with the DCO top of X3 (11.47 GHz) | met | `x3_div` |
| divider | X4 | moduli 16, 25, 26 and 31, fmax ≥ 30 GHz (top of sweep), 0 sequence errors in 8 cycles, word margin 1.71 ns, 0.017 mW | as above, with the DCO top of X4 (17.35 GHz) | met | `x4_div` |

## 3. DCO at the corners

The band tables that the crossings and the divider speed check rest on come from `signoff sim signoff/fracpll.toml dco --corner tt,ss,ff -j 2 --out build/corners/dco`, which runs each corner at both ends of the temperature range (31 CPU minutes). Each run leaves `dco_table.csv` with the frequency of every band at fine codes 0 and 1023 in `build/corners/dco/spec/dco/CORNER_temp_T/`. The next table gives the figures from the schematic.

| Corner | T (°C) | fmin (GHz) | fmax (GHz) | Overlap (%) | Band at 6.4 GHz | Fine 0 to 1023 (GHz) | K_DCO (MHz/LSB) | DCO power (mW) | outbuf power (mW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | 2.693 | 13.179 | 61.7 | 87 | 6.247 to 6.516 | 0.264 | 0.528 | 0.130 |
| tt | 125 | 2.282 | 11.126 | 52.0 | 96 | 6.191 to 6.503 | 0.305 | 0.449 | 0.137 |
| ss | −40 | 1.621 | 8.829 | 34.8 | 113 | 6.249 to 6.526 | 0.271 | 0.344 | 0.132 |
| ss | 125 | 1.393 | 7.553 | 40.6 | 118 | 6.198 to 6.482 | 0.278 | 0.292 | 0.135 |
| ff | −40 | 4.557 | 19.204 | 76.5 | 43 | 6.255 to 6.518 | 0.257 | 0.797 | 0.129 |
| ff | 125 | 3.805 | 16.030 | 68.8 | 61 | 6.225 to 6.533 | 0.301 | 0.673 | 0.137 |

Every row holds. The highest fmin is 4.557 GHz (ff, −40 °C) against 4.8, the lowest fmax 7.553 GHz (ss, 125 °C) against 6.4, and the least overlap 34.8 % (ss, −40 °C) against 25. K_DCO at 6.4 GHz exceeds its 0.3 MHz/LSB budget at 125 °C, by 2 % at tt and 0.4 % at ff. The ss, −40 °C run is also crossing X1 of the DCO.

## 4. Divider speed in the band search

The band search is a 7-step binary search of the band code from band 64, with the fine code held at 512, followed by a compare of the two nearest bands. A band above the divider's top speed would read low and send the search the wrong way. The bands that the search can visit were found from the band tables of section 3. For every target from 4.8 to 6.4 GHz in 1 MHz steps the search was stepped through the table, most significant bit first, keeping a bit when its band reads at or below the target, and the band above the result was added for the nearest-band compare. The fine-512 frequency of a band is interpolated between its fine-0 and fine-1023 points, and the same bands at fine code 1023 give a bound that covers the bank's bow and the later band hops.

The divider's limit is `divider.fmax_ghz` from the `divider` deck, word 15 (every cell swallowing), swept at 6.4, 8, 10, 12, 14, 17, 20, 23, 26 and 30 GHz. The next table compares it with the highest band frequency the search can visit, and with the top of the DCO (band 127, fine 1023), whose 1.15 times is the divider's own budget.

| Corner | T (°C) | Divider limit (GHz) | Highest visited band, fine 512 (GHz) | Same bands at fine 1023 (GHz) | DCO top (GHz) | Run |
|---|---|---|---|---|---|---|
| ff | −40 | ≥ 30 (top of sweep) | 7.811 (band 64) | 7.974 | 19.204 | `r15_div_ff` |
| ff | 125 | 26 | 6.609 (band 64) | 6.769 | 16.030 | `r15_div_ff` |
| ss | −40 | 17 | 7.450 (band 120) | 7.604 | 8.829 | `r15_div_ss` |
| ss | 125 | 17 | 6.501 (band 120) | 6.648 | 7.553 | `r15_div_ss` |
| tt | −40 | 26 | 7.292 (band 96) | 7.447 | 13.179 | `tt_div_m40` |
| tt | 125 | 23 | 8.405 (band 112) | 8.600 | 11.126 | `tt_div_125` |
| X2 (ff, 0.665 V, kres and kcap 0.8) | 125 | 26 | 8.540 (band 96) | 8.758 | 14.264 | `x2_div`, `x2_dco` |
| X3 (ss, 0.665 V, kres and kcap 0.8) | 125 | 17 | 7.449 (band 112) | 7.672 | 9.974 | `x3_div`, `x3_dco` |
| X4 (ff, 0.735 V, kres and kcap 1.2) | −40 | ≥ 30 (top of sweep) | 8.563 (band 96) | 8.707 | 15.087 | `x4_div`, `x4_dco` |

At the ff corner the first band tried (band 64) is the highest that the search visits, because every later step moves down. At tt, ss and the crossings the highest is reached on the way up, near the target band. The crossing rows take their bands from the `dco_table.csv` of the crossing's own `dco` run, with the same method. At every corner and crossing in the table the divider's limit is at least twice the highest visited band and above 1.15 times the top of the DCO, so no band that the search visits reads low. The tt runs measure what was earlier only inferred from the ss limits, and their limits (26 and 23 GHz) lie between those of ss and ff at the same temperature.

## 5. Not run

Every run was made one at a time on one core of the shared machine. With the other cores busy, a `bbpd` run took 12 to 13 minutes, a `dco` run 7 to 8 minutes and a `divider` run with the sweep to 30 GHz 18 to 21 minutes at one temperature. Sections 2 and 4 hold every run that was planned for the four crossings. The following were not run:
- `dtc_mc` at any crossing;
- noise at any crossing;
- the doubled wire load.

Nothing that was run missed a row. The DCO fine gain misses its budget at X3 by 28 %, for the cause kept in `fail-corners-kdco-passives.md`, at X2 by 7 %, for the cause kept in `fail-corners-kdco-supply.md`, and at tt and ff at 125 °C by up to 2 %. A fine bank of slvt legs with series resistors brought K_DCO to 0.253 to 0.296 MHz/LSB at the six corners and X1 to X4, but it narrowed the fmax and fmin margins. With a lighter fixed load the margins came back at every corner, but X4 and the loop bench were not run, so neither circuit was kept (Attempts 1 and 2 in `fail-corners-kdco-supply.md`).
