# bbpd: bang-bang phase detector

## 1. Design

The detector is a StrongARM sense amplifier clocked by `ckdtc`. It compares `div` with `divb` on the rising edge of `ckdtc`, and each output drives one minimum inverter into a NOR SR latch. The amplifier precharges while `ckdtc` is low, and the latch holds the decision through the precharge until the next evaluation. A static master-slave flop clocked by the rising edge of `ckr` retimes the latch onto `bb`, which the control logic samples at a later `ckr` edge.

`bb` is high when the divider edge came first, that is when `div` is already high as `ckdtc` rises. The skew is defined as s = t(`div` rising through vdd/2) − t(`ckdtc` rising through vdd/2). `bb` is therefore 1 for s below the zero-decision skew s0 and 0 above it. The amplifier decides some picoseconds after the clock crosses mid-rail, so s0 is positive. It only moves the lock point, and the loop measures its hold error against it.

The subcircuit has 41 devices. Every device is lvt at 20 nm, and the input pair and the tail have 4 fins each.

## 2. Ports

The ports are listed below in SPICE order.

| Port | Direction | Function |
|---|---|---|
| `ckdtc` | in | delayed reference, rising edge evaluates |
| `div` | in | divider output |
| `divb` | in | complement of `div` |
| `ckr` | in | inverted reference, rising edge retimes |
| `bb` | out | decision, high when `div` came first |
| `vdd` | supply | |
| `vss` | supply | |

## 3. Timing

The reference edge is at t = 0 (mod 4 ns), and `ckdtc` rises between 0.05 and 0.35 ns. For a 1 mV input the latch output crosses mid-rail within 80 ps of the `ckdtc` edge at every corner that was run. `ckr` rises at 2 ns and `bb` changes shortly after it. `bb` is stable from then until the next `ckr` rising edge.

## 4. Testbench

`benches/bbpd.sp` holds two detectors, each with its own clock buffers and supply, and bisects both in the same runs. The first sees exactly complementary inputs and the second sees the divider's own output stage. For each detector `ckdtc` comes from a 20 ps edge through 200 Ω into a one-fin inverter, the size of the DTC's output stage, and `ckr` from a two-fin inverter. `bb` drives 1 fF, and every net between blocks carries `cwire`.

The first detector's `div` and `divb` are complementary 20 ps ramps through 200 Ω. The second detector's inputs come from a `div23` cell wired as the last cell of the chain (modulus input and program bit high, as at moduli 25 and 26), with `divsync` and 0.5 fF of logic input on `div`. Its clock `ck3` is the output of a one-fin and a two-fin inverter, the stage that drives it in the chain, clocked every 4/3 ns, so the cell divides by 3 and its edges come every 4 ns. In this drive `divb` falls some picoseconds before `div` rises and both sit low in between, as in the loop. The second detector's skew is taken from the pair's edge, midway between `div` rising and `divb` falling, which is the definition that the loop bench uses.

The cell has no DC solution, so every run starts from zero with `uic`. Each run covers two reference cycles for the first detector. The first sets the latch (pre), and the second is judged from `bb` after the second `ckr` edge. The second detector's latch is set before its judged edge by a decision at a static input (`div` high for a latch holding 1, `divb` high for a latch holding 0), and its retimer reads the latch 0.3 ns before and 1.8 ns after the judged edge. A first run finds the divider's judged edge (near 4.19 ns), and every later run places the second detector's clock against it.

The zero-decision skews are found by fixed 12-step bisections of the programmed skew, over −20 to +20 ps for the complementary drive and −10 to +40 ps for the divider drive, which leave brackets of 0.01 ps. A printed zero point is the mean of the skews measured at the pins in the two runs that bound its bracket. The polarity check then requires, for both detectors, `bb` = 1 at s0 − 1 ps from a latch holding 0, and `bb` = 0 at s0 + 1 ps from a latch holding 1. The decision time is taken on the first detector with a DC input of ±1 mV about vdd/2, in each direction from the opposite stored state, from `ckdtc` at mid-rail to the latch output at mid-rail, and the larger is printed. Power is the average supply current of the first detector over two cycles in which `bb` toggles.

The printed figures are given in the next table.

| Figure | Content |
|---|---|
| `zero_skew_ps` | zero-decision skew with the divider drive, the loop's reference point |
| `zero_skew_comp_ps` | zero-decision skew with the complementary drive |
| `zero_shift_ps` | `zero_skew_ps` − `zero_skew_comp_ps` |
| `divb_lead_ps` | t(`div` rising) − t(`divb` falling) at the divider's judged edge |
| `polarity_ok` | 1 when both detectors pass the polarity check |
| `resolve_ps` | decision time on a 1 mV input |
| `power_mw` | detector power |

A run takes about 4 minutes on one core. A lost edge, a divider edge outside 4.0 to 4.5 ns, a latch that was not set, a bracket that does not hold, a wrong decision or a missing latch transition ends ngspice with exit code 1 and prints no figures.

## 5. Results

The figures below come from the schematic, run with `signoff sim signoff/fracpll.toml bbpd --corner C`.

| Corner | vdd (V) | T (°C) | s0, divider (ps) | s0, complementary (ps) | Shift (ps) | divb lead (ps) | polarity_ok | 1 mV decision (ps) | Power (mW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.700 | 25 | 12.491 | 9.307 | 3.185 | 9.42 | 1 | 56.7 | 0.00040 |
| ss | 0.665 | 125 | 19.180 | 13.598 | 5.582 | 13.40 | 1 | 76.7 | 0.00040 |
| ff | 0.735 | −40 | 8.929 | 7.076 | 1.853 | 6.86 | 1 | 42.2 | 0.00051 |

The zero point with the divider drive lies 1.9 to 5.6 ps above the one with complementary inputs, a little less than half the lead of `divb` on `div` at each corner. The difference `div − divb` already reaches zero once `divb` has fallen, before `div` rises, so the pair acts on the sense amplifier earlier than the midpoint at which its skew is measured. The loop bench measures its hold error against the divider-drive figure at its own corner (`doc/fail-bbpd-divider-zero.md`).

The complementary zero points agree with the earlier runs of the complementary bench alone, which also gave 10.948 ps at ss and −40 °C and 10.355 ps at ff, 125 °C and 0.665 V. The crossing runs of `crossings.md` (X1 to X4) use the divider drive and give 14.79, 13.46, 18.61 and 9.18 ps. The time step is held at 1 ps. At tt a 0.5 ps step moves the complementary s0 by 0.006 ps. Input noise, offset under mismatch and the doubled wire load were not run.
