# pll_ctrl control logic

## 1. Design

`pll_ctrl` runs on `ckr`, which rises 2 ns after each reference edge. A sequencer takes the loop from reset through a band search, a fine FLL and two gain counts to the bang-bang loop, whose proportional-integral filter drives the fine code `fb`. A first-order delta-sigma modulator loads the divider program `p`, and the DTC code `d = round(g·(1 − a))` cancels its residue. A sign-data LMS holds the DTC gain `g` at one DCO period. Lock is judged from the sign statistics of `bb` and from counts of `div` edges, and a trim sets the loop gain from the lag-1 autocorrelation of `bb`. A DCO-gain monitor runs on request. Every field is set through a register bus on `ckr`.

The decision `bb` from the detector's retimer is taken on the falling edge of `ckr`, half a cycle after the retimer launched it. `div` clocks a 16-bit counter whose Gray code is brought into the `ckr` domain by two flops, so each count is sampled at a `ckr` edge and is off by at most one. Reset is asynchronous and active high, and every flop resets to a constant. While the sequencer is idle the codes follow the register fields one edge after each write (`cb` from `cb_preset`, `fb` from `fbi_preset`, `p` from `n_int`, `d` from `g_preset`).

The module files are listed in the next table.

| File | Module | Content |
|---|---|---|
| `rtl/pll_ctrl.sv` | `pll_ctrl` | top, `bb` capture, LMS freeze |
| `rtl/pll_regs.sv` | `pll_regs` | register block and bus |
| `rtl/pll_sequencer.sv` | `pll_sequencer` | start-up, band search, FLL, gain counts, gears, monitor, `cal_fail` |
| `rtl/pll_div_counter.sv` | `pll_div_counter` | `div` edge counter, Gray crossing to `ckr` |
| `rtl/pll_dsm.sv` | `pll_dsm` | accumulator `a`, carry, `p`, the `a` two edges back |
| `rtl/pll_dtc_code.sv` | `pll_dtc_code` | `d = round(g·(1 − a))`, saturated to 1023 |
| `rtl/pll_filter.sv` | `pll_filter` | PI filter in 10.14 with gear shift and delta-sigma on the fine LSB |
| `rtl/pll_lms.sv` | `pll_lms` | sign-data LMS of `g`, limit flag |
| `rtl/pll_lock.sv` | `pll_lock` | lock and loss of lock over 1024-cycle windows, count slips |
| `rtl/pll_trim.sv` | `pll_trim` | loop-gain trim of `alpha` and `beta` |

## 2. Ports

The ports of `pll_ctrl` are given in the next table.

| Port | Width | Direction | Format | Function |
|---|---|---|---|---|
| `ckr` | 1 | in | | logic clock |
| `rst` | 1 | in | | asynchronous reset, active high |
| `bb` | 1 | in | | 1 when the divider edge came first (DCO leads) |
| `div` | 1 | in | | divider output, counted on its rising edge |
| `bus_write` | 1 | in | | write strobe, sampled on the rising edge of `ckr` |
| `bus_address` | 6 | in | | register address |
| `bus_write_data` | 16 | in | | write data |
| `bus_read_data` | 16 | out | | read data of `bus_address`, combinational |
| `bus_error` | 1 | out | | `bus_write` to an address that holds no writable register |
| `cb` | 7 | out | | band code |
| `fb` | 10 | out | | fine code |
| `p` | 4 | out | | divider program, modulus 16 + `p` |
| `d` | 10 | out | | DTC code |
| `state` | 4 | out | | sequencer state (section 4) |
| `a` | 16 | out | ×2^-16 | accumulator |
| `carry` | 1 | out | | carry loaded into `p` at the last edge |
| `g` | 18 | out | 10.8 | DTC gain in codes |
| `fbi` | 24 | out | 10.14 | integral path in fine LSB |
| `gear` | 3 | out | | left shift of `alpha` and `beta` |
| `lock` | 1 | out | | lock flag |
| `cal_fail` | 1 | out | | calibration failed |
| `alpha_now` | 10 | out | 1/32 LSB | proportional gain in use at gear ×1 |
| `beta_now` | 16 | out | 2^-14 LSB | integral gain in use at gear ×1 |
| `mu_now` | 11 | out | 2^-8 code | LMS step in use |
| `monitor_step` | 16 | out | 1.907 kHz/LSB | monitor result (section 6) |

## 3. Registers

Writable registers are given in the next table. A field narrower than its register takes the low bits, and the rest read as zero. The CONTROL bit `monitor` is a strobe: a write of 1 starts one monitor run and the bit reads 0. Writes to a read-only or unused address assert `bus_error` and change nothing.

