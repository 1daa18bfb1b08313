# pll_ctrl control logic

## 1. Design

`pll_ctrl` runs on `ckr`, which rises 2 ns after each reference edge. On every rising edge it advances a first-order delta-sigma modulator, loads the divider program `p`, loads the DTC code `d = round(g·(1 − a))` and updates the proportional-integral filter that drives the fine code `fb`. A sign-data LMS trims the DTC gain `g` so that the DTC spans one DCO period. The decision `bb` from the detector's retimer is taken on the falling edge of `ckr`, half a cycle after the retimer launched it.

Reset is asynchronous and active high, and every flop resets to a constant. Until the first rising edge after reset the outputs show the values derived from the register fields (`fb` from the integral preset, `p` from `n_int`, `d` from the `g` preset), so the DCO and the divider see the presets from time zero. The band code `cb` is the register field itself until the band search is added. The start timers, the gear and the LMS hold-off sit in `pll_timers`, which the sequencer will replace.

The module files are listed in the next table.

| File | Module | Content |
|---|---|---|
| `rtl/pll_ctrl.sv` | `pll_ctrl` | top, `bb` capture, band code |
| `rtl/pll_timers.sv` | `pll_timers` | reference-cycle counter, loop and LMS start, gear |
| `rtl/pll_dsm.sv` | `pll_dsm` | accumulator `a`, carry, `p`, the `a` two edges back |
| `rtl/pll_dtc_code.sv` | `pll_dtc_code` | `d = round(g·(1 − a))`, saturated to 1023 |
| `rtl/pll_filter.sv` | `pll_filter` | PI filter with gear shift |
| `rtl/pll_lms.sv` | `pll_lms` | sign-data LMS of `g`, limit flag |

## 2. Ports

The ports of `pll_ctrl` are given in the next table. The register fields are plain inputs for now.

| Port | Width | Direction | Format | Function |
|---|---|---|---|---|
| `ckr` | 1 | in | | logic clock |
| `rst` | 1 | in | | asynchronous reset, active high |
| `bb` | 1 | in | | 1 when the divider edge came first (DCO leads) |
| `n_int` | 5 | in | 16 to 31 | integer part of N |
| `frac` | 16 | in | ×2^16 | fractional part of N |
| `cb_preset` | 7 | in | | band code |
| `fbi_preset` | 20 | in | 10.10 | integral path preset |
| `g_preset` | 18 | in | 10.8 | DTC codes per DCO period |
| `alpha` | 4 | in | fine LSB | proportional gain at gear ×1 |
| `beta` | 8 | in | 2^-10 fine LSB | integral gain at gear ×1 |
| `mu` | 8 | in | 2^-8 code | LMS step |
| `gear` | 3 | in | 0 to 6 | start gear, a left shift of `alpha` and `beta` |
| `gear_cycles` | 16 | in | cycles | time at the start gear after `loop_start` |
| `loop_start` | 16 | in | cycles | filter start after reset |
| `lms_start` | 16 | in | cycles | LMS start after reset |
| `cb` | 7 | out | | band code |
| `fb` | 10 | out | | fine code |
| `p` | 4 | out | | divider program, modulus 16 + `p` |
| `d` | 10 | out | | DTC code |
| `a` | 16 | out | ×2^16 | accumulator |
| `g` | 18 | out | 10.8 | DTC gain |
| `fbi` | 20 | out | 10.10 | integral path |
| `g_limit` | 1 | out | | `g` reached a code limit since reset |

## 3. Pipeline

For the rising edge k of `ckr`, with `a(k)` the accumulator before this edge's add, the logic loads the values in the next table.

| Signal | Value loaded at edge k | Acts on |
|---|---|---|
| `a` | `a(k+1) = (a(k) + frac) mod 1` | |
| `p` | `n_int − 16 + carry(a(k) + frac)` | the division cycle from the next divider edge |
| `d` | `round(g·(1 − a(k)))` | reference edge k + 1 |
| `fb` | `clamp(round(fbi) − (alpha << gear)·(2bb − 1), 0, 1023)` | the DCO from edge k |
| `fbi` | `fbi − (beta << gear)·(2bb − 1)`, saturated | |
| `g` | `g + mu·2^-8·(a(k−2) − 1/2)·(2bb − 1)`, saturated | `d` from edge k + 1 |

