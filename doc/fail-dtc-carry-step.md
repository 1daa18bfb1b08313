# DTC steps at every major carry

## Seen

With the binary capacitors sized exactly 0.5 fF × 2^i × kcap, a scratch sweep at ff (0.735 V, −40 °C, kcap 0.8) over both sides of every 64-code boundary showed a step of +0.5 to +0.7 ps at each major carry (127 to 128, 255 to 256, up to 895 to 896). That is about two LSB, and the steps alone would have used a third of the INL budget.

## Cause

The switches sit at the bottom plates. An off bit floats its bottom plate, which carries its own 0.15 fF wire load, so the off capacitor still loads the ramp by almost that much. Every bit therefore switches about 0.15 fF less than its binary weight, whatever its size, and the error grows with the number of bits that change at a carry.

## Fix

Every bit capacitor holds 0.15 fF × kcap over its binary weight, and the switch fins follow the bit weight so that their own drain capacitance scales with it. The step at 511 to 512 fell to 0.08 ps. The extra is sized to the schematic's wire estimate, so the doubled wire-load run will leave about 0.3 LSB a bit uncorrected, which that run must report.
