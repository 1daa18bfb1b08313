# Transistor loop stops at the fast corner

## Seen
At ff the loop bench's first held alignment run (`signoff sim signoff/fracpll.toml loop --corner
ff`, schematic, cb 43) stops with "Timestep too small" at 4.191 ns, with a step of 4e-24 s and no
cause recorded. The same stop came at 4.191, 4.191 and 4.192 ns with 50, 52 and 54 steps a DCO
period, with gmin of 1e-10, with rshunt of 1e12 Ω, with trtol of 1, with the logic's output
edges slowed from 20 ps to 50 ps (4.197 ns), without the div input to the logic, and with the
reference moved 0.5 ns later. Gear integration stopped earlier, at 0.87 ns. The open-loop core at
the same codes and static control inputs ran 9 ns at ff without a stop.

## Cause
Not found yet. At the stop the last divider cell is switching for the first time after start-up,
`div` and `divb` are both still low, and the band plates sit near 1 V. The time does not follow
the reference or the logic, which points at the core's start-up state from `uic` rather than at
the co-simulation.

## Status
The loop at ff is open and stands in `signoff/pending`. The next step is a start-up state for
the divider's dynamic nodes (`.ic` from a settled open-loop run) in place of zero.
