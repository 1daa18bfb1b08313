# Model time steps spent on edge markers

The fitted model deck first placed its detector edges with two `dac_bridge` markers, one on `div` and one on the sense flop's clock, each with a 2 ps ramp, so that a crossing could be interpolated exactly. A 200-cycle run at N = 25.6 took 5.6 time points a DCO cycle, where the ring alone needs two (one just after each mid-swing crossing).

Every ramp of a `dac_bridge` sets two breakpoints, and ngspice restarts its step after each one with a short step that then doubles. Four breakpoints a reference cycle cost about 40 time points. With the markers removed the same run took 4.1 points a cycle and about 20 % less CPU time. Events of the XSPICE divider cells cost no time points: the ring's own points carry them.

The skew is now taken from records the run writes anyway. The DTC model writes its delay as a voltage (`tdtc`), held from one `ckr` edge to the next, so the `ckdtc` edge is the reference edge plus that delay. The divider edge is the ring edge that the phase record gives plus the fixed delay of the adc bridge, the four cells and the output buffer. A test run with both methods agreed within 0.07 ps, the step of the adc bridge's firing.
