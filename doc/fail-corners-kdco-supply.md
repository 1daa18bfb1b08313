# DCO fine gain at low supply on fast transistors

## What was seen

At the crossing of ff transistors with the low supply (0.665 V, 125 °C, kres = kcap = 0.8) the `dco` bench gave a fine gain of 0.322 MHz/LSB at 6.4 GHz (`kdco_mhz`, run `signoff sim signoff/fracpll.toml dco --corner ff --at temp=125 --at vdd=0.665`, folder `build/corners/x2_dco`). The budget is 0.1 to 0.3 MHz/LSB, so it is missed by 7 %. The rows of the DCO hold there (fmin 3.29 GHz, fmax 14.26 GHz, overlap 71.3 %).

## Cause

The only difference from the ff corner at 125 °C is the supply, since both runs have kres = kcap = 0.8. The next table compares the two runs from the schematic, in the band that holds 6.4 GHz.

| Run | vdd (V) | Band at 6.4 GHz | Fine 0 to 1023 (GHz) | Fine span (%) | Ring current, fine 0 to 1023 (mA) | K_DCO (MHz/LSB) |
|---|---|---|---|---|---|---|
| ff, 125 °C (`build/corners/dco`) | 0.735 | 61 | 6.225 to 6.533 | 4.95 | 0.874 to 0.945 | 0.301 |
| X2 (`build/corners/x2_dco`) | 0.665 | 74 | 6.217 to 6.546 | 5.30 | 0.690 to 0.746 | 0.322 |

The fine legs are fixed resistors, and they raise the ring current by the same 8.1 % over the fine range at both supplies. At 0.665 V the weaker ring reaches 6.4 GHz in a band 13 codes higher, with less capacitance, and on 21 % less current, and the same share of current moves the frequency by a larger share. The run did not probe the footer node `vs`, so the split between the ring's smaller overdrive and its lighter band load was not measured. The fine gain already rises with temperature at every corner (section 3 of `crossings.md`), and the low supply adds to it.

## Fix

None is kept in the circuit (see Attempt 1 below). As for the passive crossing in `fail-corners-kdco-passives.md`, the rows do not depend on the fine gain, and the calibration sets the loop gain from the monitor's measured K_DCO. The four crossings put that gain between 0.205 MHz/LSB (X4) and 0.384 MHz/LSB (X3) at 6.4 GHz, and that span, not the corners' own, is the one the calibration must cover.

## Attempt 1

### Change

Each fine leg became a resistor in series with nmos_slvt fins at l = 80n, the fins being the leg's own switch. The ring, the footer and the band bank were not changed, so every frequency at fine code 0 stayed as before. The legs are given in the next table.

| Bit | Series resistor | Fins |
|---|---|---|
| 0 | 56 kOhm · kres | 16 single fins in series |
| 1 | 28 kOhm · kres | 8 single fins in series |
| 2 | 14 kOhm · kres | 4 single fins in series |
| 3 | 7 kOhm · kres | 2 single fins in series |
| 4 to 9 | 3.5 kOhm · kres, halved for each bit | 1, 2, 4, 8, 16 and 32 fins in parallel |

Every node inside a stack carried its own `cwire`.

### Analysis

With resistor legs the fine share of the ring current is the legs' conductance against the footer's. The legs follow `kres` and the footer follows the transistors, so the share is highest with a weak footer and low resistors (X3) and lowest with a strong footer and high resistors (X4). The old figures give K_DCO close to kres^−0.8 at one transistor corner (0.278 to 0.384 MHz/LSB from kres = 1.2 to 0.8 at ss, 125 °C).

The overlap row sets a floor on the fine range. In the old tables the least overlap at ss, at both temperatures, lies between bands 111 and 112, where the band step is 0.652 (−40 °C) and 0.594 (125 °C) of the fine range. An overlap of at least 34.8 % therefore needs a fine span in band 111 of at least 4.52 % at ss, −40 °C (it was 4.52 %) and 4.70 % at ss, 125 °C (it was 5.16 %). X3 differs from ss, 125 °C only in its passives, so K_DCO at X3 may be at most 0.300 / 4.70 = 0.064 MHz/LSB per percent of that span. The old legs gave 0.074.

