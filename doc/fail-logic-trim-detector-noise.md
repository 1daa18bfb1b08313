# pll_ctrl: block-statistic trim lost the bandwidth under detector-side noise

## What was seen

The trim held the mean square of Σ(2bb − 1) over 64-cycle blocks at 416, a target set in the logic bench with ring noise alone. In the fitted model at ss (`signoff sim signoff/fracpll.toml model --corner ss`) it set α·K_DCO to 0.27 MHz and the measured f_3dB was 1.84 MHz, below the specification's 2 MHz. At tt the same run gave 2.99 MHz.

## Cause

At the slow corner the DTC adds 3.6 ps rms an edge of white noise on the detector side, against a ring of −82.9 dBc/Hz at 1 MHz. At the same bandwidth `bb` is then closer to white, and the block statistic no longer measures the loop gain. The budget's design points for 4.5 MHz (`doc/budget.md` section 2) give block statistics of 266, 116 and 408 at tt, ss and ff, and lag-1 autocorrelations of 0.28, 0.15 and 0.39, so no single target of either holds over the corners.

## Fix

The calibration now measures the detector gain itself. A seeded dither of ±n DTC codes is added to `d`, and `bb` is correlated with the dither's sign, paired two edges back as the LMS pairs `a`. The correlation ρ equals K_PD·δ for a dither δ, so ρ·α·K_DCO·g/n is 2π·f_c whatever sets σ_t, and a servo steps `alpha` and `beta` until that product meets `trim_target`. In the logic bench (`make logic`) the budget's noise mixes at tt, ss and ff then trimmed to 4.47, 4.53 and 4.32 MHz, with α·K_DCO of 351, 754 and 195 kHz against the budget's 327, 670 and 186 kHz.