The `bb` used at edge k is the decision of reference edge k − 1, taken on the falling edge before edge k. That edge met the DTC code loaded from `a(k−2)`, which is why the LMS pairs them. The filter holds `fb` and `fbi` at the preset until `loop_start` cycles have passed. The gear drops from `gear` to 0 at `loop_start + gear_cycles`. The LMS holds `g` at the preset until `lms_start`, and `g` is frozen while `frac` is 0, because `a` then stays at zero and the LMS would only integrate the phase decisions. Internally `g` is kept in 10.24, so steps finer than the 10.8 output are not lost.

## 4. Co-simulation

`tb/cosim/pll_ctrl_cosim.sv` wraps `pll_ctrl` for `d_cosim` with one input vector `in[3:0]` (`ckr`, `rst`, `bb`, `div` from bit 0) and one output vector `out[30:0]` (`cb`, `fb`, `p`, `d` from bit 0). At time zero it reads `pll_preset.mem` from the run folder, twelve hex lines in the order of the register fields above, and stops ngspice with `$fatal` when the file is missing, a line is missing or a value is out of range. It writes `pll_trace.csv` with one line per rising edge of `ckr` after reset (`cycle,a,carry,p,d,fb,fbi,g,bb`), where `a` and `bb` are the values that edge used and the rest are the values it loaded.

`bash tb/build_cosim.sh` builds `build/cosim/pll_ctrl_cosim.so` with `ngspice vlnggen` in about 8 s on two cores. A deck loads it with `.model logic d_cosim simulation="<path>/pll_ctrl_cosim.so" delay=10p`. Note that `d_cosim` takes vector bits most significant first, so the input list is `[div bb rst ckr]` and the output list starts with `d9` and ends with `cb0`. Its `delay` and every bridge delay default to 1 ns and must be set. The build patches vlnggen's shim so that the Verilator context outlives the setup call (`doc/fail-logic-cosim-context.md`).

`bash tb/cosim/run_smoke.sh` runs `tb/cosim/smoke.sp` with the presets of `tests/cases/cosim_smoke.mem` at N = 25.6. The deck drives `ckr`, `rst` and `bb` through 200 Ω with 30 ps edges and rebuilds the codes from the `dac_bridge` outputs at 45 edges. `p`, `d` and `fb` match the expected sequences at every edge, `fb` falls to 507 while `bb` is high and rises to 517 after it goes low.

## 5. Verification

`bash tb/run_logic.sh` lints the RTL with `verilator --lint-only -Wall` (clean, no waivers in `rtl/`), builds and runs the closed-loop bench `tb/logic_bench.cpp` and runs the Icarus reset test `tb/reset_tb.sv`. It prints `failures` and `x_outputs` for signoff (bench `logic`). The calibration-failure case is not built yet and is counted as one failure, so `failures` reads 1 until it is.

The bench closes the loop around `pll_ctrl` with an exact model. The DCO frequency is linear in `fb` (0.25 MHz/LSB), divider edges follow the moduli that the divider reads at each edge, and the DTC delay is `d` times an LSB of 1/700 of a DCO period at N = 19.2. The detector compares the delayed reference with the divider edge after adding seeded 0.5 ps rms noise (`doc/fail-logic-lms-deadband.md`). The residue is the DTC delay plus the divider edge's lead on the ideal fractional edge, which removes the loop's own phase wander from the skew. The cases and the results of the last run are given in the next table.

| Case | Check | Result |
|---|---|---|
| N = 25.6, `g` from +5 %, mu = 4, 100,000 cycles | residue within 1 LSB over the last 8192 cycles | 0.66 LSB |
| N = 25 + 1/64, same | same | 0.68 LSB |
| N = 25.6 and 25 + 1/64 | mean `p` equals the fraction | within 1e-4 |
| N = 19.2, 25.6, 25 + 1/64, `g` from ±40 %, mu = 128 | `g` within 2 % over the last 2000 of 12,000 cycles | 0.25 to 1.47 % |
| N = 24, DCO drifting 0.3 % | `g` never leaves its preset | 0 moves |
| same | `|skew|` below 20 ps after 1000 cycles | 1.36 ps |
| same | `fb` follows the drift within 4 LSB | −70 against −68.4 |

Each of four deliberate slips, applied to a scratch copy of `rtl/` only, failed the bench: `d` one edge late (5 checks failed), `d` from `a` after the add (5), the LMS pairing `bb` with `a` one edge back (5) and the LMS sign inverted (8). The reset test applies reset over three edges, runs twelve more and counts the output ports with an x or z bit. It reads 0, and it read 1 in a scratch copy whose `g_limit` flop had lost its reset.
