# bbpd: bang-bang phase detector

## 1. Design

The detector is a StrongARM sense amplifier clocked by `ckdtc`. It compares `div` with `divb` on the rising edge of `ckdtc`, and each output drives one minimum inverter into a NOR SR latch. The amplifier precharges while `ckdtc` is low, and the latch holds the decision through the precharge until the next evaluation. A static master-slave flop clocked by the rising edge of `ckr` retimes the latch onto `bb`, which the control logic samples at a later `ckr` edge.

`bb` is high when the divider edge came first, that is when `div` is already high as `ckdtc` rises. The skew is defined as s = t(`div` rising through vdd/2) − t(`ckdtc` rising through vdd/2). `bb` is therefore 1 for s below the zero-decision skew s0 and 0 above it. The amplifier decides some picoseconds after the clock crosses mid-rail, so s0 is positive. It only moves the lock point, and the loop measures its hold error against it.

The subcircuit has 41 transistors and three capacitors. Every transistor is lvt at 20 nm, and the input pair and the tail have 4 fins each. The sense amplifier is drawn below, without the precharge devices of `setn` and `rstn`. `npxs` takes its gate from `rstn` and `npxr` from `setn`, and `npxd` and `npxb` take theirs from `ckdtc`.

```
              vdd                            vdd
               |                              |
      npxs ----+                              +---- npxr
               |                              |
             setn                           rstn
               |                              |
      nnxs (gate rstn)               nnxr (gate setn)
               |                              |
   npxd ---- xdiv ---- cind      cinb ---- xbar ---- npxb
               |                              |
      nindv (gate div)               ninbr (gate divb)
               |                              |
               +------------ tail ------------+
                              |  ctlc
                     ntail (gate ckdtc)
                              |
                             vss
```

The devices of the sense amplifier are listed in the next table.

| Device | Drain | Gate | Source | Type | Fins | Role |
|---|---|---|---|---|---|---|
| `Ntail` | `tail` | `ckdtc` | `vss` | nmos_lvt | 4 | tail, evaluates while `ckdtc` is high |
| `Nindv`, `Ninbr` | `xdiv`, `xbar` | `div`, `divb` | `tail` | nmos_lvt | 4 | input pair |
| `Nnxs`, `Nnxr` | `setn`, `rstn` | `rstn`, `setn` | `xdiv`, `xbar` | nmos_lvt | 2 | regeneration |
| `Npxs`, `Npxr` | `setn`, `rstn` | `rstn`, `setn` | `vdd` | pmos_lvt | 2 | regeneration, holds the losing output high |
| `Nprs`, `Nprr` | `setn`, `rstn` | `ckdtc` | `vdd` | pmos_lvt | 1 | output precharge |
| `Npxd`, `Npxb` | `xdiv`, `xbar` | `ckdtc` | `vdd` | pmos_lvt | 1 | input node precharge |
| `Cind`, `Cinb` | `xdiv`, `xbar` | | `vss` | capacitor | 0.3 fF × kcap | input node load |
| `Ctlc` | `tail` | | `vss` | capacitor | 0.5 fF × kcap | tail load |

The three capacitors are there for the transistor loop at 50 time steps a DCO period. At ff (−40 °C) ngspice stopped with "timestep too small" where an inner node of the amplifier fell 0.28 V or more within one 3.125 ps step. An input node whose device turned on against a tail already at ground fell about 0.35 V in one step, and the tail fell 0.28 V in one step at a `ckdtc` edge that found both inputs high. With the capacitors the same edges are only a little slower, but the runs converge, and the loop at ff runs at 50 steps (`fail-loop-ff-divb-rise.md`). They are about two and three wire loads of a net, and the detector's figures move the way they do with doubled wire loads (section 5).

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

The reference edge is at t = 0 (mod 4 ns), and `ckdtc` rises between 0.05 and 0.35 ns. For a 1 mV input the latch output crosses mid-rail within 95 ps of the `ckdtc` edge at every corner, and within 126 ps with doubled wire loads. `ckr` rises at 2 ns and `bb` changes shortly after it. `bb` is stable from then until the next `ckr` rising edge. Near the zero point the decision can still reverse after the latch has first switched. At ss the amplifier's losing side lost its path to the tail once `divb` fell, held about 0.27 V, and the amplifier regenerated the other way some 0.9 ns after `ckdtc` (`fail-bbpd-latch-reversal.md`). The decision is therefore taken from `bb`, after the `ckr` edge, which comes 1.65 to 1.95 ns after `ckdtc` in the loop.

