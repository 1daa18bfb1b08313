# Settled loop stepped coarsely by the gain calibration

## What was seen

With the quieter DTC buffer of `doc/fail-budget-dtc-noise.md` (attempt 2), the model bench at ff read no bandwidth and no peaking in the sign-off run on commit 369d881. The gain calibration had settled, and then moved `alpha` from 25/32 to 22/32 LSB at cycle 11,627, a step of 1/8 inside the 3,072-cycle bandwidth window, so the window was refused. The quieter DTC was taken out for this reason.

The same happens in the logic bench. With the ff mix's detector-side noise 6 dB down (0.36 ps rms, below the 0.42 ps of the quieter DTC with the detector), a cold start at N = 25.6 took one to four steps of 1/8 after the calibration had settled in 5 of 9 noise seeds (`logic_bench settle` with `LOGIC_SEED` 20261 and 301 to 308, scratch runs on commit 71f0b1a's logic), at any time up to the end of the 197 µs runs.

## Cause

A long window reads the loop gain from 2,048 decisions, and its reading carries 11 to 17 % of rms noise at the design points (ρ of 0.13 to 0.2 with a standard deviation of about 0.022, `doc/pll_ctrl.md`). The long windows stepped by 1/8 whenever one reading lay more than 25 % from the target, so a settled loop took a step of 1/8 every few windows on noise alone. Nothing in the step rule told a settled loop from one that had just left its start. The quieter DTC only made such a step land in the model's window in the one run that counted.

## Fix

The calibration now remembers that a long window has found the gain within 25 %. After that, a step of 1/8 needs two long windows in a row outside 25 % on the same side, and a single such window steps by 1/32 towards it. A real change of the loop gain of more than 25 % is still followed by steps of 1/8 from its second window on. The short windows and the first long windows are unchanged, so the lock sequence is the same. Over the same nine seeds the calibration took no step of 1/8 after settling, and `alpha` stayed within 16 to 21 (1/32 LSB) against the 19 to 20 that puts f_c at its target for the loop's own σ_t.

The model's bandwidth window was made robust as well. It opens at the first settled long window, and if a step of 1/8 falls inside it, it opens afresh at the next settled long window after that step. A window never holds a coarse step, and a run with no whole settled window still leaves the bandwidth unmeasured.

The logic bench's case `ff quiet mix N=25.6` checks lock by 20 µs, the settling by cycle 16,384 with no step of 1/8 after it to cycle 49,152, and `alpha` within 25 % of the value for the target f_c.
