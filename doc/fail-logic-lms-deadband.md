# pll_ctrl: LMS settled 0.7 % off at a fraction of 1/64 without noise

## What was seen

The first version of `tb/logic_bench.cpp` had a noise-free detector. At N = 25 + 1/64 the residue case failed with a worst residue of 2.4 DTC LSB, because `g` settled at 541.0 codes against a true 537.3 (bench built from `tb/logic_bench.cpp` and run directly, K_DCO = 0.25 MHz/LSB, alpha = 1, mu = 16). The LMS cases at the same fraction ended about 0.75 % low. At N = 25.6 the residue stayed within 0.6 LSB.

## Cause

At 1/64 the accumulator ramps over 64 reference cycles, well inside the loop bandwidth, so the loop follows the slow part of the residue. Only the step at each wrap reaches the detector, and a step smaller than the bang-bang limit cycle (about 1.5 ps peak to peak here) does not move the sign statistics. Without noise the LMS therefore has a dead band of a few codes. With the DCO gain lowered to 0.1 MHz/LSB the limit cycle shrank and `g` came within 0.15 codes, which confirmed the cause.

## Fix

No change to the logic. The bench adds seeded noise at the detector, which stands for the reference, DCO and sense-amplifier jitter that the real loop always has. It is now a random walk of the ring (0.6 ps rms a reference cycle at tt) plus 0.3 ps rms at the detector. The dead band remains a property of a quiet loop, so the model's spur run at 1/64 should carry the same noise.
