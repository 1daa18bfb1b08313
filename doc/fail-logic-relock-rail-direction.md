# pll_ctrl: a relock that hopped toward a rail found while the phase slipped

## What was seen

The first relock design stepped one band toward whichever end the fine integral had railed at, in track or in acquire, and then ran the FLL from `fb` 512. In the logic bench's supply steps at the budget mixes (a scratch run of `logic_bench relock` on the working tree before commit b2a6588, behavioural loop with the real logic), the +4.5 % frequency step at tt and at ff ended in `cal_fail`. At tt the DCO was fast, which needs a lower band, but the integral had railed at 1023 in acquire, so the relock hopped from band 96 up to 97. The FLL counted the error, hopped back to 96 and then to 95, and the next hop it needed was its third, so the sequencer failed with `fail_cause` 2. The −4.5 % step at tt never relocked in the run, and the trace showed the integral at ×128 moving away from the side the count asked for.

## Cause

After a step of more than about 1 % the phase slips by a large part of a DCO cycle every reference cycle. The detector samples the level of `div`, so the decisions carry no frequency information while the phase slips, and the integral at ×128 random-walks in steps of a few LSB until it rails at either end. Only a rail found in track, where the loop was following a slow drift until the bank ran out, gives the direction of the band step.

## Fix

A relock from a rail found in track still starts one band toward the rail with `fb` 512. A relock from a rail in acquire or in the LMS gears, or from a count slip, enters the FLL at the integral's own code, so the first window's count sets the direction. A close at a code outside 192 to 832 is taken as a hop toward that end, so the FLL never closes on a railed code. The relock's hops are bounded by the window limit of 15 and by the band ends, not by the three hops of a cold start, because a supply step of 3 % can need three hops. With this change, in a scratch run on the same tree, the ±4.5 % steps at tt, ss and ff relocked in 13.97 to 18.65 µs, which the fixes in `doc/fail-logic-relock-clipped-step.md` and `doc/fail-logic-slip-top-gear.md` then shortened.
