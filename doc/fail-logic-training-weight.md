# pll_ctrl: LMS gears repeated by the training weight

## What was seen

With the training shift extended to slow fractions, a scratch run of the logic bench at ss and N = 25 + 1/64 reached track only at 23.2 µs: every LMS gear was repeated, and at μ = 1024 `g` swung between 144 and 208 codes around its value of 184. In the bench's run with its own seeds, the cold start at ss, N = 25 + 1/64, seed 3 had its flag at 17.3 µs but `g` drifted beyond 2 % of its final value in track until 31.7 µs.

## Cause

The shift and the wrap updates weighted each decision by ±½, so an update moved `g` by μ/512 codes. The regular update's weight a − ā averages ¼ in size, and the gear's repeat threshold of μ/64 codes was set for that. With a shifted or wrap update in most cycles, the random walk of `g` over a 192-cycle gear, about 2·√192 codes at μ = 1024, exceeded the threshold, so the gears repeated until their limit, and at μ = 64 in track the wrap updates let `g` wander by more than 2 % at ss, where a code is 0.5 % of `g`.

## Fix

Both weights are ±¼. The gears now repeat only while `g` still moves, the ss case at 25 + 1/64 reaches track by 18.9 µs over the bench's four seeds, and over the bench's four seeds at ss and N = 25 + 1/64 the lock time is at most 16.9 µs on commit 9972d40.
