# Model bandwidth under 2 MHz at ss

The model bench at ss (`signoff sim signoff/fracpll.toml model --corner ss`) printed `bw_mhz = 1.840` against the specification's 2 to 10 MHz, with no peaking. At tt the same bench gave 2.99 MHz. Both come from the noisy `high` run at 6.4 GHz with the budget's sources injected.

The detector error in that run was 4.85 ps rms at ss against 2.28 ps at tt, so the detector's gain K_PD = sqrt(2/π)/σ_t is about half as large. The logic's gain trim (`rtl/pll_trim.sv`) raises α when the mean square of Σbb over 64 cycles lies 25 % above its target, by 1/16 of α once every 2,048 cycles. In the ss run α went from 0.875 LSB at the start of tracking to 0.969 LSB at the end, one step every 8 µs, and was still rising when the run ended. The bandwidth window therefore saw a loop whose calibration had not finished. At tt α stayed at 0.844 LSB, inside the trim's dead band.

No fix is in the model: the figure is printed as measured, and the bench logs when α moves inside the window. The loop reaches its calibrated gain at ss only with a faster trim (larger steps, or shorter blocks while far from the target) or a run that waits for the trim to settle, which at one step every 8 µs would add some 30 µs to the bench's longest run.

The logic's gain calibration was then changed to correlate a seeded DTC dither with `bb`. With it the same bench at ss gave `bw_mhz = 3.590`, with α rising from 0.875 to 3.156 LSB inside the bandwidth window, so the calibration had still not settled when the window was read.
