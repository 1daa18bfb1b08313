# pll_ctrl: wrap steps while the LMS is frozen near an integer

## What was seen

In `make logic`, the drift case at N = 24 + 16/65536 with `g` 10 % above its true value read a largest skew of 22.5 ps after lock, against the 20 ps of the integer case. At 24 + 0 and 24 + 1/65536 the skew stayed under 9 ps.

## Cause

The LMS was frozen while `frac` is within 64/65536 of an integer, because the accumulator's period then exceeds 1024 cycles and the update would integrate the integral path's drift. `g` therefore kept its preset. At 16/65536 the accumulator wraps every 4096 cycles, and each wrap puts the gain error times one DCO period (16.6 ps here) on the detector, which the loop then removes. With a preset from another corner the step can reach most of a period.

## Fix

A first attempt left the LMS frozen, since the wrap-window update used for slow fractions learns nothing before the first wrap, and the case stayed in as a listed miss.

Near an integer the modulator now adds a seeded shift of one DCO cycle to the divider count, and the DTC code takes `g` codes more while the shift is 1 (`doc/pll_ctrl.md` section 5). With the right `g` the edges still meet. With a gain error the shift puts a white error on the detector that the LMS reads with weights of ±½ from the shift alone, so the drift, which is independent of the shift, adds no bias. The shift runs in lms and track until `g` moved by at most `mu`/16 codes over a block of 256 shifted cycles in track, and `g` is then held. Outside the window the shift stays 0, and every other line of the bench log was unchanged.

`SIGNOFF_DIR=build/logic_near bash tb/run_logic.sh` (tt, the bench's seed) then read 8.4 ps at 24 + 16/65536, where it had read 22.5 ps, and 8.8, 9.1 and 8.9 ps at 24 + 0, 1/65536 and −16/65536. The shift stopped at cycle 983 with `g` 0.15 % low. From presets 10 % and 40 % off at 24 + 0, 1, 16 and −16/65536, `g` was within 0.80 % before the first wrap in all 16 cases. The bench reported 82 passed and 0 failed, and `tb/logic_misses.txt` lists no miss. With seeds 7, 99, 5 and 11 the drift cases near an integer read 9.1 to 12.2 ps.

The shift needs a modulus one step either side of its usual value and DTC codes up to g·(2 − a), so at ratios within 64/65536 of 16, 31 or 32 it does not run, and `g` keeps its preset there as before. At ff, where `g` exceeds 500 codes, it runs only while `a` ≥ 2 − 1020/g. Below about 5.9 GHz at ff that window can close before the LMS has converged. In scratch runs of the preset start at ff and N = 19 + 16/65536 with `g` 10 % high, `g` was still 6.0 % off at the first wrap, and with the drift the skew reached 23.1 ps. N = 19 + 16/65536 (4.75 GHz) lies below the specification's range. Inside it, the bench runs the same drift case at ff and N = 20 and 22 + 16/65536 (`make logic`): the shift stopped at cycles 7367 and 6844 with `g` within 0.48 %, and the skew after cycle 1000 read 19.62 and 19.85 ps against 20 ps, so these cases pass with little margin. The DTC's INL between the codes the shift uses and those of a wrap is not covered by the bench, whose DTC is linear.
