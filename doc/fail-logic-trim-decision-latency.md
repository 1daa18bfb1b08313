# Calibration read as settled too early after the window decision went sequential

## Seen
The first version of the gain calibration with its window decision on the shift-add unit wrote the window sum `rho_sum` at the window end, as before, and the new `alpha` and `beta` 160 cycles later. The logic bench (`bash tb/run_logic.sh`, behavioural loop with the real logic) then reported 244 passed and 2 failed. The case `ff quiet mix N=25.6` read the calibration as settled at 24.52 µs, followed by 5 coarse steps, and its `alpha` at 18 to 26 (1/32 LSB) against 19.0. Over the seeds 20261 and 301 to 305 (`LOGIC_SEED`, `logic_bench settle`) every run failed the settling check with 1 to 5 coarse steps, while the design before the change passed all six.

## Cause
The bench finds the calibration's updates as the cycles where `rho` or `alpha` change, and reads as settled the first update that comes at least 2040 cycles after the one before it and moves `alpha` by 1/32 or less. With `rho` and `alpha` apart by 160 cycles, each window gave two updates. The change of `rho` at the end of the first long window came 2048 − 160 cycles after the previous `alpha` step, and the one after it moved `alpha` not at all, so the bench took the calibration as settled while it was still taking the steps of 1/8 that the first long windows are meant to take. The calibration itself was unchanged: a scratch testbench that ran the old and the new `pll_trim` side by side, the new one with `bb` one edge later, saw identical `alpha`, `beta` and `rho_sum` 161 cycles apart in 60 runs of 40,000 cycles with random fields and decision rates (976 changes of `alpha`).

## Fix
The window's sum is held in its own register from the window end, feeds the unit from there, and is copied to `rho_sum` on the cycle that writes `alpha` and `beta`, so the observation moves with the decision that it made, as before. The case then passed, settled at 57.93 µs with no coarse step after it, and the bench reported 246 passed.
