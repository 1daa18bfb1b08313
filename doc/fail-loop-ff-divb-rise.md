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
The sense amplifier's input nodes carry 0.3 fF each and its tail 0.5 fF (both times `kcap`, commits 2abd63d and 07bd6e3), where inner nodes had fallen 0.28 V or more within one 3.125 ps step. With them the ff bench runs every deck at 50 steps a DCO period, as at tt and ss, and the step table of `benches/loop.py` is empty. The runs that chose the capacitors and the loop runs on them are given in the last two sections.

Before the capacitors, the ff bench ran every deck at 78 steps a period. At 78 steps it ran through with this divider on commit 466b2ce
(`signoff sim signoff/fracpll.toml loop --corner ff -j 1 --out build/det/loop_ff78`). The
whole transistor core (schematic) counted every cycle of its ten against the program and its
error fell from 20.5 to 15.1 ps. The settling run (fitted behavioural ring and divider,
transistor detector) held 3.234 ps of error over its last 32 cycles with `bb` at 65.6 % ones,
its record decays from the 20.4 ps step to within 3.4 ps of zero in 28 cycles and then
alternates in sign, and the agreement with the model reads 6.44 %. The bench took 36.2 CPU
minutes.

## Later check at 50 steps

With every deck at 50 steps a period at ff on commit ef658b9 (a scratch copy with the step table emptied, `signoff sim signoff/fracpll.toml loop --corner ff`, one worker), the bench stopped in its first detector zero run (`settle_zero/calibrate`) with "timestep too small" at 2.556 ns on node `refin`. The same copy with `rshunt=1e12` added to the decks' options stopped at the same time and node, so a leak to ground at every node does not carry the run through. At 50 steps the ring points at ff also needed their half-step rerun. The bench kept 78 steps at ff.

## Keepers at 50 steps (not kept)