## 4. Testbench

`benches/bbpd.sp` holds two detectors, each with its own clock buffers and supply, and bisects both in the same runs. The first sees exactly complementary inputs and the second sees the divider's own output stage. For each detector `ckdtc` comes from a 20 ps edge through 200 Ω into a one-fin inverter, the size of the DTC's output stage, and `ckr` from a two-fin inverter. `bb` drives 1 fF, and every net between blocks carries `cwire`.

The first detector's `div` and `divb` are complementary 20 ps ramps through 200 Ω. The second detector's inputs come from a `div23` cell wired as the last cell of the chain (modulus input and program bit high, as at moduli 25 and 26), with `divsync` on `div`, which gives `divb` as in the divider, and 0.5 fF of logic input on `div`. Its clock `ck3` is the output of a one-fin and a two-fin inverter, the stage that drives it in the chain, clocked every 4/3 ns, so the cell divides by 3 and its edges come every 4 ns. `div` is high for one cell period (1.33 ns) of each cycle. In this drive `divb` falls a few picoseconds after `div` rises, as in the loop. The second detector's skew is taken from the pair's edge, midway between `div` rising and `divb` falling, which is the definition that the loop bench uses.

The cell has no DC solution, so every run starts from zero with `uic`. Each run covers two reference cycles for the first detector. The first sets the latch (pre), and the second is judged from `bb` after the second `ckr` edge. The second detector's latch is set before its judged edge by a decision at a static input (`div` high for a latch holding 1, `divb` high for a latch holding 0), and its retimer reads the latch 0.3 ns before and 1.8 ns after the judged edge. A first run finds the divider's judged edge (near 4.19 ns) and also serves as the early end of both brackets, and every later run places the second detector's clock against that edge. The first run's clock is placed on a guessed edge, up to 29 ps off at ss with doubled wire loads, so that run is programmed 40 ps before the early end. The bisection starts from −10 ps as before and always leaves that end.

The zero-decision skews are found by fixed 12-step bisections of the programmed skew, over −20 to +20 ps for the complementary drive and −10 to +40 ps for the divider drive, which leave brackets of 0.01 ps. When `bb` is still 1 at the late end of the complementary bracket, that end moves 10 ps later and its run is repeated, up to +40 ps, and the divider figures of the first late-end run are kept. A bracket that holds therefore leaves every run as it was, and the short deck of the model and loop benches (the same runs with 5 bisections) keeps its divider-drive zero point at the nominal load. With the earlier `divb` the short deck read 12.1537, 19.7993 and 8.9785 ps at tt, ss and ff before this change, after it, and after the first run became the early end (schematic, the short deck alone on the cells of `build/det/bbpd_before`, runs `build/det/short_old_C`, `short_w1b_C` and `short_w1c_C`). The last change saves one run of eight and cut the short deck's CPU time from 205 to 211 s to 170 s at tt, from 208 to 214 s to 182 s at ss and from 262 to 270 s to 253 s at ff, on a shared machine. A printed zero point is the mean of the skews measured at the pins in the two runs that bound its bracket. The polarity check then requires, for both detectors, `bb` = 1 at s0 − 1 ps from a latch holding 0, and `bb` = 0 at s0 + 1 ps from a latch holding 1. The decision time is taken on the first detector with a DC input of ±1 mV about vdd/2, in each direction from the opposite stored state, from `ckdtc` at mid-rail to the latch output at mid-rail, and the larger is printed. Power is the average supply current of the first detector over two cycles in which `bb` toggles.

