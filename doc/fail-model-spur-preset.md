# Spur runs started from presets lost lock or left g uncalibrated

The spur runs were first started like the `monitor` run, from the fitted band and fine code and the worst seed's gain, with `gear_cycles` and `mu_cycles` at 0, so that the loop went straight to the ×1 gear and the LMS to its final step. At tt, with the fit of `signoff sim signoff/fracpll.toml model --corner tt --out build/modelcost/tt` (model), two faults showed.

At 25 + 1/64 the preset band (91) lies between the bands that the fit measured, and the fitted frequency there was further from the ring's than the ×1 gear's proportional step holds (α·K_DCO, about 40 ppm). The loop slipped, and the lock detector sent it back to acquire every 1,026 cycles, so `g` wandered by 1.7 % and the spur read −42.9 dBc against −52.7 dBc from a cold start. At 20 + 1/64 the loop held, but at 1/64 the LMS updates only around the accumulator's wraps, and at its final step it was still pulling `g` from 419 toward 411 codes inside the spur window (−51.2 dBc). Keeping the LMS gears alone mended the second run (`g` within 1.1 %) but not the first, which still slipped, with `g` moving by 10 % and the spur at −32.9 dBc.

The spur runs now skip only the band search, the FLL and the gain counts. `kdco_preset`, `alpha` and `beta` are set to what the gain counts would give from the fitted ring, and the acquire and LMS gears run from their reset fields. Tracking then starts 1,230 to 1,420 cycles after the preset at tt, against 4,330 to 4,590 from a cold start, and the spur read −56.3 and −54.0 dBc at 20 + 1/64 and 25 + 1/64 over 64 patterns with `g` within 1.1 and 1.8 %.
