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

None is made in the circuit. As for the passive crossing in `fail-corners-kdco-passives.md`, the rows do not depend on the fine gain, and the calibration sets the loop gain from the monitor's measured K_DCO. The four crossings put that gain between 0.205 MHz/LSB (X4) and 0.384 MHz/LSB (X3) at 6.4 GHz, and that span, not the corners' own, is the one the calibration must cover.
