# Model phase scattered by the band write

At ss the model comparison (`python3 benches/loop_agreement.py build/loop/final/spec/loop/ss`) could not set the model's start in eight held runs. Starts 1.7 to 5.6 ps apart gave first errors that scattered by up to 5 ps around the expected line, while each run's errors were flat to 0.3 ps. A scan of the start in 1 ps steps with the same fit gave 21.44, 21.88, 27.53, 23.20 and 20.93 ps.

The ring model counted a code line as set once it crossed mid-rail, so the band write (from reset band 64 to the loop's band, 2.5 to 6.4 GHz at ss) stepped the frequency in the middle of the line's 20 ps edge, between time points. The trapezoidal integral of the frequency then took a share of the step that depended on where the time points fell, and the points moved with the start.

Every code line now counts in proportion to its level, and the ring takes steps of 1 ps while a band line is between its rails. The same scan then fell smoothly by 0.40 ps a ps (19.09 to 15.52 ps over 9 ps), and the start at ss was set in four held runs. The short steps cost time points only at band writes.
