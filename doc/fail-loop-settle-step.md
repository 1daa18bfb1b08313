# Settling run stopped by a longer time step

## Seen
The settling deck (fitted ring and XSPICE divider with the transistor receiver, DTC and
detector, tt) costs about 1.8 CPU seconds a simulated nanosecond at the loop's 3.125 ps
maximum step, since its transistors are evaluated at every step while they switch for well
under half of each reference cycle. With a maximum step of 6.25 ps it stopped with "timestep
too small" at 5.2 ns, with 9.8 ps at 2.3 ns, and with 10 ps at 3.1 ns (2.0 ns with the gear
rule). A Verilog-A step bound that kept 3.125 ps within 0.15 ns before to 0.7 ns after each
reference edge and from 1.2 to 2.7 ns after it, and let the step open to 25 ps in between,
stopped at 16.9 ns, inside one of the wide stretches.

## Cause
Not settled. Each stop came with "cause unrecorded" at a step of about 1e-23 s, at an edge of
the reference burst or, with the bound, at the first switching event inside a wide step. The
code pins of the behavioural ring carry no gate load, but removing their wire capacitance did
not move the stop.

## Fix
None in the circuit. The settling run keeps the 3.125 ps maximum step, and its cost is cut by
loading `div` with the sixteen clock gates of `divsync` in place of the whole retiming block
(91 transistors in place of 119), since the retiming flops are behavioural in that run.
