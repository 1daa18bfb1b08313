# pll_ctrl: LMS dragged g while the phase slewed

## What was seen

In the first cold starts of the logic bench (tt, N = 19.2, with the correct preset of 443 codes), `g` fell to 347 codes in the first LMS gear and was still 20 % off at 20 µs. The skew at the detector swung by ±400 ps at the time, because the ×1 gear began before the phase had settled.

## Cause

While the phase slews, `bb` runs in long stretches of one sign and says nothing of the residue. The update used `a − ½`, but over an accumulator period of M cycles `a` averages ½ − 1/(2M), which is 0.4 at N = 19.2 and 25.6. Each run of equal decisions therefore moved `g` by about mu·2^-8·0.1 codes a cycle, 0.4 codes a cycle at mu = 1024.

## Fix

The LMS tracks the mean of `a` with a time constant of 256 cycles and uses `a − ā`, and it takes an update only while 4 to 12 of the last 16 decisions were high. The acquire gears also wait for the phase to be captured (`doc/fail-logic-acquire-capture.md`). The same cold start now ends 0.16 % from its final `g` at 20 µs.
