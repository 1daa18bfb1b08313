# Model bandwidth read while the gain calibration still moved

The model bench read `bw_mhz` and `peaking_db` from the noisy `high` run over a window that opened 256 cycles after tracking started and ran to the end of the run (11,600 cycles). The logic's gain calibration (`pll_trim`) was still stepping `alpha` inside that window at every corner: from 0.844 to 1.094 LSB at tt, 0.875 to 3.156 LSB at ss and 0.969 to 0.813 LSB at ff (`signoff sim signoff/fracpll.toml model --corner C`, model). The figures (3.13, 3.59 and 4.74 MHz) therefore averaged a loop whose gain changed by up to a factor of 3.6, and the noise budget with each corner's final gain gave 4.21, 5.90 and 5.23 MHz.

The calibration takes three windows of 1,024 decisions with steps of up to a factor of 2, then windows of 2,048 decisions that step by 1/8 while the measured loop gain lies more than 25 % from its target and by 1/32 inside that. Read over the same records between its steps, where `alpha` was constant, the loop behaved as the budget predicts for that gain: with the detector error measured in the window, the linearised loop gave 3.26, 3.42 and 4.30 MHz at tt for 0.875, 0.969 and 1.094 LSB, against 3.23, 3.66 and 4.21 MHz from the budget. Each stretch held only 1,024 to 2,048 cycles, so the spectral estimate from the injected noise scattered by 10 to 35 % around those values.

The bandwidth window now opens at the first window end of 2,048 decisions at which the calibration takes a step of 1/32 or less (that is, finds the loop gain within 25 % of its target), and lasts 3,072 cycles. A coarse step inside the window refuses the figure. The `high` run is 17,408 cycles long so that a calibration which settles by cycle 14,336 still leaves a whole window. Inside the window, `bw_mhz` and `peaking_db` come from the linearised loop with K_PD = sqrt(2/π)/σ_t, where σ_t is the rms detector error that the model measured over the window, and with `alpha`, `beta` and K_DCO read from the run. The measured noise transfer over the same window must give an f_3dB within a factor of 1.4 of that figure, and the reference tone gives a second check at f_ref/60.

With this window the runs `signoff sim signoff/fracpll.toml model --corner C --out build/modelcost/C` (model) gave 4.45, 4.03 and 5.34 MHz with 1.34, 1.46 and 1.17 dB of peaking at tt, ss and ff, against 4.68, 4.12 and 5.81 MHz with 1.30, 1.44 and 1.11 dB from the budget at the same gains. The calibration settled 36 to 38 µs after reset. The earlier window read 3.50, 2.91 and 4.82 MHz on the same records.
