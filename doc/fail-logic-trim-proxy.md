# pll_ctrl: lag-1 autocorrelation of bb could not hold the bandwidth window

## What was seen

The first loop-gain trim steered the lag-1 autocorrelation r1 of `bb` to a target. In the logic bench, with the bandwidth measured from the ring's own noise, a target of r1 = 0.66 left f_3dB at 1.89 MHz with the ring noise 6 dB below nominal, and a target of 0.65 gave 10.5 MHz with the noise 6 dB above. No single target held 2 to 10 MHz over that range.

## Cause

In the noise-dominated regime r1 = (2/π)·asin(1 − K) falls as the gain rises, but at low noise the loop's own limit cycle sets most of the sign changes. A sweep of `alpha` at fixed noise (`build/logic/obj/logic_bench sweep`, built by `make logic`) showed r1 of 0.56, 0.66 and 0.69 at the same f_3dB of 5.0 to 5.3 MHz at the three noise levels.

## Fix

The trim now uses the mean square of Σ(2bb − 1) over 64-cycle blocks. That sum spreads as the DCO wander over the correction of one decision, and in the same sweep a mean square of 5.6·64 to 5.8·64 gave 5.0 to 5.3 MHz at every noise level. With the target at 416, the trimmed loop measured 3.72, 3.90 and 4.25 MHz at −6, 0 and +6 dB of ring noise.
