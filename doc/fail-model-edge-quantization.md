# Divider edges quantized to the time step

In the first held run of the model (loop filter and LMS held, DTC gain exact), the detector skew should have been constant. It rose by 0.19 ps a reference cycle and fell back by 2.9 ps about every 16 cycles, a sawtooth as large as the 3.1 ps time step.

The `adc_bridge` that clocks the divider fires at the first accepted time point past the ring's mid-swing crossing. The ring period is 50 time steps, so the crossing drifts slowly through the step grid and the divider edge follows it. A second `adc_bridge` that fed `div` back to the sense flop added the same error again.

Both Verilog-A modules now call `$bound_step` so that a time point lands 0.01 ps after every ring, `ckref`, `ckr` and `ckdtc` crossing. This adds about 7 % more time points. The sense flop samples the divider's own digital output, so `div` is not converted back from its analog ramp. The held run then shows a skew that is constant to 0.01 ps.
