# pll_ctrl: false losses of lock with the ring's flicker and a warming die

## What was seen

With the ring's flicker FM from the budget in the logic bench's noise mixes (1/f³ corners of 495, 272 and 761 kHz at tt, ss and ff) and the DCO warming at −9 ppm/µs (10 °C a millisecond), the sum W of 2bb − 1 over the detector's 1,024-cycle window had a mean of −34, −17 and −61 at the tt, ss and ff mixes and an rms about zero of 68.7 at ff. These are records of the logic bench's statistics mode on commit 1d6a15c (behavioural loop with the real logic). With the earlier test |W| > 192, the Gaussian estimate at one judgement a quarter (3.5·10⁹ an hour) is 1.8·10⁷ false losses an hour at the ff mix and 7.5·10⁷ at the ff mix with its detector-side noise 6 dB down, against 10⁻³. Raising the threshold alone does not help, because |W| > 384 still gives 1.4·10⁴ an hour at the latter.

## Cause

Each decision moves the integral path by its step, so W is the integral's change over the window in steps. A warming die needs a steady slew of the integral, which biases W by its slope. The flicker corners lie above the window's rate of 244 kHz, so the ring's flicker FM widens W as well.

## Fix

Loss is judged on W less its running mean M, which is updated after every judgement by (W − M)/64, so a steady slew leaves the statistic alone. The totals and the verdict are formed from registers in the two cycles after each quarter end. `loss_sum` is 384, set from the same records: W − M has an rms of 39.7 at the ff mix with the ring noise 6 dB up, and the estimate there is 1.3·10⁻¹² false losses an hour (`doc/pll_ctrl.md`, section 5). The 100 µs tracks with flicker and the ramp at tt, ss and ff keep `lock` high.

The statistics mode first ran one record of 2^20 cycles in one piece. At the ramp the fine code reached its end within about 2 ms, the loop dropped `lock` 21 times and half of each record lay outside track. Each record now joins eight runs of 2^17 cycles in track.