The bank was sized with short runs of the `dco` deck at the bands that the old runs chose for 6.4 GHz and at band 111 (`build/kdco/fast`, a design aid that prints no sign-off figure). On the old circuit it gave 0.322 and 0.384 MHz/LSB at X2 and X3, the figures of the sign-off runs. The next table gives the candidates, all with binary weights and K_DCO in MHz/LSB.

| Legs | X2 | X3 | X4 | ss, 125 °C | Span in band 111 at ss, −40 / 125 °C (%) |
|---|---|---|---|---|---|
| resistors (the old bank) | 0.322 | 0.384 | 0.205 | 0.278 | 4.52 / 5.16 |
| nmos_lvt stacks at l = 40n, no resistor | 0.263 | 0.247 | 0.287 | 0.228 | 4.53 / 4.27 |
| nmos_slvt stacks at l = 40n, no resistor | 0.281 | 0.268 | 0.300 | 0.248 | 4.88 / 4.63 |
| nmos_lvt at l = 40n with half the leg in the resistor | 0.287 | 0.299 | 0.231 | 0.247 | 4.43 / 4.62 |
| nmos_slvt at l = 80n with a quarter of the leg in the resistor | 0.293 | 0.291 | 0.277 | 0.254 | 4.90 / 4.74 |

Legs of the footer's own device make the share almost independent of `kres`, but the fins then carry the whole process and temperature spread of the ring's drive. X4 rises to 0.287 while the span at ss, 125 °C falls below the overlap floor. A series resistor limits a leg where its fins are strongest (ff, −40 °C), and low-Vt fins keep their drive at ss and 0.665 V. A quarter of the leg in the resistor balances X4 against X3, so the last row was run.

### Runs and figures

The runs were `signoff sim signoff/fracpll.toml dco --corner ff --at temp=125 --at vdd=0.665 -j 1 --out build/kdco/x2_1`, the X3 and X4 runs with the arguments of `crossings.md` and `--out build/kdco/x3_1` and `build/kdco/x4_1`, and `signoff sim signoff/fracpll.toml dco --corner tt,ss,ff -j 3 --out build/kdco/dco_1`, which also holds X1. Every figure comes from the schematic. The next table compares them with the old runs of `crossings.md`.

| Corner | fmin (GHz) | fmax (GHz) | Overlap (%) | Band at 6.4 GHz | K_DCO before (MHz/LSB) | K_DCO after (MHz/LSB) | DCO power (mW) |
|---|---|---|---|---|---|---|---|
| tt, −40 °C | 2.694 | 13.226 | 65.4 | 87 | 0.264 | 0.293 | 0.531 |
| tt, 125 °C | 2.282 | 11.100 | 49.0 | 97 | 0.305 | 0.291 | 0.447 |
| ss, −40 °C (X1) | 1.621 | 8.855 | 39.8 | 113 | 0.271 | 0.294 | 0.345 |
| ss, 125 °C | 1.392 | 7.528 | 35.3 | 119 | 0.278 | 0.253 | 0.290 |
| ff, −40 °C | 4.558 | 19.264 | 78.6 | 43 | 0.257 | 0.283 | 0.801 |
| ff, 125 °C | 3.804 | 15.988 | 66.5 | 62 | 0.301 | 0.284 | 0.670 |
| X2 | 3.289 | 14.210 | 68.5 | 74 | 0.322 | 0.293 | 0.478 |
| X3 | 2.032 | 9.858 | 50.2 | 104 | 0.384 | 0.296 | 0.293 |
| X4 | 3.153 | 15.209 | 68.8 | 76 | 0.205 | 0.277 | 0.804 |

