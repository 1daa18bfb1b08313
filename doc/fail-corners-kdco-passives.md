# DCO fine gain against the passive spread

## What was seen

At the crossing of ss transistors with fast passives (kres = kcap = 0.8, 125 °C, 0.665 V) the `dco` bench gave a fine gain of 0.384 MHz/LSB at 6.4 GHz (`kdco_mhz`, run `signoff sim signoff/fracpll.toml dco --corner ss --at kres=0.8 --at kcap=0.8 --at temp=125`). At the ss corner itself it is 0.278 MHz/LSB, and the budget is 0.1 to 0.3 MHz/LSB. The rows of the DCO still hold there (fmin 2.03 GHz, fmax 9.97 GHz, overlap 62.3 %).

## Cause

Each fine bit is a resistor leg in the starving footer, and its resistor is scaled by `kres`. The fine step is therefore close to inverse in `kres`. At the sign-off corners a slow process comes with high resistors and a fast one with low resistors, so the two spreads cancel in part. At the crossings they add. From ss with kres = 1.2 to ss with kres = 0.8 the legs are 1.5 times stronger, and the gain rose by a factor of 1.38.

## Fix

None is made in the circuit. The rows do not depend on the fine gain, and the calibration sets the loop gain from the monitor's measured K_DCO, so the gain range that the calibration and the α and β fields must cover is that of the crossings, not only of the corners. A leg made of a transistor alone tracks the ring instead of the resistors, but it carries the ring's whole process and temperature spread. A leg of slvt fins with a quarter of its resistance in a series resistor brought K_DCO to 0.296 MHz/LSB at this crossing and inside the budget everywhere else. It was not kept, because it narrowed the fmax and fmin margins (Attempt 1 in `fail-corners-kdco-supply.md`).
