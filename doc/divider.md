# divider: 16-to-31 modulus divider

## 1. Design

The divider is a Vaucher chain of four `div23` cells in true single-phase clock (TSPC) logic, with `divsync` retiming the program word. The modulus is 16 + p, with p = p0 + 2·p1 + 4·p2 + 8·p3. Cell i is clocked by the `ckout` of cell i − 1 (cell 0 by `ckd`), and its `modin` is the `modout` of cell i + 1. The last cell has `modin` tied high, so it is enabled in every cycle.

Each cell holds two TSPC flops. Flop a is the divided clock and flop b is a one-cycle copy of a:

    a <= nor(a, b & modin & p)        b <= a

With the swallow term low, a toggles and the cell divides by 2. When b, `modin` and p are all high at an edge, a stays low for one more input period and the cell divides by 3. The cell passes `modout = b & modin` to the cell before it. Since b is high only in the period after a falls, `modin` of every cell is high for exactly one of that cell's output periods, and each cell with its p bit set swallows one input period per division cycle. `modin` always changes at least one input period before the edge that reads it, so the chain has no race inside a cycle. `ckout` is a static two-inverter copy of a, so the next cell is clocked by a driven node.

`div` is the last cell's `modout`, and `divb` is a static inverter on `div` inside `divsync`, so the pair is complementary in every part of the cycle. The last cell's `ckout` is left open with its wire load. It was once used as `divb`, but when the last cell swallows (moduli 24 to 31) its a and b are both low for one cell period, which left the detector without an input for 8 `ckd` periods of each cycle (`fail-bbpd-both-low-window.md`). `div` is high for 8 + (p mod 8) periods of `ckd` and low for 8 + 8·p3 periods, which is at least 1.25 ns each at 6.4 GHz. `divb` falls one inverter delay after `div` rises.

A weak rvt keeper in each flop holds the first-stage node low through the evaluate phase after the flop output falls. Without it, clock coupling lifts that floating node, the precharged node droops and the later cells, which see long clock phases, are clocked twice (see `fail-div-tspc-floating-node.md`).

`divsync` holds four TSPC flops clocked by the rising edge of `div`, each followed by a static inverter, so that the chain reads a driven level. The flops store the complement of p and the inverters restore it. Its last stage is the two-fin inverter that drives `divb` into the detector's four-fin input device.

The divider has 190 devices: 36 in each `div23` and 46 in `divsync`. All are 20 nm, lvt except the two keepers of each cell.

## 2. Ports

The ports of the three subcircuits are listed below in SPICE order.

| Subcircuit | Port | Direction | Function |
|---|---|---|---|
| `divider` | `ckd` | in | DCO clock from the output buffer |
| | `p0` to `p3` | in | program word, modulus 16 + p, from the logic |
| | `div` | out | divided clock, rising edge compared by the detector |
| | `divb` | out | complement of `div` |
| | `vdd`, `vss` | supply | |
| `div23` | `ckin` | in | input clock |
| | `ckout` | out | divided clock to the next cell |
| | `modin` | in | enable from the next cell, tied high in the last cell |
| | `modout` | out | enable to the previous cell |
| | `p` | in | divide by 3 once a cycle when high |
| | `vdd`, `vss` | supply | |
| `divsync` | `div` | in | retiming clock |
| | `p0` to `p3` | in | program word from the logic |
| | `q0` to `q3` | out | retimed word to the cells |
| | `divb` | out | complement of `div` to the detector |
| | `vdd`, `vss` | supply | |

## 3. Program-word timing

`divsync` samples p on the rising edge of `div`. At lock that edge sits 0.2 to 0.4 ns after the reference edge, and the logic changes p on `ckr`, 2 ns after the reference edge. p is therefore sampled about 1.7 ns after it changed and about 2.3 ns before it changes again. A word loaded at `ckr` edge k acts on the division cycle that starts at the next `div` rising edge, as the pipeline of the loop requires.

The chain reads q inside the cycle only. The cells 0 to 2 read their bits while `div` is high, no earlier than 8 `ckd` periods after the rising edge, and the last cell reads q3 at the falling edge of `div`, which is at least 8 periods before the next rising edge. q changes one flop delay after the rising edge of `div`, so the chain never reads a bit while it changes, with a margin of at least 8 `ckd` periods (1.25 ns at 6.4 GHz) on either side.

## 4. Testbench

`benches/divider.sp` drives `ckd` from a 0 to vdd pulse with 15 ps edges through 200 Ω × kres into a two-fin and a four-fin inverter. Each bit of p comes from its own source through 200 Ω × kres, and `div` and `divb` each carry 0.5 fF × kcap for a sense-amplifier gate. Every net between blocks carries `cwire`. The TSPC nodes have no DC solution, so every run starts with `uic` from zero and the first two `div` edges are discarded.

The deck runs these cases and writes each one with `wrdata`:
- words 0, 9, 10 and 15 at 6.4 GHz, with power taken from the word-9 run over about two cycles;
- word 15 at 6.4, 8, 10, 12, 14, 17, 20, 23, 26 and 30 GHz, with each set frequency listed in `divider_sweep.csv`;
- a word toggling between 9 and 10 every 4 ns at 6.375 GHz (mean ratio 25.5), with the change placed 1.7 ns after a `div` rising edge by a first alignment run.

`benches/divider_measure.py` reads the waveforms and counts the `ckd` rising edges between successive `div` rising edges. The figures it prints are given in the next table.

