# pll_ctrl: wrap steps while the LMS is frozen near an integer

## What was seen

In `make logic`, the drift case at N = 24 + 16/65536 with `g` 10 % above its true value reads a largest skew of 22.5 ps after lock, against the 20 ps of the integer case. At 24 + 0 and 24 + 1/65536 the skew stays under 9 ps.

## Cause

The LMS is frozen while `frac` is within 64/65536 of an integer, because the accumulator's period then exceeds 1024 cycles and the update would integrate the integral path's drift. `g` therefore keeps its preset. At 16/65536 the accumulator wraps every 4096 cycles, and each wrap puts the gain error times one DCO period (16.6 ps here) on the detector, which the loop then removes. With a preset from another corner the step can reach most of a period.

## Status

Not fixed. The wrap-window update that the LMS uses for slow fractions (8 cycles on either side of each wrap, balanced weights) would train `g` here without integrating the drift, but below 64/65536 the LMS stays frozen as the design requires, and the change was not made. The case stays in as a listed miss.
