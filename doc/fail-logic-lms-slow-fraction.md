# pll_ctrl: slow LMS at a fraction of 1/64

## What was seen

In `make logic`, the cold starts at N = 25 + 1/64 at tt and ff missed the 2 % gain criterion at 20 µs (`g` 2.3 % and 13.4 % short of its final value), and the residue case at the same ratio read 1.05 LSB against its 1 LSB limit. The same cases at 19.2 and 25.6 passed with `g` within 1 %.

## Cause

At 1/64 the accumulator ramps over 64 cycles, a 3.9 MHz sawtooth inside the 4 to 5 MHz loop bandwidth, so the loop follows most of the residue and `bb` keeps only the step at each wrap. The update weighted every cycle by `a − ā`, so most of its samples carried no information, and the run gate (4 to 12 high decisions in 16) closed whenever a large gain error turned `bb` into runs of half the ramp. At ff, where the tt preset is 47 % low, `g` moved by about 0.04 codes a cycle at mu = 1024. Preset-start runs at mu = 16 over 40,000 cycles (`build/logic/obj/logic_bench bias`) showed no bias of the mean `g` beyond 0.2 %, so the fault was speed and wander, not the equilibrium.

## Fix

When the accumulator's period exceeds 32 cycles, the LMS takes only the 8 cycles on either side of each wrap, weighted +½ and −½, and no run gate. Halving the loop gain during the LMS gears and a 16-cycle window were tried first and failed more cases than they mended. The LMS gears may also repeat up to seven times while `g` still moves. With both, the 1/64 cases pass: the residue reads 0.88 LSB, the LMS cases reach 2 % within 2820 cycles (from 9400), and the cold starts at tt, ss and ff end 0.90, 0.10 and 1.97 % from their final `g` at 20 µs. The ff case keeps little margin.
