# Model comparison paired with the wrong divider edge

The first comparison of the noise-free model with the transistor loop at tt (`python3 benches/loop_agreement.py build/loop/final/spec/loop/tt`, against the 72-cycle run) gave `step_err_pct` = 32.7 %. The two error trajectories fell together for 23 cycles, and then the model's kept falling at about 1 ps a cycle to −17 ps at cycle 40 with `bb` at 0 in every cycle.

The model's skew was taken as t(ring edge nearest `ckdtc` + 150 ps) − t(`ckdtc`), which is the divider's own edge only while the skew is under half a ring period. The held runs that set the model's step used the same skew. A rerun of the model's last run with the divider and detector events listed showed the divider's rising edge 1.59 ns after `ckdtc`, ten ring periods away. The detector therefore decided late in every cycle, the loop slewed at its full proportional rate, and the nearest ring edge moved through the zero point and on, as a locked loop's would. The first 23 cycles agreed only because the transistor loop slews at the same rate while its error is large.

The deck now lists the rising edges of `div` with `eprint`, which costs no time points, and every `ckdtc` edge is paired with the nearest of them, its time taken from the ring edge that made it. The held runs move the reference and the reset release together, and the start is found by the secant method after a 0.3 ns probe, because the ring runs at its reset band until the band write and a later start therefore lowers the skew by only 0.68 of the move at tt. With the fit of the first comparison unchanged, the model then started at 19.7 ps and crossed zero at cycle 25 against the transistors' 23, and `step_err_pct` read 8.0 %.
