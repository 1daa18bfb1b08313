# pll_ctrl: the top gear's step clipped at the end of the fine bank after a relock

## What was seen

With the relock entering the FLL at the integral's code (`doc/fail-logic-relock-rail-direction.md`), the −4.5 % step at the ss budget mix relocked 18.65 µs after the step and the +4.5 % step at ff 17.60 µs after it (scratch runs of `logic_bench steps` before commit b2a6588, behavioural loop with the real logic). At ss the FLL closed in band 104 at `fb` 812 and the integral railed again in the ×128 gear, so a second relock moved to band 105. In the trace of the first relock design at tt and −4.5 % the FLL had closed in band 98 at 887, and the ×128 gear then held the frequency 1,000 to 3,300 ppm off with the integral at 990 to 1,023 until it railed.

## Cause

At the top gear the proportional step is `alpha_now`·128/32 LSB, and the trim raises `alpha` above the gain counts' value (to 45 at tt and 91 at ss in 1/32 LSB in these runs), so the step was 180 LSB at tt and 364 LSB at ss. Near an end of the bank the step toward it is clipped at 0 or 1023 while the step away is not. The mean code then lies below the integral's, the integral climbs to make up for it and rails, and at the rail the loop can no longer reach the code it needs. The FLL's range of 64 to 960 left the code within reach of the clipping, and a count within ±1 in 256 cycles can hide an error of nearly two counts (−6,081 ppm at 812 in band 98 at tt in a later run), about 150 LSB.

## Fix

A relock's FLL hops whenever the next code lies outside 192 to 832, and it takes the step of its closing window as well, which halves the error that a count of ±1 leaves. The relock returns through the highest gear up to `gear_top` whose step `alpha_now`·2^gear/32 is at most 192 LSB (in the bench ×128 at tt and ff and ×64 at ss), and a return whose ×8 gear times out retries from that gear. The range needs a band step below 640 fine LSB, which the bench's mixes meet (about 400 to 490 LSB). With the gear limit alone the ss −4.5 % step relocked in 12.43 µs. Over nine noise seeds (scratch runs with `LOGIC_SEED` 11 to 18 and the default) the worst step in track took 16.89 µs (tt, −4.5 %, seed 14, FLL closed at 812 with −6,081 ppm) before the closing step was taken, and 11.00 µs after it, on commit ab05fe9.