K_DCO lay between 0.253 and 0.296 MHz/LSB at every corner and crossing, against 0.205 to 0.384 before. The least overlap rose from 34.8 % (ss, −40 °C) to 35.3 % (ss, 125 °C), so the largest band step fell from 0.652 to 0.647 of the fine range. Both still exceed the band-step budget of 0.6, as the old bank did. The power did not change by more than 1 %.

### Result

The attempt was not kept, and `spice/dco.sp` was restored. The lowest fmax fell from 7.553 to 7.528 GHz at ss, 125 °C, because K_DCO there fell by 9 % and band 127 lost 25 MHz of its fine range. The highest fmin rose from 4.5565 to 4.5577 GHz at ff, −40 °C, from the legs' own capacitance on `vs`. Both rows hold, but their margins are narrower than before, and the doubled wire load will narrow them further. The loop bench was not run. Attempt 2 keeps this bank and takes the lost margin back in the load.

## Attempt 2

### Change

The fine bank of Attempt 1 was kept. The fixed load `Cf1` to `Cf3` went from 18 to 17.8 fF · kcap, and every band capacitor grew by 0.3 % (for example `Cb6a` from 57.75 to 57.92 fF · kcap).

### Analysis

The lowest fmax is band 127 at fine code 1023, where the fixed load is a large share of the node capacitance, and the highest fmin is band 0 at fine code 0, where the band bank dominates. Less fixed load therefore raises fmax more than fmin, and a slightly larger band bank brings fmin back. The short runs gave +57 MHz at band 127 (ss, 125 °C) and −3.6 MHz at band 0 (ff, −40 °C) against Attempt 1. The band step grows with the bank, and the overlap between bands 111 and 112 at ss, 125 °C fell from 35.4 % to 35.0 % in those runs, which still clears the 34.8 % of the old bank.

### Runs and figures

The runs were `signoff sim signoff/fracpll.toml dco --corner ss,ff -j 3 --out build/kdco/dco_2`, the same with `--corner tt -j 2 --out build/kdco/tt_2`, and the X2 and X3 runs of Attempt 1 with `--out build/kdco/x2_2` and `build/kdco/x3_2`. Every figure comes from the schematic. The next table gives them.

| Corner | fmin (GHz) | fmax (GHz) | Overlap (%) | Band at 6.4 GHz | K_DCO (MHz/LSB) | DCO power (mW) |
|---|---|---|---|---|---|---|
| tt, −40 °C | 2.691 | 13.315 | 65.4 | 87 | 0.294 | 0.531 |
| tt, 125 °C | 2.280 | 11.174 | 48.7 | 96 | 0.289 | 0.447 |
| ss, −40 °C (X1) | 1.620 | 8.923 | 39.4 | 113 | 0.296 | 0.345 |
| ss, 125 °C | 1.391 | 7.585 | 34.9 | 118 | 0.256 | 0.291 |
| ff, −40 °C | 4.554 | 19.372 | 78.5 | 43 | 0.283 | 0.801 |
| ff, 125 °C | 3.802 | 16.078 | 66.4 | 61 | 0.281 | 0.670 |
| X2 | 3.286 | 14.291 | 68.4 | 74 | 0.294 | 0.478 |
| X3 | 2.030 | 9.922 | 50.0 | 104 | 0.298 | 0.293 |

Against the old bank the highest fmin fell from 4.557 to 4.554 GHz, the lowest fmax rose from 7.553 to 7.585 GHz and the least overlap rose from 34.8 to 34.9 %, so every margin is at least as wide as before.

### Result

The attempt was not kept, and `spice/dco.sp` was restored. X4 and the loop bench were not run, so the change has not passed every check it needs. The rows that these runs did cover hold with margins at least as wide as the old bank's, and K_DCO lies inside its budget at every corner and at X1 to X3, with only 0.7 % to spare at X3. The next step is the X4 run of this circuit and the loop bench at tt.