| Address | Field | Bits | Reset | Unit |
|---|---|---|---|---|
| 0x00 | `enable` | 0 | 0 | starts the sequencer, 0 returns it to idle |
| 0x00 | `preset_start` | 1 | 0 | skip band search, FLL and gain counts |
| 0x00 | `hold` | 2 | 0 | with `preset_start`, filter and LMS held at their presets |
| 0x00 | `monitor` | 3 | 0 | monitor request (strobe) |
| 0x00 | `trim_enable` | 4 | 1 | loop-gain trim in track |
| 0x01 | `n_int` | 4:0 | 25 | integer part of N, 16 to 31 |
| 0x02 | `frac` | 15:0 | 0x999A | fractional part of N, ×2^-16 |
| 0x03 | `cb_preset` | 6:0 | 64 | band code |
| 0x04 | `fbi_preset` integer | 9:0 | 512 | fine LSB |
| 0x05 | `fbi_preset` fraction | 9:0 | 0 | 2^-10 fine LSB |
| 0x06 | `g_preset` low | 15:0 | 0x4C00 | 2^-8 DTC code |
| 0x07 | `g_preset` high | 1:0 | 1 | 2^8 DTC codes (reset `g_preset` is 332.0 codes) |
| 0x08 | `alpha` | 9:0 | 32 | 1/32 fine LSB |
| 0x09 | `beta` | 15:0 | 320 | 2^-14 fine LSB |
| 0x0A | `mu` | 10:0 | 64 | 2^-8 DTC code, LMS step in track |
| 0x0B | `mu_start` | 10:0 | 1024 | 2^-8 DTC code, first LMS gear |
| 0x0C | `mu_cycles` | 15:0 | 128 | cycles at each LMS gear, 0 goes straight to `mu` |
| 0x0D | `gear_top` | 2:0 | 6 | first acquire gear, a left shift (6 is ×64) |
| 0x0E | `gear_cycles` | 15:0 | 128 | cycles at each acquire gear, 0 goes straight to ×1 |
| 0x0F | `trim_target` | 9:0 | 164 | `bb` sign changes in 1024 cycles (r1 = 0.68) |
| 0x10 | `lock_sum` | 9:0 | 160 | largest \|Σ(2bb − 1)\| of a window that can set lock |
| 0x11 | `loss_sum` | 9:0 | 320 | \|Σ(2bb − 1)\| of a window that clears lock |
| 0x12 | `monitor_min` | 15:0 | 40 | monitor step, lower end of the window |
| 0x13 | `monitor_max` | 15:0 | 200 | monitor step, upper end of the window |

The reset values give a cold start at N = 25.6 (6.4 GHz) once `enable` is written. Read-only registers are given in the next table.

| Address | Field | Bits | Content |
|---|---|---|---|
| 0x20 | `state` | 3:0 | sequencer state |
| 0x20 | `lock` | 4 | lock flag |
| 0x20 | `cal_fail` | 5 | calibration failed |
| 0x20 | `monitor_done` | 6 | monitor result valid |
| 0x20 | `monitor_fail` | 7 | monitor step outside `monitor_min` to `monitor_max` |
| 0x20 | `g_limit` | 8 | `g` reached 64 or 1023 codes |
| 0x20 | `lock_lost` | 9 | lock fell since enable (sticky until reset) |
| 0x20 | `fail_cause` | 15:12 | 1 band railed, 2 three band hops, 3 `g` railed, 4 FLL open after 15 windows, 5 gain count below 8 |
| 0x21 | `monitor_step` | 15:0 | monitor count difference, 1.907 kHz per fine LSB a count |
| 0x22 | `kdco_count` | 15:0 | gain count difference between fine codes 64 and 960 over 384 cycles |
| 0x23 | `g` low | 15:0 | 2^-8 DTC code |
| 0x24 | `g` high | 1:0 | 2^8 DTC codes |
| 0x25 | `alpha_now` | 9:0 | 1/32 fine LSB |
| 0x26 | `beta_now` | 15:0 | 2^-14 fine LSB |
| 0x27 | `cb` | 6:0 | band code |
| 0x28 | `fb` | 9:0 | fine code |

## 4. Lock sequence

With `enable` written and `preset_start` clear, the sequencer runs the steps in the next table. Times are counted in reference cycles from the write of `enable`, and a count step includes 8 cycles for the codes and the counter's synchroniser to settle.

