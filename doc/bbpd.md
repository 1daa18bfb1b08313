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

`benches/bbpd.sp` drives `ckdtc` from a 20 ps edge through 200 Ω into a one-fin inverter, the size of the DTC's output stage. `div` and `divb` are complementary 20 ps ramps through 200 Ω, and `ckr` comes from a third inverter. `bb` drives 1 fF, and every net between blocks carries `cwire`. Each run covers two reference cycles. The first sets the latch, and the second is judged from `bb` after the second `ckr` edge.

The zero-decision skew is found by a fixed 12-step bisection over ±20 ps of programmed skew, which leaves a bracket of 0.01 ps. The printed s0 is the mean of the skews measured at the pins in the two runs that bound the bracket. The polarity check then requires `bb` = 1 at s0 − 1 ps from a latch holding 0, and `bb` = 0 at s0 + 1 ps from a latch holding 1. The decision time is taken with a DC input of ±1 mV about vdd/2, in each direction from the opposite stored state, from `ckdtc` at mid-rail to the latch output at mid-rail, and the larger is printed. Power is the average supply current of the detector over two cycles in which `bb` toggles.

A run takes 70 to 100 s on one core. A lost edge, a bracket that does not hold, a wrong decision or a missing latch transition ends ngspice with exit code 1 and prints no figures.

## 5. Results

The figures below come from the schematic, run with `signoff sim signoff/fracpll.toml bbpd --corner C`, with `--at temp=-40` for ss cold and `--at temp=125 --at vdd=0.665` for ff hot.

| Corner | vdd (V) | T (°C) | s0 (ps) | polarity_ok | 1 mV decision (ps) | Power (mW) | ckdtc 20 to 80 % (ps) |
|---|---|---|---|---|---|---|---|
| tt | 0.700 | 25 | 9.306 | 1 | 56.7 | 0.00045 | 10.5 |
| ss | 0.665 | 125 | 13.598 | 1 | 76.7 | 0.00045 | 14.4 |
| ff | 0.735 | −40 | 7.076 | 1 | 42.2 | 0.00051 | 8.4 |
| ss | 0.665 | −40 | 10.948 | 1 | 79.5 | 0.00039 | 10.3 |
| ff | 0.665 | 125 | 10.355 | 1 | 53.2 | 0.00051 | 11.1 |

The zero-decision skew grows with a slower `ckdtc` edge, so the value that the loop compares against must come from this bench run at the loop's own corner. The time step is held at 1 ps. At tt a 0.5 ps step moves s0 by 0.006 ps. Input noise, offset under mismatch and the doubled wire load were not run.