One run clocks the second detector while `div` is low and `divb` high, 1.5 ns after the judged `div` rising edge and so 0.17 ns after `div` falls, inside the cell period in which the earlier `divb` (the last cell's `ckout`) was low as well. Its latch holds 1 from the decision before, and `ckr` rises 1.8 ns after `ckdtc`, as in the other runs. The run measures the time from `ckdtc` at mid-rail to the later of the latch's two outputs crossing mid-rail, and requires a decision of 0 that settles before `ckr` rises.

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
| `lowwin_decide_ps` | decision time with `div` low, `ckdtc` to the settled latch |
| `lowwin_ckr_margin_ps` | time from that settled latch to the `ckr` edge that retimes it |
| `bracket_widened_ps` | how far the complementary bracket's late end was moved, 0 when it held |
| `retime_fall_ps`, `retime_rise_ps` | retimer's `ckr` to `bb` delay at mid-rail in the two polarity runs, `bb` falling and rising |

A lost edge, a divider edge outside 4.0 to 4.5 ns, a latch that was not set, a bracket that does not hold at +40 ps, a wrong decision, a missing latch transition or a decision with `div` low that comes after `ckr` ends ngspice with exit code 1 and prints no figures.

## 5. Results

The figures below come from the schematic with the three capacitors, run with `signoff sim signoff/fracpll.toml bbpd --corner tt,ss,ff -j 2 --out build/bbpd_tail` on commit 07bd6e3.

| Corner | vdd (V) | T (°C) | s0, divider (ps) | s0, complementary (ps) | Shift (ps) | divb lead (ps) | polarity_ok | 1 mV decision (ps) | Decision with `div` low (ps) | Margin to `ckr` (ps) | Bracket widened (ps) | Power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.700 | 25 | 9.594 | 13.087 | −3.493 | −4.03 | 1 | 67.9 | 37.8 | 1758 | 0 | 0.00053 |
| ss | 0.665 | 125 | 16.065 | 19.400 | −3.335 | −5.76 | 1 | 93.1 | 52.9 | 1742 | 10 | 0.00054 |
| ff | 0.735 | −40 | 6.331 | 9.550 | −3.219 | −2.87 | 1 | 48.8 | 27.8 | 1768 | 0 | 0.00062 |

The same run read the retimer's delays as 21.70 ps (`bb` falling) and 19.03 ps (rising) at tt, 31.28 and 27.69 ps at ss and 15.47 and 13.46 ps at ff. At ss the complementary bracket's late end read 1 at +20 ps and moved to +30 ps.

Without the capacitors the same figures were taken with `signoff sim signoff/fracpll.toml bbpd --corner tt,ss,ff -j 3 --out build/det/bbpd_base` on commit 473b81f at tt and ff, where the last cell's open `ckout` still had no wire load, and with `signoff sim signoff/fracpll.toml bbpd --corner ss` on commit 8d72d61 at ss, where it has (commit 9580367). They are given in the next table.

| Corner | s0, divider (ps) | s0, complementary (ps) | Shift (ps) | divb lead (ps) | 1 mV decision (ps) | Decision with `div` low (ps) | Margin to `ckr` (ps) | Power (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 6.669 | 9.315 | −2.647 | −4.02 | 56.7 | 33.7 | 1762 | 0.00040 |
| ss | 10.994 | 13.603 | −2.609 | −5.73 | 76.6 | 45.7 | 1749 | 0.00040 |
| ff | 4.588 | 7.076 | −2.488 | −2.85 | 42.2 | 25.4 | 1771 | 0.00051 |

The capacitors move the divider-drive zero point later by 2.92, 5.07 and 1.74 ps at tt, ss and ff, lengthen the 1 mV decision by 16 to 22 % and raise the detector's power by about 21 to 36 %. Every check of the bench passes at every corner. The loop measures its hold error against the zero point at its own corner, so the later zero point moves the lock point and not the error. The input node capacitors alone (commit 2abd63d, `signoff sim signoff/fracpll.toml bbpd --corner tt,ss,ff -j 2 --out build/bbpd_new`) moved the zero point by 1.06, 1.56 and 0.65 ps, and the tail capacitor the rest.

`divb` falls 2.9 to 5.8 ps after `div` rises. Both inputs are high in between and carry equal currents, so the pair acts on the amplifier when `divb` falls, later than the midpoint at which its skew is measured, and the zero point with the divider drive lies 3.2 to 3.5 ps below the one with complementary inputs. The loop bench measures its hold error against the divider-drive figure at its own corner. With the earlier `divb`, the last cell's `ckout`, which led `div` by 6.9 to 13.4 ps, that zero point was 12.491, 19.180 and 8.929 ps at tt, ss and ff (`fail-bbpd-divider-zero.md`), without the capacitors.

With `div` low the detector decides in 28 to 53 ps. With the earlier `divb` the same run decided only when `divb` rose, 1196 to 1215 ps after `ckdtc` (`fail-bbpd-both-low-window.md`).

With every wire load doubled the bench runs through at every corner. The figures below come from the schematic with the three capacitors on commit 8a2dc1d, run with `signoff sim signoff/fracpll.toml bbpd --corner tt,ss,ff -j 2 --at cwire=0.3e-15 --out build/bbpd_double`.

| Corner | s0, divider (ps) | s0, complementary (ps) | Shift (ps) | divb lead (ps) | polarity_ok | 1 mV decision (ps) | Decision with `div` low (ps) | Margin to `ckr` (ps) | Bracket widened (ps) | Power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 11.849 | 15.529 | −3.680 | −5.35 | 1 | 91.4 | 51.7 | 1744 | 0 | 0.00076 |
| ss | 19.600 | 23.180 | −3.580 | −7.64 | 1 | 125.5 | 72.8 | 1721 | 10 | 0.00094 |
| ff | 7.836 | 11.365 | −3.529 | −3.76 | 1 | 65.4 | 37.5 | 1758 | 0 | 0.00082 |

Without the capacitors the doubled loads gave the figures in the next table, from the schematic on commit faf4a72, run with `signoff sim signoff/fracpll.toml bbpd --corner tt,ss,ff -j 3 --at cwire=0.3e-15 --out build/det/bbpd_double`.

| Corner | s0, divider (ps) | s0, complementary (ps) | Shift (ps) | divb lead (ps) | polarity_ok | 1 mV decision (ps) | Decision with `div` low (ps) | Margin to `ckr` (ps) | Bracket widened (ps) | Power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8.993 | 12.118 | −3.124 | −5.24 | 1 | 80.1 | 47.7 | 1748 | 0 | 0.00063 |
| ss | 14.513 | 17.551 | −3.038 | −7.53 | 1 | 108.9 | 65.7 | 1728 | 10 | 0.00062 |
| ff | 6.226 | 9.202 | −2.977 | −3.75 | 1 | 58.7 | 35.3 | 1761 | 0 | 0.00071 |

At ss the complementary bracket's late end, +20 ps programmed and 15.54 ps at the pins, still read 1, so it moved to +30 ps. The complementary zero points at tt, ss and ff agree within 0.02 ps with those of the earlier run with the bracket widened by hand (12.10, 17.55 and 9.20 ps, `fail-bbpd-bracket-wireload.md`).

The complementary zero points agree with the earlier runs of the complementary bench alone, which also gave 10.948 ps at ss and −40 °C and 10.355 ps at ff, 125 °C and 0.665 V. The crossing runs of `crossings.md` (X1 to X4) were made with the earlier `divb` and give 14.79, 13.46, 18.61 and 9.18 ps with the divider drive. They were not run again. The time step is held at 1 ps. At tt a 0.5 ps step moves the complementary s0 by 0.006 ps. Input noise and offset under mismatch were not run.

The retimer's delays were added to the bench later and read 31.28 ps (`bb` falling) and 27.70 ps (rising) at ss and 15.47 and 13.46 ps at ff (`signoff sim signoff/fracpll.toml bbpd --corner ss,ff -j 2 --out build/bbpd_retime` on commit 1202d89, schematic). They set the input delays of `bb` in the flow's SDC (`doc/flow.md`). The same run read `divb_lead_ps` of −5.73 ps at ss against −5.21 ps on commit 473b81f. The difference is the wire load that commit 9580367 put back on the last cell's open `ckout`, which slows `divsync` and so `divb`. The ss row of the table above was rerun on commit 8d72d61 and reads −5.73 ps with the same retimer delays (31.28 and 27.70 ps), and its zero points moved by 0.003 ps. The tt and ff rows were not rerun, so their `divb` leads are those without that load.
