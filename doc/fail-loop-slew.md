# Transistor lock that was a slew

## Seen
In the first closed loops (loop bench at tt and ss, schematic), `bb` was 1 for the last 28
cycles of the hold window at tt and for the last 50 cycles at ss, with `fb` at 506 and 650/651
throughout. The error lay between +0.5 and +3.5 ps with a 5-cycle ripple, so `hold_err_ps` passed
while the integral path was still pulling the phase in.

## Cause
The run started at the ×16 gear for 12 cycles and then dropped to ×1. A phase-domain model of
the loop (a latency of two cycles, α·K_DCO = 0.25 MHz) reproduces the slew: the phase step is taken
at ×16, but the integral path winds up while it is, and the ×16 limit cycle leaves a few
picoseconds of error at the drop. At ×1 one decision moves the phase by about 0.16 ps a cycle,
less than the drift that the wound-up integral leaves, so the phase creeps in with `bb` of one
sign.
The logic's acquire gears now last at least 64 cycles each, so a run through them to ×1 would take
some 120 cycles, and at ×1 alone the 20 ps step takes some 130 cycles.

## Fix
The run holds a ×4 gear for all of its 64 cycles, with `alpha` and `beta` written at four times
their calibrated values and no acquire gears. The step is taken in some 20 cycles, and the hold
window then shows a bang-bang lock: `bb` of both signs, the error centred on s0 within 0.6 ps at tt,
ss and ff. The bench prints `bb_ones_pct`, `hold_mean_ps` and `hold_ripple_ps` and fails when
`bb` keeps one sign over the hold window.

The DTC gain preset is now taken at the loop's own codes. It lies 0.5 % below the straight-line
value at tt and leaves 0.2 ps of pattern ripple, yet the locked error still carries a 5-cycle
ripple of about 2 ps. Only 0.5 ps per unit of `a` of it is linear in the accumulator at tt, so it
does not come from the DTC gain. Its source (a divider delay that depends on the modulus, or a
detector zero that moves with the DTC code and so with the `ckdtc` edge) is not settled.
