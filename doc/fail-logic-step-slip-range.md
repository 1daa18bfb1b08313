# pll_ctrl: 0.1 % DCO step at ff missed with a higher loss threshold

## What was seen

With loss judged on the window sum less its running mean, scratch builds of the logic bench with `loss_sum` at 352 and 384 (count slips still judged quarter by quarter) kept `lock` high for 14.4 and 17.4 µs after the 0.1 % DCO step at the ff mix, seed 3. The loop relocked, as the SoC sees it, 22.3 and 23.6 µs after the step, against 20 µs. With 320 the step was seen 2.08 µs after it at every seed.

## Cause

At ff the integral path at ×1 needs about 1,700 cycles for a 0.1 % step (26 fine LSB), while the phase moves by about 3.7 ps a cycle and leaves the detector's range, where `div` is high for 9 to 10 DCO cycles (about 1.5 ns), within about 400 cycles. Past it the sampled level of `div` no longer follows the phase error, so the window sum holds about 400 decisions of one sign and then a mix of both. Counting those decisions, its largest value at a quarter end can lie anywhere between about 150 and 400, depending on where the step falls against the quarters (an estimate from the case's trace). The count slip allowed 255 to 257 edges in each quarter, and a 0.1 % error moves the count by a quarter of an edge a quarter, so it never slipped.

## Fix

The count of `div` edges is held to 256 a quarter from the detector's start, and any difference is a slip that drops `lock` and starts the count again. In lock each reference cycle holds exactly one edge, about 1.9 ns before `ckr` samples the count, so the count moves once the phase has moved by about 2 ns. In `make logic` on commit 1d6a15c, with `loss_sum` = 384, the ff step dropped `lock` 2.08 to 3.11 µs after it over four seeds and relocked 7.22 to 10.54 µs after it. A slip resumes acquisition at the top gear, so the peak frequency error over 64 cycles in the ff relock rose from about 1,500 ppm to 5,100 to 9,400 ppm. The 1 % jump now drops `lock` 73 cycles after it (329 before).
