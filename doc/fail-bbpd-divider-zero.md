# Detector zero point taken with complementary inputs

## Seen
The transistor loop at tt held its phase 2 to 4 ps away from the zero-decision skew of the
detector bench, with its skew taken midway between `div` rising and `divb` falling. In the
loop `divb` falls 9.4 ps before `div` rises, and both inputs sit low in between, while the
bench drove the detector with exact complements.

## Cause
The divider's last cell drives `divb` from its first flop and `div` from its second, so the
pair is not complementary. The difference `div − divb` reaches zero once `divb` has fallen,
before `div` rises, and the sense amplifier decides as if the pair's edge came earlier than
its midpoint. A zero point taken with complementary inputs is therefore too low for the loop.

## Fix
`benches/bbpd.sp` now bisects a second detector driven by a `div23` cell wired as the last
cell of the chain, with `divsync` and the logic input as its load, and prints that zero point
as `zero_skew_ps`, with the same midpoint definition as the loop. With the divider drive the
zero point is 3.18 ps higher at tt, 5.58 ps at ss and 1.85 ps at ff (schematic,
`signoff sim signoff/fracpll.toml bbpd --corner C`).

The first version bisected the divider drive over ±20 ps. At ss its zero point lies above the
top of that bracket, and the bench stopped with "bb is 1 at the late end of the divider
bracket". The bracket is now −10 to +40 ps.
