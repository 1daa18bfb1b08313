# pll_ctrl: slow LMS at a fraction of 1/64

## What was seen

In `make logic`, the cold starts at N = 25 + 1/64 at tt and ff miss the 2 % gain criterion at 20 µs (`g` 2.3 % and 13.4 % short of its final value), and the residue case at the same ratio reads 1.05 LSB against its 1 LSB limit. The same cases at 19.2 and 25.6 pass with `g` within 1 %, and ss at 25 + 1/64 passes.

## Cause

At 1/64 the accumulator ramps over 64 cycles, a 3.9 MHz sawtooth inside the 4 to 5 MHz loop bandwidth, so the loop follows most of the residue and `bb` keeps only its wrap steps. The LMS gradient is then several times weaker than at 19.2, and at ff the tt preset is 47 % low, so the gears run out of time. Near convergence the weak gradient lets `g` wander by a few tenths of a percent. Preset-start runs at mu = 16 over 40,000 cycles (`build/logic/obj/logic_bench bias`) showed a mean `g` within 0.04 % of its true value at nominal ring noise and 0.2 % at 6 dB above.

## Status

Not fixed. Halving the loop gain during the LMS gears and dropping the update gate in the lms state were each tried and failed more cases than they mended. The cases stay in as listed misses.
