# Ring noise from a device noise-model glitch at doubled wire loads

## What was seen

The model bench at tt with every wire load doubled (`signoff sim signoff/fracpll.toml dco model loop --corner tt,ss,ff --at cwire=0.3e-15 --out build/wireload/double_core`, schematic block runs) measured the ring at L(1 MHz) = +127.6 dBc/Hz and a white-FM constant of 1.4e-10 s, against −85.1 dBc/Hz and 5.0e-17 s at the nominal load. Its five model runs, which inject that noise, reached only 115 to 130 ns of loop time in 27 minutes each and were stopped. ss and ff at the same load gave −83.0 and −88.1 dBc/Hz and ran normally.

## Cause

One device, the PMOS `npa1` of the output buffer, gave a flat 6.04 A/√Hz from 10 kHz to 1 GHz into the first held ring node at bias point 6 of 24 (`ring_noise/noise_6_0.raw`). Every other device and point stayed below 2e-10 A/√Hz, as in every other run. A flat density of amperes is no physical noise, so it is taken as a failure of BSIM-CMG's noise model at that frozen bias. The budget's source check passed the result, because it checked only that each figure was finite and positive.

## Fix

`model/budget.py` now fails a run in which any device gives more than 1e-8 A/√Hz into a held node, naming the file, the device and the figure, so the model and budget benches stop at once with the reason instead of injecting the noise. The model's rows at tt with doubled wire loads were not measured for that reason (`doc/wireload.md`). That check alone left the model's rows at tt with doubled wire loads unmeasured.

The frozen point is now moved. A bias point at which any device gives more than 1e-8 A/√Hz is run once more at the ring's state a quarter of a step later in the cycle (1/96 of the period), and its impulse sensitivity is read at that phase. The run fails only if the moved point fails as well, and the budget prints how many points were moved (`ring_moved_points`). With every wire load doubled at tt, point 6 failed again and was moved, and the ring read L(1 MHz) = −85.17 dBc/Hz against −85.1 dBc/Hz at the nominal load (`signoff sim signoff/fracpll.toml budget --corner tt --at cwire=0.3e-15 -j 1 --out build/w2/budget_tt_double`, an estimate from `.noise` at frozen points and the ring's impulse sensitivity).
