# DTC noise at full code above its budget

## What was seen

The noise budget (`make budget`) put the DTC's rms time noise an edge at code 1023 at 1.46 ps at tt, 3.61 ps at ss and 0.66 ps at ff, against the plan's 0.3 ps. At ss it doubles σ_t at the detector (4.2 ps against about 2 ps from the ring alone), and the loop then needs α·K_DCO of 0.67 MHz per decision for an f_3dB of 4.5 MHz, twice the tt figure. These are estimates from `.noise` at frozen points with the kit's default noise model.

## Cause

Of the four stages on the DTC path, the first stage of the sharpening buffer (the 8-fin slvt inverter on `ramp`) gives 1.42 of the 1.46 ps at tt. At full code the ramp rises at 0.54 V/ns at its trip point. The inverter's output pole (g/C of 80 µS over 0.43 fF) is far faster than the ramp, so its output noise settles to W/(4gC), about 12 mV rms, and that is 0.8 mV at its input, or 1.4 ps on the ramp. The ramp node itself, with 554 fF, gives 0.21 ps.

## Fix

Not made here, because the DTC is not this block. The noise falls with the ramp's slope at the buffer, so it is lower at the codes that the loop uses (one DCO period, a third of full code at tt and a sixth at ss). A first stage with a larger load or a band-limited first stage (its output pole near the ramp's rate), or a larger driver with a smaller range at ss, would bring it down. The budget keeps full code as the pessimistic figure, and the ss design point of the loop accounts for it.