A copy of commit 99876db was given a keeper pair in the detector, `Nkpd xdiv rst vss` and `Nkpb xbar set vss` (nmos_lvt, l = 20 nm, one fin each, gates from the opposite side's buffered outputs), so that the losing side's input node is held at ground once the latch has decided. Its `bbpd` bench at tt, ss and ff (`signoff sim signoff/fracpll.toml bbpd --corner tt,ss,ff -j 1`, schematic) met every row, with the zero points moved by 0.05 to 0.12 ps and the detector's power up by 10 to 11 %.

With the step table emptied (`signoff sim signoff/fracpll.toml loop --corner ff -j 1`, schematic), the calibrate run that had stopped at 2.556 ns went through, but two runs still stopped with "timestep too small". The first bisection run of the settling zero point stopped at 5.210 ns, with `div` crossing 6.7 ps after `ckdtc`: the isolated `xdiv` had risen with the clock to 0.79 V and fell to 0.42 V within one step as the `div` device turned on, before the latch decided, so the keepers were still off. The transistor run stopped at 43.83 ns in an evaluation with `div` low, where `xbar` and the tail moved by 0.2 to 0.4 V within one 3.125 ps step. A tail of three fins in place of four carried the transistor run and four bisection runs through, but the fifth stopped at 5.207 ns in the same way.

The keepers therefore remove the stop after the decision but not the one inside the evaluation, and the loop at ff still needed 78 steps a period. With the keepers and 78 steps the ff bench met every row (hold error 3.109 ps with `bb` taking both signs, 0.18 ppm). The keepers were not kept, because they bought no step count.

## Circuits tried on the zero deck

The stops were reproduced outside the bench on the deck of the first detector zero run of the ff bench at 50 steps (`settle_zero/calibrate/zero.sp` of `signoff sim signoff/fracpll.toml loop --corner ff -j 1 --out build/base_ff50`, on commit 2632ce6 with the step table emptied, which stopped there at 2.556 ns and in its transistor held run at 9.951 ns). Each variant of the detector replaced the subcircuit in that deck's cell netlist, and the judged `div` edge was moved so that the skew ran from about 1 to 24 ps in 1 ps steps, 23 runs of about 3 s each (scratch runs in `build/exp`, schematic). The counts of runs that stopped are given in the next table.

| Detector | Runs stopped of 23 |
|---|---|
| as before | 21 |
| keeper pair of the last section | 7 |
| each input node pulled to vdd through two series one-fin pmos, gated by its own buffered output and its own input | 15 |
| 10 kΩ (× `kres`) into the tail's gate | 22 |
| the pull-ups and the tail resistor together | 11 |
| 0.1 fF (× `kcap`) on each input node | 1 |
| 0.2, 0.3 or 0.5 fF on each input node | 0 |

The pull-ups hold the losing input node at vdd, but it still falls within one step when its input rises late. The resistor slows the tail, but the input nodes remain. The one stop with 0.1 fF came after the decision, when `div` fell and `divb` rose.

A finer sweep of runs 0.35 ps apart, 81 runs from −0.1 to 28.1 ps with 0.2 fF and 86 from −2.7 to 27.8 ps with 0.3 and 0.5 fF, stopped 4, 1 and 2 times. Every stop with 0.3 and 0.5 fF came at the `ckdtc` edge itself, with `div` some 2 ps ahead of the clock and `divb` still high and falling, where the tail fell 0.28 V in one step. Around that edge a sweep of 71 runs 0.1 ps apart (skew −2.7 to 4.8 ps) gave the counts in the next table, all with 0.3 fF on each input node.

| Added to 0.3 fF on each input node | Runs stopped of 71 |
|---|---|
| nothing | 4 |
| a three-fin tail in place of four | 10 |
| 0.3 fF on `setn` and `rstn` | 8 |
| the keeper pair | 8 |
| 0.3 fF on `div` and `divb` inside the detector | 5 |
| 0.5 fF on the tail | 0 |

With 0.5 fF on the tail the finer sweep of 86 runs went through as well, and so did the transistor held run of `build/base_ff50` (64.5 ns) and the settling run described next (296 ns).

The capacitors do not spread the edges over several steps. Taken as the largest change over one 3.125 ps step, the input node's steepest fall in the judged cycle of one run (skew −0.5 ps) was 0.42 V without the capacitors and 0.36 V with all three, and the tail's was about 0.30 V in both. The runs converge with the capacitors all the same. Why the added charge lets ngspice converge at those steps was not found.

## Loop runs with the capacitors

With 0.3 fF on each input node alone (commit 2abd63d, the step table emptied, `signoff sim signoff/fracpll.toml loop --corner ff -j 1 --out build/loop_ff50`, schematic), the detector zero runs, both held runs and the transistor run went through at 50 steps, and the transistor core counted every one of its ten cycles against the program. The settling run stopped at 147.79 ns, at a `ckdtc` edge that found `div` rising and `divb` falling, the case that the tail capacitor then removed.

With both capacitors (commit 07bd6e3, the step table emptied, `signoff sim signoff/fracpll.toml loop --corner ff -j 1 --out build/loop_ff50b` with two workers, schematic) every deck of the ff bench ran through at 50 steps a period and every row was met. The settling run held 3.732 ps of error over its last 32 cycles (mean −1.261 ps, ripple 1.739 ps) with `bb` at 65.6 % ones and no sign errors, a frequency error of 12.49 ppm and 17 cycles to settle. Read from its waveform, `bb` was 1 in 21 cycles of the hold window, at skews of 2.68 to 6.04 ps, and 0 in 11, at 5.99 to 7.73 ps, about the zero point of 6.06 ps from the bench's short deck and 6.41 ps with the settling drive. The transistor core counted every one of its ten cycles against the program, its error fell from 21.56 to 16.91 ps with `bb` at 0 throughout, and the analog core drew 1.001 mW. The agreement with the model reads 6.85 %. At 78 steps and without the capacitors the bench had held 3.11 ps and 0.18 ppm (`build/settle_divb`, above). The bench printed 9.10 CPU minutes, but it took 19 ring points from equal decks of the two runs before it, so that figure is not its full cost.
