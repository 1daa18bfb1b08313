# Preset frequency off by the simulator's time step

## Seen
In the second closed transistor loop at tt (loop bench, schematic), the DCO search put the
preset at 6.4000 GHz, but the held alignment run at the same codes ran at 6.3953 GHz, 735 ppm
slow. The loop's decision stayed at 0 and the phase never came back. The search deck rerun at the
same codes gave 6.3999 GHz with a 2 ps time step and 6.3953 GHz with the loop's 3.125 ps step.

## Cause
The simulated ring frequency depends on the largest time step by some 700 ppm between 2 ps and
3.1 ps (trapezoidal integration of a 156 ps period at 50 and 78 points a cycle). The search ran
with 2 ps and the loop with a fiftieth of the DCO period.

## Fix
The search runs take the loop's own time step, a fiftieth of the target period. The loop's
preset error is then a property of the circuit and its loading, not of the simulator settings.
The absolute frequency at 50 steps a cycle stays some 700 ppm from the fine-step answer, which the
loop absorbs like any other DCO offset.
