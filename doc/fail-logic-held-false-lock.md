# pll_ctrl: held filter 100 ppm off flagged lock

## What was seen

A scratch copy of the logic bench with its noise seed changed from 20261 to 99 raised the lock flag at cycle 5120 in the case "tt N=25.6 held", where the filter is held with the fine code 100 ppm off and the lock flag must stay low. The bench's own seed had passed, so the case depended on the noise record.

## Cause

Held 100 ppm off, the phase error ramps by 0.4 ps a cycle and crosses zero about once in 10,000 cycles. Near the crossing the ring's random walk makes the phase wander around zero, so `bb` changes sign many times, and a 1024-cycle window centred on the crossing balanced its sum of 2bb − 1. The frozen filter also meets the drift test. Every test of the window passed.

## Fix

A window now sets lock only if each of its four 256-cycle quarters also stays within `lock_sum`. On the ramp the outer quarters hold one sign (|Σ| near 256), while in lock the quarter sums stay well inside 160. With seeds 20261, 7 and 99 the held case keeps the flag low. The quarter test delays the first lock flag of some cold starts by one window (to 22.2 µs at ss, N = 25.6).