| Figure | Meaning |
|---|---|
| `divider.mod_pN` | modulus at word N, the count furthest from 16 + N when cycles differ |
| `divider.high_ps`, `divider.low_ps` | least `div` high time after, and low time before, a rising edge |
| `divider.skew_ps` | `divb` falling minus `div` rising, mean |
| `divider.fmax_ghz` | highest swept frequency below which every point divides by 31 |
| `divider.sweep_top_ghz` | highest frequency of the sweep, so that an `fmax_ghz` equal to it reads as a lower bound |
| `divider.seq_errors` | cycles of the toggling run whose modulus is not 16 plus the word at their starting edge |
| `divider.seq_cycles` | cycles checked in the toggling run |
| `divider.word_margin_ps` | least time between a word change and a `div` rising edge |
| `divider.delay_ps` | last `ckd` rising edge before a `div` rising edge to that edge (modulo one `ckd` period) |
| `divider.edge_spread_ps` | spread of that delay over the toggling run |
| `divider.power_mw` | divider supply power at 6.4 GHz, word 9 (printed by the deck) |

The power excludes the `ckd` clock pins of the first cell, which the output buffer charges.

A sweep point passes only when `ckd` runs within 2 % of its set frequency and every whole cycle counts 31 edges. The stand-in buffer may stop following its source at the top of the sweep, and such a point then fails at its set frequency instead of being read at another one.

## 5. Results

The figures below come from the schematic, run with `signoff sim signoff/fracpll.toml divider --corner tt,ss,ff -j 3 --out build/divider_now` on commit ef658b9, and with `--corner ff --at temp=125 --at vdd=0.665 --out build/divider_ffhot` for ff hot at low supply, the case with the most leakage on the dynamic nodes. `divb` is the two-fin inverter in `divsync`, loaded as the bench describes.

| Corner | mod p0/p9/p10/p15 | fmax (GHz) | high/low (ps) | skew (ps) | delay (ps) | seq errors | power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 16/25/26/31 | 23 | 1252/1248 | 7.2 | 118.5 | 0 of 8 | 0.014 |
| ss | 16/25/26/31 | 17 | 1252/1248 | 11.2 | 3.2 | 0 of 8 | 0.012 |
| ff | 16/25/26/31 | ≥ 30 | 1252/1248 | 4.6 | 91.3 | 0 of 8 | 0.017 |
| ff, 125 °C, 0.665 V | 16/25/26/31 | 26 | 1252/1248 | 5.9 | 116.2 | 0 of 8 | 0.014 |

The skew is now positive, since `divb` falls one inverter delay after `div` rises. In the detector bench's own divider drive (one `div23` cell as the last cell with `divsync` and the detector's input device) `divb` falls 4.02, 5.21 and 2.85 ps after `div` rises at tt, ss and ff (`signoff sim signoff/fracpll.toml bbpd --corner tt,ss,ff -j 3 --out build/det/bbpd_base`, schematic). With the wire load on the last cell's open `ckout` (commit 9580367) the ss figure reads 5.73 ps (`signoff sim signoff/fracpll.toml bbpd --corner ss` on commit 8d72d61, schematic). The divider bench's 0.5 fF stand-in gate load is heavier than that device.

At every corner run the spread of the `ckd`-to-`div` delay between the 25 and 26 cycles was below 0.05 ps, and the word margin was 1.71 ns. The sweep reaches 30 GHz, so fmax at ff is a lower bound, and the slowest corner, ss, divides by 31 up to 17 GHz, 2.7 times the top of the range. At ss the delay from `ckd` to `div` is a little over one `ckd` period, so the figure wraps to 3.2 ps.

## 6. Top speed in the band search

The band search visits bands above the final one, and a band above the divider's limit would read low and send the search the wrong way. The sweep to 30 GHz was run with `signoff sim signoff/fracpll.toml divider --corner C --at temp=-40,125 --out build/corners/r15_div_C` for ff and ss, and its limit is compared in the next table with the highest band frequency that the search can visit, taken from the DCO band tables at the same corner and temperature. The method is given in `crossings.md`, section 4.

| Corner | T (°C) | fmax (GHz) | Highest visited band, fine 512 / 1023 (GHz) | DCO top (GHz) | 1.15 × DCO top (GHz) |
|---|---|---|---|---|---|
| ff | −40 | ≥ 30 (top of sweep) | 7.811 / 7.974 | 19.204 | 22.08 |
| ff | 125 | 26 | 6.609 / 6.769 | 16.030 | 18.43 |
| ss | −40 | 17 | 7.450 / 7.604 | 8.829 | 10.15 |
| ss | 125 | 17 | 6.501 / 6.648 | 7.553 | 8.69 |
| tt | −40 | 26 | 7.292 / 7.447 | 13.179 | 15.16 |
| tt | 125 | 23 | 8.405 / 8.600 | 11.126 | 12.79 |

Every corner run meets the budget of 1.15 times the top band, and its limit is at least twice the highest band that the search visits. The tt rows come from `--corner tt --at temp=-40` and `--at temp=125` (runs `tt_div_m40` and `tt_div_125`), and the crossings X2 to X4 from the runs listed in `crossings.md`, section 4, where the limit is 26, 17 and at least 30 GHz. The other figures of these runs repeat those of section 5 (moduli 16, 25, 26 and 31, no sequence error in 8 cycles, word margin 1.71 ns).

The doubled wire load was not run, and the bench was not run at 4.8 GHz, where the `div` phases are longest. Noise was not estimated.
