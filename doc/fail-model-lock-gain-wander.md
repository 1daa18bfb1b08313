# Loop model: lock time set by the LMS wander of g at ss

## What was seen

In the whole sign-off run on commit 774b9cf the model's cold start at ss and 6.4 GHz read `lock_high_us` = 61.4 µs against 14.34 µs in the runs before. Its trace was not kept, and the reading was put down to a detector zero point moved by a widened `bbpd` bracket. In `make lockstats` on commit 81e8999 the same cold start (seed 11, 17,408 cycles) with the zero point moved by −1 and +1 ps read 60.86 and 61.04 µs, and both traces showed one rise of `lock` at 14.76 µs, no return to acquire, and the frequency within 50 ppm from 13.31 µs. The time was set by `g`.

## Cause

The figure takes `g` as settled from the first sample after which it stays within 2 % of its value at the last sample of the run. At ss a DTC code is 0.55 % of `g` (about 180 codes), and with the tracking step `mu` = 64 and the budget's detector-side noise (3.6 ps rms) `g` wandered in track between 178.0 and 182.9 codes, so an excursion late in the run could lie just beyond 2 % of the last sample (2.04 % in the −1 ps run). The run of the loop model at ss on the logic before these changes (`make model CORNER=ss` on the logic of commit 616e063) had the same wander, 178.4 to 182.6 codes against a last sample of 179.3 (1.79 %). A reading near 61 µs is such an excursion in the last 2.5 µs of the 70 µs run, which matches the 61.4 µs of commit 774b9cf. The `short` deck of the detector at ss reads a zero point of 19.80 ps with the present bracket as well, so the bracket did not cause it.

## Fix

The tracking step `mu` is 32, which roughly halves the wander (in the logic bench at ss over 100 µs, ±0.9 % at 64 against ±0.55 % at 32). The figure's definition is unchanged: `g` is judged against its value at the last sample of the run. In `make lockstats` on commit f8d8cb3 the two runs with the zero point moved by −1 and +1 ps locked at 15.08 and 15.17 µs, with `g` in track between 0.42 % below and 1.53 % above its last sample, and the worst of the 48 cold starts over eight seeds was 15.27 µs (`doc/lockstats.md`). The wander still takes three quarters of the 2 % band at ss.
