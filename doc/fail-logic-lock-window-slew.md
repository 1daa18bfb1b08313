# pll_ctrl: lock flag late after the LMS slew

## What was seen

In `make logic` on commit 5ee2e5b the lock flag rose at 22.2 µs in the cold start at ss and N = 25.6, while the frequency was within 50 ppm from 15.9 µs and `g` within 2 % of its final value from 17.0 µs. With the lock time taken as the SoC sees it, the later of the flag's rise and those two times, three of the bench's nine cold starts missed 20 µs (21.1 to 22.2 µs).

## Cause

The detector judged fixed windows of 1024 cycles from lms entry and held every 256-cycle quarter of a window to `lock_sum`. While the μ = 1024 gear slews `g` from a preset up to 85 % off, the mean DTC delay ramps and `bb` holds one sign for most of a quarter. A window that held such a quarter could not set `lock`, so the flag waited for the next fixed window, up to 1024 cycles after the loop had settled. Judging the same four quarters at every quarter end (a sliding window) still left the slewing quarter in the window for three more quarters, and the flag rose at 20.2 µs in the same case (scratch run of the bench on the first sliding detector).

## Fix

Lock is judged at every quarter end over the last two quarters: their sum, each quarter's sum, the sign changes, the drift of `fbi` and no slip in the last four quarters. Loss stays on the last four quarters. Over the bench's 115 cold starts on commit 9972d40 the flag rose between 14.2 and 18.4 µs, and the flag rose at most 2.75 µs after the later of the 50 ppm and 2 % times.