| State | Code | Step | Cycles | Time |
|---|---|---|---|---|
| idle | 0 | codes follow the fields, modulator stopped | | |
| settle | 1 | `cb` 64, `fb` 512 | 50 | 0.2 µs |
| band | 2 | 7-step binary search of `cb` at modulus `n_int`, counting `div` over K = 128 (4 steps) and 256 (3 steps) against K·N/`n_int`, then the other band of the final pair counted over 256 and the nearer one kept | 4·136 + 4·264 = 1600 | 6.4 µs |
| fll | 3 | modulator running, `div` counted over 256 cycles, `fb` moved by 3·`n_int` LSB a count of error until the error is within ±1, a band hop with `fb` back to 512 when `fb` would pass 64 or 960 | 264 a window, 1 to 4 windows | 1.1 to 4.2 µs |
| gain | 4 | modulus 16, `div` counted over 384 cycles at `fb` 64 and 960, `alpha` = 688 / difference in 1/32 LSB (so that `alpha`·K_DCO = 0.25 MHz), `beta` = 10·`alpha` | 2·392 + 17 = 801 | 3.2 µs |
| acquire | 5 | filter from the FLL code at gear ×64 then ×8 | 2·`gear_cycles` = 256 | 1.0 µs |
| lms | 6 | gear ×1, LMS from `mu_start`, halved every `mu_cycles` down to `mu` (1024, 512, 256, 128) | 4·`mu_cycles` = 512 | 2.0 µs |
| track | 7 | LMS at `mu`, trim running | | |

The sum is 14.0 to 17.1 µs, against the design target of 17 µs and the specification's 20 µs. Lock is judged from the first window after the ×1 gear and does not wait for the trim. `beta` = 10·`alpha` puts the integral zero at 0.78 MHz, a quarter of the 3 MHz crossover.

With `preset_start` set the sequencer goes from idle straight to acquire with `cb_preset`, `fbi_preset`, `g_preset`, `alpha` and `beta`, and the gears and LMS gears follow from their fields. With `hold` set as well it waits in state 9 (held) with the modulator, the DTC code and the divider program running and the filter and the LMS loaded from their presets every cycle. A write that clears `hold` starts acquire. The alignment runs of the transistor loop use held, and a preset start with `gear_cycles` and `mu_cycles` at 0 runs the loop at ×1 from the first edge after idle.

Calibration fails, with `cal_fail` set and the sequencer in state 10 holding its codes, when the FLL needs a hop beyond band 0 or 127, when a third band hop is needed, when the FLL does not close in 15 windows, when the gain count difference is below 8, or when `g` reaches a code limit in the LMS or track states.

## 5. Loop

The filter keeps the integral path `fbi` in 10.14. At gear shift s, with bb high meaning that the DCO leads, each edge applies

    fbi <- fbi − (beta << s)·(2bb − 1)
    v    = fbi − (alpha << s)·(2bb − 1)          (alpha in 1/32 LSB, beta in 2^-14 LSB)
    fb   = floor(v + e),  e <- v + e − fb         (clamped to 0 and 1023)

so the 10-bit code carries the fraction of `v` in its average. The LMS updates `g <- g + mu·2^-8·(a(k−2) − ½)·(2bb − 1)`, with `g` held in 10.24 and limited to 64 and 1023 codes. It is frozen while `frac` is within 64/65536 of an integer, because the accumulator's period then exceeds 1024 cycles and `a − ½` carries a bias, and it is stopped in every state but lms and track.

The lock detector works on windows of 1024 cycles from the ×1 gear on (and in held). A window sets `lock` when |Σ(2bb − 1)| ≤ `lock_sum`, `bb` changes sign at least 32 times, `fbi` moves by at most 8 LSB and no count slip occurred. A window clears `lock` when |Σ(2bb − 1)| > `loss_sum` or `bb` changes sign fewer than 16 times. A count slip, more than one `div` edge off 256 in any 256 cycles, clears `lock` at once. A filter frozen off frequency gives a ramp of phase error with one sign change in thousands of cycles, so it never sets `lock`.

The trim runs in track with `trim_enable` set. At the end of each window it compares the count T of sign changes of `bb` with `trim_target`, which sets the lag-1 autocorrelation r1 = 1 − 2T/1024. When T is below the target by more than an eighth of it, the loop is slower than intended and `alpha` and `beta` both rise by 1/16, and when T is above by as much, both fall by 1/16.

The pipeline for the rising edge k of `ckr`, with `a(k)` the accumulator before this edge's add, is given in the next table.

| Signal | Value loaded at edge k | Acts on |
|---|---|---|
| `a` | `a(k+1) = (a(k) + frac) mod 1` | |
| `p` | `n_int − 16 + carry(a(k) + frac)` | the division cycle from the next divider edge |
| `d` | `round(g·(1 − a(k)))` | reference edge k + 1 |
| `fb` | filter output above | the DCO from edge k |
| `g` | LMS with `a(k−2)` | `d` from edge k + 1 |

