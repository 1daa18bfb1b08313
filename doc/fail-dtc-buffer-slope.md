# DTC buffer bends the code-to-delay curve

## Seen

The first DTC had a 1-fin first buffer stage and no fixed ramp capacitance. A scratch sweep of 13 codes at ff (0.735 V, −40 °C, kcap 0.8) showed the delay from the ramp crossing vdd/2 to the ckdtc crossing rising from 14.3 ps at code 0 to 21.8 ps at code 512 and then staying flat to code 1023. The ramp crossing alone was straight within 0.5 ps, so the bend came from the buffer. A second try with a 4-fin first stage and 16 fF on the ramp still left a bow of ±1.0 ps over the full range on a 32-code sweep.

## Cause

The first buffer stage integrates the current that its slowly rising input lets through, so its delay grows roughly with the square root of the input transition time. The ramp time is proportional to the switched capacitance, so the buffer adds a term that is concave in code, and it is steepest at the low codes where the ramp is fastest.

## Fix

The first stage is 8 fins of slvt on each side with a 1-fin second stage, which raises its gain-bandwidth against the ramp. A fixed 40 fF × kcap on the ramp keeps code 0 out of the region where the ramp is as fast as the reference edge. The 0.15 fF wire load of the floating bottom plates was corrected at the same time (see the note on carry steps). The `dtc` bench then gave an INL of 0.24 ps at ff over the 208 ps span.
