# Lock at 6.4 GHz after 20 µs at tt with doubled wire loads

## What was seen

With every wire load doubled, the model's cold start at 6.4 GHz at tt read `lock_high_us` = 22.96 µs against the 20 µs row, set by the lock flag (50 ppm at 19.46 µs, `g` within 2 % throughout). The same run at ss and ff read 15.02 and 15.31 µs, and the cold start at 4.8 GHz at tt 15.31 µs (`signoff sim signoff/fracpll.toml model bbpd --corner tt,ss,ff --at cwire=0.3e-15 -j 3 --out build/wireload/double_model`, model fitted to that load's block runs).

## Cause, as the trace shows it

The doubled load moves the ring's bands, and the band search chose band 94 in place of 93, where 6.4 GHz lies at fine code 439 rather than near the middle. The acquisition therefore starts 73 fine LSB (about 3,000 ppm) from lock. It handed over to the LMS gears at cycle 3,945 with `fbi` still 24 LSB from its final value, and the fine code was still slewing when the loop entered tracking at cycle 4,905. The lock detector's first judgement in tracking, 65 cycles later, covered quarters from before tracking, found them bad and returned the loop to acquisition at ×8 (the path of a bad window in tracking). The loop was back in tracking at cycle 5,226 and the flag rose at cycle 5,738, 22.96 µs from reset.

## Fix

None yet. The acquisition's hand-over to the LMS gears, or a tracking entry that waits for the fine code to stop slewing, would keep the first tracking windows clean. The row is listed (`wireload-lock-high-tt` in `signoff/pending`) with no attempt recorded.
