# Transistor loop at the fast corner with the complementary divb

## Seen
With `divb` taken from `divsync` and the loop bench at 50 steps a DCO period at ff
(`signoff sim signoff/fracpll.toml loop --corner ff -j 1 --out build/det/loop_ff`, schematic),
the held run of the transistor core stopped with "timestep too small" at 1.271 ns, on the first
`div` edge after start-up. With a wire load on the last cell's open `ckout` the same held deck
ran on to 9.951 ns and stopped again (run alone in `build/det/held_probe`, with every node
voltage saved up to the stop). The settling run stopped as well, at 2.67 ns in the first run of
its detector zero point, while `div` fell and `divb` rose with `ckdtc` high.

## Cause
The first stop came from the last cell's `ckout`, which the divider had left open with no wire
load. Its 2-fin driver then switched a node of little more than its own drain capacitance, too
fast for the trapezoidal rule at a 3.125 ps step. The output keeps its `cwire` load now.

The second stop comes at the falling edge of `div`, about 1.5 ns after the rising edge at
moduli 25 and 26, while `ckdtc` is still high. The detector has decided by then, and its input
node on the `divb` side (`xbar`) is isolated and still precharged, at 0.72 V. When `divb` rises,
that node discharges into the tail within one step (0.72 to 0.39 V), `setn` is pushed to
−0.04 V, and the step fails. With the earlier `divb` the inputs never changed while `ckdtc` was
high at these moduli, because that `divb` stayed low until well after `ckdtc` fell. The event is
harmless in the circuit, since the latch holds the decision.

The settling run's divider copy in `benches/loop_settle.py` took `divb` from the last cell's a
flop, so that run kept the both-low window and stopped on the same kind of input swap. It now
takes `divb` from a copy of divsync's inverter on `div`. In its detector zero runs `divb` falls
3.95 and 2.82 ps after `div` at tt and ff, against 4.01 and 2.85 ps in the detector bench, and the
loop bench with it (`signoff sim signoff/fracpll.toml loop --corner tt,ff -j 2 --out
build/settle_divb`, ff at 78 steps) held 3.21 and 3.11 ps with `bb` at 68.8 % ones, 9.13 and
0.18 ppm, no count or sign errors in the ten transistor cycles, and agreement 8.64 and 6.91 %.

## Fix
Not found in the time available. The loop bench keeps 78 steps a DCO period at ff for every deck
and 50 at tt and ss. Slowing the rise of `divb` or holding `xbar` near ground after the decision
are the circuit changes left to try.

At 78 steps a period the ff bench runs through with this divider on commit 466b2ce
(`signoff sim signoff/fracpll.toml loop --corner ff -j 1 --out build/det/loop_ff78`). The
whole transistor core (schematic) counted every cycle of its ten against the program and its
error fell from 20.5 to 15.1 ps. The settling run (fitted behavioural ring and divider,
transistor detector) held 3.234 ps of error over its last 32 cycles with `bb` at 65.6 % ones,
its record decays from the 20.4 ps step to within 3.4 ps of zero in 28 cycles and then
alternates in sign, and the agreement with the model reads 6.44 %. The bench took 36.2 CPU
minutes.

## Later check at 50 steps

With every deck at 50 steps a period at ff on commit ef658b9 (a scratch copy with the step table emptied, `signoff sim signoff/fracpll.toml loop --corner ff`, one worker), the bench stopped in its first detector zero run (`settle_zero/calibrate`) with "timestep too small" at 2.556 ns on node `refin`. The same copy with `rshunt=1e12` added to the decks' options stopped at the same time and node, so a leak to ground at every node does not carry the run through. At 50 steps the ring points at ff also needed their half-step rerun. The bench keeps 78 steps at ff.

## Keepers at 50 steps (not kept)

A copy of commit 99876db was given a keeper pair in the detector, `Nkpd xdiv rst vss` and `Nkpb xbar set vss` (nmos_lvt, l = 20 nm, one fin each, gates from the opposite side's buffered outputs), so that the losing side's input node is held at ground once the latch has decided. Its `bbpd` bench at tt, ss and ff (`signoff sim signoff/fracpll.toml bbpd --corner tt,ss,ff -j 1`, schematic) met every row, with the zero points moved by 0.05 to 0.12 ps and the detector's power up by 10 to 11 %.

With the step table emptied (`signoff sim signoff/fracpll.toml loop --corner ff -j 1`, schematic), the calibrate run that had stopped at 2.556 ns went through, but two runs still stopped with "timestep too small". The first bisection run of the settling zero point stopped at 5.210 ns, with `div` crossing 6.7 ps after `ckdtc`: the isolated `xdiv` had risen with the clock to 0.79 V and fell to 0.42 V within one step as the `div` device turned on, before the latch decided, so the keepers were still off. The transistor run stopped at 43.83 ns in an evaluation with `div` low, where `xbar` and the tail moved by 0.2 to 0.4 V within one 3.125 ps step. A tail of three fins in place of four carried the transistor run and four bisection runs through, but the fifth stopped at 5.207 ns in the same way.

The keepers therefore remove the stop after the decision but not the one inside the evaluation, and the loop at ff still needs 78 steps a period. With the keepers and 78 steps the ff bench met every row (hold error 3.109 ps with `bb` taking both signs, 0.18 ppm). The detector was left as it is, because the change bought no step count. A circuit that keeps the input nodes defined during the evaluation, or a slower `ckdtc` edge at the detector, is left to try.
