# Lock point read from div alone

## Seen
In the second closed transistor loop at tt (loop bench, schematic), the detector's decision
flipped about 9.5 ps above the zero-decision skew of the bbpd bench, so the loop held its phase
there and the hold error could not fall below that offset. The held alignment waveform showed
`divb` falling 9.8 ps before `div` rises, with both inputs low in between.

## Cause
The skew was taken from `div`'s own mid-rail crossing. The sense amplifier compares `div` with
`divb`, and the chain's `divb` (the last cell's clock output) leads `div` (its modulus output).
The bbpd bench drives the two inputs as exact complements, so there the two definitions agree.

## Fix
The loop bench takes the divider edge midway between `div` rising and `divb` falling, which is
where a complementary pair of the same mean timing would cross. The next loop at tt held within
4.1 ps of the bench's zero-decision skew. The remaining offset of about 2 ps comes from the
difference between the chain's edges and the bench's ideal complementary drive. Matching the
two output paths of the last divider cell would remove it and is not done yet.
