# DTC ramp not reset between reference edges

## Seen

The `dtc` and `dtc_mc` benches ran each code as its own transient from the DC operating point and read the first DTC edge, where the ramp starts at 0 V. In the loop the DTC is clocked at 250 MHz, so every edge starts from what the reset of the cycle before left on the ramp. With each code held from the start and read at its second reference edge, the DTC with a 4-fin `Nndrv` gave the figures in the next table (schematic, `signoff sim signoff/fracpll.toml dtc dtc_mc --corner tt,ss,ff` on commit 6ad45b6).

| Corner | Range, held (ps) | INL nominal, held (ps) | INL, worst of 20 seeds, held (ps) | Range, first edge (ps) |
|---|---|---|---|---|
| tt | 243.5 | 7.58 | 6.16 | 478.3 |
| ss | 190.8 | 24.09 | 47.39 | 873.6 |
| ff | 231.8 | 6.32 | 12.75 | 254.5 |

At ss the delay at the high codes fell back below that of the middle codes, so the curve was no longer monotonic. The first-edge figures had met every row, and the model's DTC was fitted to them.

## Cause

`Nndrv`, the device that resets the ramp while `ckref` is low, had 4 fins. It could not discharge the switched load within the 2 ns low phase, so the ramp kept a residue that grew with the code. With each code held for three cycles in scratch runs (trap, 1 ps steps), the residue just before the third edge at full code was 173 mV at tt and 299 mV at ss. Each edge after the first therefore started part of the way up the ramp, by an amount that bowed with the code.

## Fix

The reset device was widened, and the `ckb` inverter with it so that the timed falling edge of `ckb` keeps its speed with the added gate load. Four sizes were compared in scratch runs with each code held for three cycles, as given in the next table (schematic, codes 0 to 1023).

| Nndrv, Nmpre, Nppre (fins) | Residue at code 1023, ss (mV) | Third edge less first, code 1023, ss (ps) | Code-0 delay, tt (ps) | Range at ff (ps) |
|---|---|---|---|---|
| 16, 4, 2 | 3.33 | −7.2 | 90.4 | 254.5 |
| 16, 8, 4 | 3.27 | −7.0 | 89.5 | 254.5 |
| 24, 8, 4 | 0.18 | −0.3 | 90.9 | 254.5 |
| 32, 12, 6 | 0.02 | −0.02 | 92.4 | 254.6 |

The 24-fin device with an 8-fin `Nmpre` and a 4-fin `Nppre` was taken. It leaves at most 0.2 mV on the ramp at every code at ss, and at most 0.6 mV at the crossings, where the rest at the low codes is leakage through the floating bottom plates at 125 °C. The 32-fin device would have added another 1.5 ps to the code-0 delay and 6 fins more load on `ckref` for no gain within the span that the INL row reads. The `ckref` edge from the receiver slowed from 11.5 to 16.3 ps (10 to 90 %, tt) with the 12-fin DTC input.

With the repair the held benches read an INL of 0.26, 0.32 and 0.41 ps at tt, ss and ff over 20 seeds and a range of 478.3, 873.2 and 254.5 ps (`signoff sim signoff/fracpll.toml dtc dtc_mc --corner tt,ss,ff`, schematic). Every code's second edge now lies within 0.12 ps of its first edge (a dense held sweep at tt, ss and ff).

## Bench

Each code of the `dtc` bench, of `dtc_mc` and of the model's DTC runs is now held static from the start and read at the second reference edge. Three held cycles at trap's 1 ps step were too costly for 20 seeds at three corners in CI. Gear with a 10 ps step ceiling and a 1 ps grid over the edge read ran 2.5 times faster and matched trap within 0.06 ps on the light `dtc_mc` deck, but with the detector as the load ngspice stopped on a time step too small at 19 and 20 of the 20 codes at tt and ff. Trap with a 5 ps ceiling and gear with a 5 ps ceiling also lost codes at ff. The benches therefore keep trap at 1 ps and read the second edge, which agrees with the third within 0.13 ps at ss and 0.001 ps at tt and ff with the repaired reset.
