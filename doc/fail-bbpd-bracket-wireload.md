# Detector bench bracket too narrow at doubled wire loads

## What was seen

With every wire load doubled (`--at cwire=0.3e-15`) at ss, the `bbpd` bench and the short `bbpd` deck that the model and loop benches fit from both stopped with exit code 1: `bb is 1 at the late end of the bracket` for the complementary drive. The late end of that bracket, a programmed skew of +20 ps, reached the detector pins as 15.54 ps, and the detector still decided 1 there (runs `signoff sim signoff/fracpll.toml bbpd --corner tt,ss,ff --at cwire=0.3e-15 --out build/wireload/bbpd_double` and `model` in `build/wireload/double_core`, schematic). The divider-drive bracket held, with its zero point at 24.98 ps. tt and ff ran to the end.

## Cause

The doubled wire load slows the detector's input pair and latch, so every zero point moves later: at tt the divider-drive zero moved from 12.49 to 16.44 ps and the complementary one from 9.31 to 12.10 ps. At ss the complementary zero point, 13.60 ps at the nominal load, moved past the 15.54 ps that the bracket's late end reaches.

## Fix

The complementary bracket was first widened to −20 to +30 ps of programmed skew, as wide as the divider drive's. That fixed the doubled-load runs (zero points 12.10, 17.55 and 9.20 ps with the complementary drive and 16.44, 24.98 and 11.62 ps with the divider drive at tt, ss and ff, `build/wireload/bbpd_double2`), but it was not kept. The two bisections share the detector clock, and in the whole sign-off run of `bash .ci/run` on commit 774b9cf the other complementary bisection path moved the divider-drive zero point of the model's and loop's short deck at ss, at the nominal load to 19.80 ps (the whole bench, with 12 bisections, reads 19.18 ps there). With that zero point the model's cold start at 6.4 GHz at ss read 61.4 µs against the 20 µs row (14.34 µs before), and the loop's hold error at ss moved from 4.687 to 4.690 ps. The bracket is back at −20 to +20 ps, so the bench at ss with doubled wire loads still stops (`wireload-bbpd` in `signoff/pending`). A fix must leave the short deck's divider bisection as it is, for example a bracket that widens only once its late end has failed.

A later reading showed that the 61.4 µs was not caused by the zero point. With the bracket back at −20 to +20 ps, the short deck at ss again reads 19.80 ps (`make lockstats` on commit 81e8999), and the model's cold start at 6.4 GHz with that zero point moved by −1 and +1 ps read 60.86 and 61.04 µs, set by the LMS wander of `g` against its last sample, with the lock flag at 14.76 µs (`doc/fail-model-lock-gain-wander.md`).

The bracket now widens only once its late end has failed: the late end moves 10 ps later, up to +40 ps, and the runs of a bracket that holds are left as they were. With the old divider the short deck's divider-drive zero point moved by 0.000 ps at every corner, and with every wire load doubled the bench runs through at ss with the bracket widened once (`doc/bbpd.md`, `doc/wireload.md`).
