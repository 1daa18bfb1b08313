# Impulse sensitivity biased by the ring's start-up drift

## What was seen

The first kick transient settled for 2 ns and kicked every four cycles. Nearly every kick on every node appeared to advance the ring, by −0.8 to −2.5 ps/fC, so the sensitivity had a large negative mean and no sign of the delay that a charge on a falling node must cause.

## Cause

The ring's period was still falling by about 0.23 ps a cycle at 2 ns, as the band plates settle with their 1.15 ns time constant. With four cycles between kicks only one settled edge remained between kicks, so the fit took its period from the drifting start alone, and every kick's step absorbed four cycles of the period error.

## Fix

The transient settles for 6 ns, kicks come five cycles apart so that every kick keeps two settled edges before the next, and the fit has a small quadratic term for what is left of the drift. The sensitivity then swings between about +1.2 and −1.2 ps/fC on each node, positive on the falling edge and negative on the rising one, and the fit residual is 1 fs rms.