The `bb` used at edge k is the decision of reference edge k − 1, taken on the falling edge before edge k. That edge met the DTC code loaded from `a(k−2)`, which is why the LMS pairs them.

## 6. Monitor

A write of CONTROL with bit 3 set in track starts the monitor (state 8). The filter holds `fbi`, the LMS and the lock detector stop, and `lock` stays low until a new window passes after the return. The modulus is fixed at 16 and `div` is counted over 4096 cycles at `fb` 256 and then at 768, after 8 settling cycles each. The difference D is `monitor_step`, and the mean fine step is D/512 counts a code, that is D × 16·f_ref/(4096·512) = D × 1.907 kHz per LSB. `monitor_fail` is set when D is outside `monitor_min` to `monitor_max`. The monitor takes 8208 cycles (32.8 µs) and returns through acquire at ×64 and ×8 to track, with the LMS at `mu`, because the divider phase is random after it.

## 7. Co-simulation

`tb/cosim/pll_ctrl_cosim.sv` wraps `pll_ctrl` for `d_cosim` with one input vector `in[3:0]` (`ckr`, `rst`, `bb`, `div` from bit 0) and one output vector `out[30:0]` (`cb`, `fb`, `p`, `d` from bit 0). Note that `d_cosim` takes vector bits most significant first, so the input list is `[div bb rst ckr]` and the output list starts with `d9` and ends with `cb0`. Its `delay` and every bridge delay default to 1 ns and must be set.

At time zero the wrapper reads `pll_regs.mem` from the run folder. Each line holds one register write as a hex address, blanks and hex data of up to four digits, and blank lines are skipped. The writes are applied in file order through the bus on consecutive rising edges of `ckr`, the first on the first edge after reset falls. A missing file, a line with any other content or an address above 0x3F stops ngspice with `$fatal` at time zero, and a write to an address that holds no writable register stops it at that write. `tb/cosim/pll_regs.py` holds the field map and `write_image(path, fields)`, which takes field values in the unit of the field (fine LSB for `fbi_preset`, `alpha` and `beta`, DTC codes for `g_preset`, a fraction for `frac`, codes otherwise), writes only the registers that hold the given fields, puts CONTROL last and raises on an unknown field or a value out of range. With n writes, `enable` lands on edge n, the sequencer leaves idle on edge n + 1, and in a preset start the modulator runs from edge n + 2.

The wrapper writes `pll_trace.csv`, one line per rising edge of `ckr` after reset, written on the falling edge that follows. Readers must parse it by column name. The columns are given in the next table.

| Column | Content |
|---|---|
| `cycle` | rising edges since reset, from 0 |
| `state` | sequencer state after the edge |
| `a` | accumulator before the edge's add, as the edge used it |
| `carry` | carry loaded into `p` at the edge |
| `p` | divider program loaded |
| `d` | DTC code loaded |
| `cb` | band code loaded |
| `fb` | fine code loaded |
| `fbi` | integral path after the edge, 10.10 (fine LSB ×1024) |
| `g` | DTC gain after the edge, 10.8 (codes ×256) |
| `bb` | decision used by the edge |
| `lock` | lock flag after the edge |
| `cal_fail` | calibration failure flag after the edge |
| `alpha` | `alpha_now`, 1/32 fine LSB |
| `beta` | `beta_now`, 2^-14 fine LSB |
| `mu` | `mu_now`, 2^-8 DTC code |
| `mon_step` | monitor count difference, 0 until the first monitor run ends |
| `gear` | gear shift of the filter |

`bash tb/build_cosim.sh` (or `make cosim`) builds `build/cosim/pll_ctrl_cosim.so` with `ngspice vlnggen`. The build patches vlnggen's shim so that the Verilator context outlives the setup call (`doc/fail-logic-cosim-context.md`). A run copies the library into its own folder first, so that a rebuild does not disturb a run in flight.

`bash tb/cosim/run_smoke.sh` runs `tb/cosim/smoke.sp` with the writes of `tests/cases/cosim_smoke.mem` (written by hand: `g_preset` 600 codes, `alpha` 4 LSB, `beta` 0.0625 LSB, `mu` 0, no gears, preset start). The deck drives `ckr`, `rst`, `bb` and `div` through 200 Ω with 30 ps edges and rebuilds the codes from the `dac_bridge` outputs at 45 edges from the first edge of the running modulator. It checks `p`, `d` and `fb` against the expected sequences at every edge, the trace header, and that a missing file, a garbled line and an unknown address each stop the run with their message.
