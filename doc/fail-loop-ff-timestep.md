# Transistor loop stops at the fast corner

## Seen
At ff the loop bench's first held run (`signoff sim signoff/fracpll.toml loop --corner ff`,
schematic, cb 43) stopped with "timestep too small" at 4.191 ns, with a step of 4e-24 s and no
cause recorded. With the register bus and the 1 GHz write burst the same stop came at 7.285 ns.
The stop moved to 3.461 ns at −39 °C, to 7.278 ns with the trapezoidal damping `xmu` at 0.49 and
to 11.138 ns at 0.45. It did not come within 9 ns with a 1 ps step, within 14 ns with a 2 ps
step, or within 14 ns with `xmu` at 0.4, at −40 °C and at −39 °C. Earlier trials with 50 to 54
steps a period, gmin, rshunt, trtol, slower logic edges and no `div` input to the logic all
stopped.

## Cause
All five stops with the register bus were read from their saved node voltages, and each comes
as `divb` rises through about 0.5 V while `div` is low and `ckdtc` is high. In each the detector's clock had risen in the 1.25 ns of each division cycle in which the
divider holds both `div` and `divb` low (the last cell's two outputs come from different
flops). Its sense amplifier then had no input current, so `setn`, `rstn` and both input drain
nodes stayed undecided and floating at 0.766 to 0.77 V, above vdd, and the tail sat at 0 V.
When `divb` rises the amplifier starts to regenerate from that balanced, floating state, and at
the 3.125 ps step (50 a DCO period) the undamped trapezoidal rule fails to converge there. The
time of the stop follows the start-up phase of the divider against the reference, not the logic.
Before lock the detector meets this window in many cycles, and the 1 GHz write burst meets it
several times.

In the circuit the undecided detector keeps its last decision and decides late, which is harmless
before lock. It stays a property of the divider and detector pair: the pair is not complementary,
and the detector has no defined input for 1.25 ns of each cycle.

## Fix
In the bench. At ff every deck of the loop bench (DCO search, held run and loop run) takes 78
steps a DCO period (2.0 ps) in place of 50, so the search and the loop see the same ring. Damping
the trapezoidal rule instead (`xmu` = 0.4) let the held run through but stopped a search run at
band 63, and it raised the simulated ring frequency at fixed codes by 0.8 %, so it was dropped.
tt and ss keep 50 steps a period. With 78 steps the ff bench ran its searches, held run and a
72-cycle loop run through and locked (`signoff sim signoff/fracpll.toml loop --corner tt,ss,ff -j 3
--out build/loop/final`, 3.34 ps hold error). The finer step costs about half as much CPU time
again at ff, and that run took 45 CPU minutes.

`divb` is now the complement of `div`, taken through an inverter in `divsync`, so the both-low
window is gone (`fail-bbpd-both-low-window.md`). The ff bench still stops at 50 steps a period,
now where `divb` rises while `ckdtc` is high (`fail-loop-ff-divb-rise.md`). With 0.3 fF on each input node of the detector and 0.5 fF on its tail, every deck at ff runs at 50 steps a period again (commit 639731a).
