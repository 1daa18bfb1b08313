# pll_ctrl: no DTC headroom for the training shift near an integer at ff

## What was seen

In the logic bench on commit 5ee2e5b the cold starts at ff with N = 20, 21 and 22 plus 1/65536 failed: `g` stayed at the tt preset, 29 to 35 % below the DTC's gain, and at N = 20, 21 and 22 plus 16/65536 it reached 2 % only at 20.3 to 22.6 µs.

## Cause

The training shift needs DTC codes up to g·(2 − a). Near an integer from above, `a` starts at 0 when the modulator starts and rises by `frac` a cycle, so at ff, where `g` is 730 to 830 codes below 5.5 GHz, the shift fits only once `a` has passed 0.6 to 0.78, which takes thousands of cycles at 16/65536 and about 190 µs at 1/65536.

## Fix

Near an integer the accumulator is held at 15/16 from the start of the modulator until `g` is trained, so the shift fits up to g = 955 codes, and the loop runs meanwhile at the integer ratio, at most 51 ppm from the target. On release `a` carries on from 15/16. At slow fractions beyond the near-integer zone the accumulator runs and the shift trains `g` wherever it fits. On commit 9972d40 the six ff cold starts locked by 14.7 µs and had `g` within 0.23 % of the DTC's gain at 20 µs.
