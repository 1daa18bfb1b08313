# bbpd: decision held by the SR latch load

## What was seen

In the first version the sense amplifier outputs (`setn`, `rstn`) drove a NAND SR latch directly. The 1 mV DC runs of `benches/bbpd.sp` at tt (`signoff sim signoff/fracpll.toml bbpd --corner tt`) both kept the previous decision. With the latch holding 0, +1 mV on `div` still gave 0. With the latch holding 1, −1 mV still gave 1. The amplifier resolved in about 50 ps each time, but always towards the stored state.

## Cause

The gate capacitance that a NAND input presents depends on the state of its gate. With `q` low the `setn` input sees an on channel and a grounded internal node, while `rstn` sees a stack that is off. The output that is loaded more falls more slowly, which acts as an offset of several millivolts that follows the last decision. At the detector this is hysteresis, and the loop would see a dead zone.

## Fix

Each amplifier output now drives one minimum inverter, and the inverters drive a NOR SR latch. Both inverters are in the same state during evaluation, so the load is symmetric whatever the latch holds. After the change the 1 mV runs decide correctly in both directions (54 and 56 ps), and the zero-decision skew found from either stored state agrees to within the 0.01 ps bisection step at tt. The cost is four devices.
