# Detector bench bracket too narrow at doubled wire loads

## What was seen

With every wire load doubled (`--at cwire=0.3e-15`) at ss, the `bbpd` bench and the short `bbpd` deck that the model and loop benches fit from both stopped with exit code 1: `bb is 1 at the late end of the bracket` for the complementary drive. The late end of that bracket, a programmed skew of +20 ps, reached the detector pins as 15.54 ps, and the detector still decided 1 there (runs `signoff sim signoff/fracpll.toml bbpd --corner tt,ss,ff --at cwire=0.3e-15 --out build/wireload/bbpd_double` and `model` in `build/wireload/double_core`, schematic). The divider-drive bracket held, with its zero point at 24.98 ps. tt and ff ran to the end.

## Cause

The doubled wire load slows the detector's input pair and latch, so every zero point moves later: at tt the divider-drive zero moved from 12.49 to 16.44 ps and the complementary one from 9.31 to 12.10 ps. At ss the complementary zero point, 13.60 ps at the nominal load, moved past the 15.54 ps that the bracket's late end reaches.

## Fix

The complementary bracket now runs from −20 to +30 ps of programmed skew, as wide as the divider drive's (−10 to +40 ps). The two bisections run in the same transients but on separate detectors and drives, so the divider-drive zero point and the `divb` lead, the only detector figures that the model and loop benches take, do not depend on the complementary bracket. The detector itself was not changed, because the loop measures its error against its own zero point at each load, and every zero point stays inside the loop's reach.
