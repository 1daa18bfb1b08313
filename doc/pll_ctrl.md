# pll_ctrl control logic

## 1. Design

`pll_ctrl` runs on `ckr`, which rises 2 ns after each reference edge. A sequencer takes the loop from reset through a band search, a fine FLL and two gain counts to the bang-bang loop, whose proportional-integral filter drives the fine code `fb`. A first-order delta-sigma modulator loads the divider program `p`, and the DTC code `d = round(g·(1 − a))` cancels its residue. In track a small pseudo-random dither is added to `d`. A sign-data LMS holds the DTC gain `g` at one DCO period. Lock is judged from the sign statistics of `bb` and from counts of `div` edges, and a calibration sets the loop gain from the correlation of `bb` with the dither. A DCO-gain monitor runs on request. Every field is set through a register bus on `ckr`.

The decision `bb` from the detector's retimer is taken on the falling edge of `ckr`, half a cycle after the retimer launched it. Only the filter's update takes that capture, so the proportional path keeps its delay, and the LMS, the calibration, the lock detector and the sequencer take a copy of it made on the next rising edge, which leaves each of them a full cycle. `div` clocks a 16-bit counter, a 4-bit prescaler whose registered carry steps the upper 12 bits. Its Gray code, one `div` edge late, is brought into the `ckr` domain by two flops, so each count is sampled at a `ckr` edge and is off by at most one. The sequencer and the lock detector use only differences of the count, which the fixed lag does not change. Every arithmetic path fits a full 4 ns cycle at the slow corner with a 5 % derate, except the filter's update, which has the half cycle after the falling edge. Reset is asynchronous and active high, and every flop resets to a constant. While the sequencer is idle the codes follow the register fields one edge after each write (`cb` from `cb_preset`, `fb` from `fbi_preset`, `p` from `n_int`, `d` from `g_preset`).

The module files are listed in the next table.

| File | Module | Content |
|---|---|---|
| `rtl/pll_ctrl.sv` | `pll_ctrl` | top, `bb` capture and its rising-edge copy, near-integer flag |
| `rtl/pll_regs.sv` | `pll_regs` | register block and bus |
| `rtl/pll_sequencer.sv` | `pll_sequencer` | start-up, band search, FLL, gain counts, gears, monitor, `cal_fail` |
| `rtl/pll_div_counter.sv` | `pll_div_counter` | `div` edge counter with a 4-bit prescaler, Gray crossing to `ckr` |
| `rtl/pll_dsm.sv` | `pll_dsm` | accumulator `a`, carry, `p`, near-integer shift, `a` and the shift two edges back |
| `rtl/pll_dtc_code.sv` | `pll_dtc_code` | `d = round(g·(1 − a + m))` plus dither, saturated to 1023, headroom for the shift |
| `rtl/pll_filter.sv` | `pll_filter` | PI filter in 10.14 with gear shift and delta-sigma on the fine LSB |
| `rtl/pll_lms.sv` | `pll_lms` | sign-data LMS of `g` with a registered step, near-integer training, limit flag |
| `rtl/pll_lock.sv` | `pll_lock` | lock and loss of lock over 1024-cycle windows, count slips |
| `rtl/pll_trim.sv` | `pll_trim` | dither sequence, correlation with `bb`, loop-gain servo of `alpha` and `beta` on one shift-add unit |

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
| `rho_sum` | 13 | out | signed | correlation sum of the last calibration window |

## 3. Registers

Writable registers are given in the next table. A field narrower than its register takes the low bits, and the rest read as zero. A write of 1 to the CONTROL bit `monitor` with `enable` set requests one monitor run, which stays pending until the loop reaches track (section 6). The bit reads 0, and a write with `enable` clear drops a pending request. Writes to a read-only or unused address assert `bus_error` and change nothing.

| Address | Field | Bits | Reset | Unit |
|---|---|---|---|---|
| 0x00 | `enable` | 0 | 0 | starts the sequencer, 0 returns it to idle |
| 0x00 | `preset_start` | 1 | 0 | skip band search, FLL and gain counts |
| 0x00 | `hold` | 2 | 0 | with `preset_start`, filter and LMS held at their presets |
| 0x00 | `monitor` | 3 | 0 | monitor request, kept pending until track |
| 0x00 | `trim_enable` | 4 | 1 | loop-gain calibration in track |
| 0x01 | `n_int` | 4:0 | 25 | integer part of N, 16 to 31 |
| 0x02 | `frac` | 15:0 | 0x999A | fractional part of N, ×2^-16 |
| 0x03 | `cb_preset` | 6:0 | 64 | band code |
| 0x04 | `fbi_preset` integer | 9:0 | 512 | fine LSB |
| 0x05 | `fbi_preset` fraction | 9:0 | 0 | 2^-10 fine LSB |
| 0x06 | `g_preset` low | 15:0 | 0x4C00 | 2^-8 DTC code |
| 0x07 | `g_preset` high | 1:0 | 1 | 2^8 DTC codes (reset `g_preset` is 332.0 codes) |
| 0x08 | `alpha` | 9:0 | 32 | 1/32 fine LSB |
| 0x09 | `beta` | 15:0 | 320 | 2^-14 fine LSB |
| 0x0A | `mu` | 10:0 | 32 | 2^-8 DTC code, LMS step in track, applied as its highest set bit |
| 0x0B | `mu_start` | 10:0 | 1024 | 2^-8 DTC code, first LMS gear, applied as its highest set bit |
| 0x0C | `mu_cycles` | 15:0 | 192 | cycles at each LMS gear, 0 goes straight to `mu` |
| 0x0D | `gear_top` | 2:0 | 7 | first acquire gear, a left shift (7 is ×128) |
| 0x0E | `gear_cycles` | 15:0 | 128 | least cycles at each acquire gear, 0 goes straight to ×1 |
| 0x0F | `trim_target` | 11:0 | 1767 | 1.850 kHz of f_c (1767 is 3.27 MHz) |
| 0x10 | `lock_sum` | 9:0 | 160 | largest \|Σ(2bb − 1)\| of two quarters, and of each, that can set lock |
| 0x11 | `loss_sum` | 9:0 | 384 | \|Σ(2bb − 1)\| of a window less its running mean that clears lock |
| 0x12 | `monitor_min` | 15:0 | 40 | monitor step, lower end of the window |
| 0x13 | `monitor_max` | 15:0 | 200 | monitor step, upper end of the window |
| 0x14 | `dither` | 2:0 | 1 | DTC codes, dither amplitude n, 0 stops the calibration |
| 0x15 | `kdco_preset` | 7:0 | 24 | gain count difference used when the gain counts were skipped |

The reset values give a cold start at N = 25.6 (6.4 GHz) once `enable` is written. Read-only registers are given in the next table.

| Address | Field | Bits | Content |
|---|---|---|---|
| 0x20 | `state` | 3:0 | sequencer state |
| 0x20 | `lock` | 4 | lock flag |
| 0x20 | `cal_fail` | 5 | calibration failed |
| 0x20 | `monitor_done` | 6 | monitor result valid, 0 while a request is pending |
| 0x20 | `monitor_fail` | 7 | monitor step outside `monitor_min` to `monitor_max` |
| 0x20 | `g_limit` | 8 | `g` reached 64 or 1023 codes |
| 0x20 | `lock_lost` | 9 | lock fell since enable (sticky until reset) |
| 0x20 | `monitor_pending` | 10 | monitor request pending |
| 0x20 | `fail_cause` | 15:12 | 1 band railed, 2 three band hops, 3 `g` railed, 4 FLL open after 15 windows, 5 gain count below 8, 6 drift past band 0 or 127 in a relock |
| 0x21 | `monitor_step` | 15:0 | monitor count difference, 1.907 kHz per fine LSB a count |
| 0x22 | `kdco_count` | 15:0 | gain count difference between fine codes 64 and 960 over 384 cycles |
| 0x23 | `g` low | 15:0 | 2^-8 DTC code |
| 0x24 | `g` high | 1:0 | 2^8 DTC codes |
| 0x25 | `alpha_now` | 9:0 | 1/32 fine LSB |
| 0x26 | `beta_now` | 15:0 | 2^-14 fine LSB |
| 0x27 | `cb` | 6:0 | band code |
| 0x28 | `fb` | 9:0 | fine code |
| 0x29 | `rho_sum` | 15:0 | correlation sum S of the last 2048-decision window, two's complement |

## 4. Lock sequence

With `enable` written and `preset_start` clear, the sequencer runs the steps in the next table. Cycles are reference cycles from the write of `enable`, and a count step includes 8 cycles for the codes and the counter's synchroniser to settle. In the band search and the FLL the decision is taken 8 cycles after the count ends, once the shift-and-add product of the count is formed.

| State | Code | Step | Cycles | Time |
|---|---|---|---|---|
| idle | 0 | codes follow the fields, modulator stopped | | |
| settle | 1 | `cb` 64, `fb` 512 | 50 | 0.2 µs |
| band | 2 | 7-step binary search of `cb` at modulus `n_int`, counting `div` over K = 128 (4 steps) and 256 (3 steps) against K·N/`n_int`, then the other band of the final pair counted over 256 and the nearer one kept | 4·144 + 4·272 = 1664 | 6.7 µs |
| fll | 3 | modulator running, `div` counted over 256 cycles, `fb` moved by 3·`n_int` LSB a count of error until the error is within ±1, a band hop with `fb` back to 512 when `fb` would pass 64 or 960 | 272 a window, 1 to 3 in the bench, at most 15 | 1.1 to 3.3 µs |
| gain | 4 | modulus 16, `div` counted over 384 cycles at `fb` 64 and 960, `alpha` = 688 / difference in 1/32 LSB (so that `alpha`·K_DCO = 0.25 MHz), `beta` = 10·`alpha` | 2·392 + 17 = 801 | 3.2 µs |
| acquire | 5 | filter from the FLL code at gear ×128 then ×8, each gear for at least `gear_cycles` and until the phase is captured (below) | 256 to 2048 | 1.0 to 8.2 µs |
| lms | 6 | LMS from `mu_start`, halved every `mu_cycles` down to `mu` (1024 to 64), a gear repeated up to seven times while `g` still moves; the first LMS gear at filter gear ×8, the rest at ×1 | 768 to 6144 | 3.1 to 24.6 µs |
| track | 7 | LMS at `mu`, dither and calibration running, near an integer and at slow fractions until `g` is trained (section 5) | | |

The short path sums to 15.2 µs. The lock time that the SoC sees is the later of the rise of `lock` (staying high) and the times from which the frequency stays within 50 ppm and `g` within 2 % of its final value. In the logic bench on commit f8d8cb3 the 115 cold starts (tt, ss and ff, N = 19.2 to 25.6 with slow fractions from either side of an integer, near-integer ratios at ff, four noise seeds at 19.2, 25.6 and 25 + 1/64) locked between 14.2 and 18.4 µs from reset, median 15.3 µs, and the same cases rerun with eight other noise seeds (920 cold starts) reached at most 19.0 µs. The worst of them are slow fractions at ss, where the LMS gears repeat. These figures come from the logic bench's behavioural loop with the real logic, not from a transistor run. With `div` high for its real time in the bench and the capture blocks counted in acquire alone (commit 4f25339), the same 115 cold starts locked between 14.5 and 19.0 µs, median 15.2 µs, and the 40 cold starts at the tt mix with the target 73 fine LSB from mid-range between 14.5 and 15.3 µs. The 240 cold starts at ss and at the ss mix at fractions of 1/256 to 1/64 either side of an integer (section 8) first locked between 14.50 and 21.20 µs (commit 58a0783), and 28 of them, all at 1/128 and 1/192, locked after 20 µs, because the ×8 acquire gear ended there by its time limit. The ×8 gear of a start now trains `g` on the modulator's shift (section 5), and on commit 2deb270 the 240 locked between 14.50 and 17.61 µs, median 15.56 µs, and over eight other noise seeds (scratch runs of `logic_bench slow` with `LOGIC_SEED` 301 to 308, 1,920 cold starts) between 14.50 and 18.62 µs (`doc/fail-logic-slow-fraction-capture.md`). With the sequencer's products formed by shift and add (commit 3eb2e6c, section 9) the 240 locked between 14.78 and 18.96 µs, median 15.99 µs, and the same eight seeds between 14.78 and 17.70 µs, median 15.84 µs, all from the behavioural loop with the real logic. The design target is 17 µs and the specification's limit 20 µs. `beta` = 10·`alpha` puts the integral zero at 0.78 MHz, about a quarter of the crossover.

The detector samples the level of `div`, so it gives no frequency information while the phase slips, and the loop holds a frequency error only up to the proportional step, `alpha`·K_DCO times the gear (32 MHz at ×128). The FLL's exit at ±1 count in 256 cycles leaves up to 25 MHz at N = 25.6, which is why the top gear is ×128 (`doc/fail-logic-acquire-capture.md`). An acquire gear ends after `gear_cycles` once two consecutive 64-cycle blocks each held 16 to 48 high decisions, or after 8·`gear_cycles`. A slipping phase shows at most one such block as it passes zero. The blocks are counted in acquire only, from the first cycle of each gear, and the count and both block flags are cleared in every other state. When the decisions of the gain counts, where `div` at modulus 16 makes about half of the decisions high, filled the first block, the model's top gear was left after 128 cycles in the middle of its first slew (`doc/fail-model-wireload-tt-reentry.md`).

The first LMS gear runs with the filter still at ×8. A preset of `g` up to 85 % off moves the mean DTC delay by g·(1 − ā) as it trains, a phase ramp of up to 0.2 ps a cycle at ss against a ×1 step of about 0.16 ps, so at ×1 the integral path overshoots by up to 190 ppm and the frequency and the lock windows settle late (`doc/fail-logic-lms-slew-x1.md`). The filter drops to ×1 at the first halving of `mu`.

A bad lock window in lms sends the sequencer back to acquire at the top gear. In track it resumes acquire at ×8 with the tracking `mu` and returns to track without the LMS gears, the path of a monitor return, and `g` and the trim's window count are kept, so that one window never puts the ×128 steps (12,000 ppm at ss) on the output. A second bad window before `lock` has risen again means that the phase runs away faster than ×8 captures, and that resumes at the top gear, still keeping `g` and the trim. A count slip relocks through the FLL (below). A return whose ×8 gear ends by its time limit without capture starts once more from the top gear, because a phase slipping at ×8 gives the detector no frequency information, and before the count was held to 256 a quarter from the detector's start (section 5) neither the window sums nor the count slips in track saw an error of 1,000 ppm (`doc/fail-logic-reentry-x8-step.md`). In the bench on commit 4f25339 a 0.1 % DCO step in track at the budget's noise mixes dropped `lock` 1.05 µs after the step at both mixes, and over four seeds the loop was relocked as the SoC sees it 4.6 to 4.9 µs (ss) and 9.0 µs (ff) after the step. Mean `g` stayed within 0.37 % of its value before. The ss case at seed 3, which had moved mean `g` by 0.61 % by the LMS's wander (`doc/fail-logic-step-gain-wander.md`), reads 0.37 % since the capture blocks count in acquire alone, because its return now takes a different path through the gears. The monitor's return relocked in 3.6 to 3.8 µs at four seeds. Before that change, over eight other noise seeds (scratch runs with `LOGIC_SEED` 201 to 208) the ff case relocked in 6.9 to 10.0 µs and the ss case in 4.4 to 5.2 µs, with mean `g` within 0.41 %. With `mu` = 64 in track one ss seed had moved mean `g` by 0.55 %, against the bench's 0.5 %, by the LMS's own wander.

When the fine integral reaches either end of the fine bank, or the phase slips, the loop relocks through the FLL without the band search and the gain counts. `g`, `alpha`, `beta`, the trim's scale and its window count are kept, the LMS and the lock detector stop, and `lock` is low until the detector passes a window after the return. The integral counts as railed when it stays below 8 or above 1015 LSB for a whole 64-cycle block. The paths into a relock are given in the next table.

| Trigger | State | FLL start |
|---|---|---|
| integral railed over a block | track | one band toward the rail, `fb` 512 |
| count slip | lms, track | integral's code, band kept |
| integral railed over a block | lms, and acquire after the first top gear of a start | integral's code, band kept |

A rail found in track while the loop followed a drift gives the direction of the band step, so the FLL starts one band toward it. Elsewhere the phase was slipping, and since the detector samples the level of `div`, a slipping phase carries no frequency information and the integral rails on either side. The FLL then counts at the railed code first (`doc/fail-logic-relock-rail-direction.md`). A count slip needs two `div` edges off 256 in a quarter, an error of 0.8 % or more, which the top gear cannot capture from a slipping phase, so it is counted in the FLL as well (`doc/fail-logic-slip-top-gear.md`). The first top gear after the FLL of a cold start, or after a preset start, is left out because its slew can sweep the integral through a rail.

In a relock the FLL takes the step of every window, the closing one included, and hops one band with `fb` back to 512 whenever the next code lies outside 192 to 832, so it never closes on a railed code. Its windows count from zero, and its hops are limited by the window limit and the band ends alone, because a 3 % supply step can need three hops and a warming die a relock every few milliseconds. The loop then returns through the acquire gears like a monitor return, skipping the gain counts and the LMS gears, from the highest gear up to `gear_top` whose proportional step `alpha_now`·2^gear/32 is at most 192 LSB. The trim can raise `alpha` threefold at ss, and at `gear_top` the step of about 360 LSB was clipped at the nearer end of the bank, whose bias railed the integral again (`doc/fail-logic-relock-clipped-step.md`). The range of 192 to 832 needs a band step below 640 fine LSB. A relock before the loop first reached track returns through the LMS gears, because `g` may still be far off.

The bench's drift, supply-step and band-end cases are in section 8. Over nine noise seeds (scratch runs of `logic_bench steps` with `LOGIC_SEED` 11 to 18 and the default on commit ab05fe9, behavioural loop with the real logic) the supply steps in track relocked in 6.76 to 11.00 µs and those during a cold start in 7.34 to 18.20 µs. At seeds 31 and 32 (`logic_bench relock` on commit 61b0e02) every relock of the ±15 % drifts took 4.64 to 6.22 µs. Both commits differ from d8bc6c0 only in the window limit of a relock's FLL.

An LMS gear is repeated while `g` moved by more than `mu`/64 codes over it, about 1.5 times the spread of its dither once converged, and at most seven times. This gives a preset that is far off (the tt preset of `g` at ff is 47 % low at 4.8 GHz) the time it needs without slowing a preset that is close.

With `preset_start` set the sequencer goes from idle straight to acquire with `cb_preset`, `fbi_preset`, `g_preset`, `alpha` and `beta`, and the gears and LMS gears follow from their fields. With `hold` set as well it waits in state 9 (held) with the modulator, the DTC code and the divider program running and the filter and the LMS loaded from their presets every cycle. The lock detector runs in held. A write that clears `hold` starts acquire. The alignment runs of the transistor loop use held, and a preset start with `gear_cycles` and `mu_cycles` at 0 runs the loop at ×1 from the second edge after idle.

Calibration fails, with `cal_fail` set and the sequencer in state 10 holding its codes, when the FLL needs a hop beyond band 0 or 127, when a third band hop is needed in a cold start, when the FLL does not close in 15 windows, when the gain count difference is below 8, when `g` reaches a code limit in the lms or track states, or when a relock needs a band beyond 0 or 127 (`fail_cause` 6).

## 5. Loop

The filter keeps the integral path `fbi` in 10.14. At gear shift s, with bb high meaning that the DCO leads, each edge applies

    fbi <- fbi − (beta << s)·(2bb − 1)
    v    = fbi − (alpha << s)·(2bb − 1)          (alpha in 1/32 LSB, beta in 2^-14 LSB)
    fb   = floor(v + e),  e <- v + e − fb         (clamped to 0 and 1023)

so the 10-bit code carries the fraction of `v` in its average.

The LMS updates `g <- g + mu·2^-8·(a(k−3) − ā)·(2bb − 1)`, with `g` held in 10.24 and limited to 64 and 1023 codes. The mean ā of `a` is tracked with a time constant of 256 cycles, because over an accumulator period of M cycles `a` averages ½ − 1/(2M) (0.4 at N = 19.2), and with ½ in its place every run of equal decisions would drag `g` (`doc/fail-logic-lms-slew.md`). An update is taken only while 4 to 12 of the last 16 decisions were high, since a run says nothing of the residue. When the accumulator's period exceeds 32 cycles (an increment of `frac` or of 1 − `frac` below 2048/65536), the loop follows most of the residue's ramp and only the step at each wrap reaches `bb`. The update then takes only the 8 cycles on either side of each wrap, with weights of +¼ and −¼ by the side of ½ that `a` is on, and no run gate, because the balanced weights cancel any run of equal decisions (`doc/fail-logic-lms-slow-fraction.md`). With weights of ±½ the tracking `g` wandered by more than 2 % over 14 µs at ss and N = 25 + 1/64 (`doc/fail-logic-training-weight.md`). The LMS is stopped in every state but lms and track, except that in the ×8 acquire gear of a start (not a return) it trains `g` on the shift alone at `mu_start`, wherever the shift trains in the first LMS gear. Without it a cold start carried the preset's error of `g` through acquire as a sawtooth on the DTC delay, and at an accumulator period of two or three capture blocks (1/128 and 1/192) with the tt preset at ss that sawtooth held the ×8 gear to its time limit (`doc/fail-logic-slow-fraction-capture.md`). In track `mu` is 32, because at ss a DTC code is 0.55 % of `g`, and at 64 the wander of `g` in the logic bench's 100 µs at ss reached ±0.9 % (±0.55 % at 32), and in the model with the budget's detector-side noise it reached 2 % of the run's last sample, which set the lock time (`doc/fail-model-lock-gain-wander.md`).

Near an integer, with `frac` within 64/65536 of one, the accumulator's period exceeds 1024 cycles, and `a − ā` carries the integral path's drift, which the update would integrate. Within 2048/65536 of one, only the steps at the wraps reach `bb`, which for a fraction within 1/128 of an integer come once in a hundred cycles or more. In both cases `g` first trains on a seeded shift m of one DCO cycle. A step of m from 0 to 1 lengthens one division cycle by one DCO cycle, and `d` takes g·m codes more, so with the right `g` the two edges still meet and nothing moves. With a gain error, each edge at m = 1 is off by the error times one DCO period. The LMS weights the decision by −¼ for m = 1 and +¼ for m = 0, with no run gate, and takes nothing from `a`. m is independent of `a` and of the drift, so the weights average zero whatever `bb` does. m is bit 14 of a PRBS (x^15 + x^14 + 1, reset to 0x2B4D, stepped on every edge of `ckr`), so the shift is white and the loop does not follow it. Weights of ±½ made every LMS gear repeat at ss, because the spread of `g` over a gear then exceeded the repeat threshold of `mu`/64 codes (`doc/fail-logic-training-weight.md`).

The shift needs DTC codes up to g·(2 − a). Near an integer `a` stays where the modulator started for a thousand cycles or more, and at ff, where `g` reaches 830 codes at 4.8 GHz, there is no room for g·(2 − a) while `a` is near 0, so a cold start near an integer could not train `g` by 20 µs (`doc/fail-logic-near-integer-headroom.md`). Near an integer the accumulator is therefore held at 15/16 from the start of the modulator until `g` is trained, so the shift fits up to g = 955 codes, and the loop runs at the integer ratio meanwhile, at most 64/65536 of a reference cycle, 51 ppm at N = 19, away from the target. On release `a` carries on from 15/16 and the integral path takes up the small frequency step. At slow fractions outside that zone the accumulator runs, and the shift runs wherever it fits, which at ff and 4.8 GHz is the 22 % of each accumulator period where `a` is above 0.78.

Near an integer the shift runs in lms and track until `g` is trained. Training ends in track after a block of 256 shifted cycles over which `g` moved by at most `mu`/16 codes, and `g` is then held until the next preset load. At slow fractions the shift runs only in the first LMS gear (`mu_start`, repeated while `g` still moves), and the wrap updates take the later gears and track. The shift measures the DTC's step over the codes from d to d + g, while the residue uses the codes from 0 to g, and on the curved DTC of the worst mismatch seed at ss the two differed by 6 % or more: with the shift training into track, the model's spur at 25 + 1/64 at ss rose from −50.2 to −33.6 dBc (`doc/fail-logic-slow-fraction-spur.md`). The rules are given in the next table.

| Rule | Reason |
|---|---|
| n_int plus the usual carry (1 when `frac` is near 1) within 17 to 30 | the shift moves the modulus by one either way |
| `d` with the shift, plus 2·`dither` and a margin of 2 to 3 codes for rounding and the step of `a`, at most 1023 | the DTC's range |
| m dropped on the carry of a small `frac`, held on the missing carry of a `frac` near 1 | the modulus never moves by two in one cycle, and `d` stays in range after the wrap |
| samples where m was forced or held are not used | their mean is not zero |

While `g` is wrong, the shift puts a white error of ±ε·T/2 on the detector for a gain error ε and DCO period T, 8.3 ps at 10 % and 33 ps at 40 % near 6 GHz, until the LMS has removed it. The trained `g` is the DTC's mean step over the codes between d and d + g, while a wrap uses the codes from 0 to g. With a DTC that is not linear, the two differ by the INL between those ranges, and the bench's DTC is linear, so the logic bench cannot show that difference and the model's spur runs cover it. In the logic bench's cold starts at ff with N = 20, 21 and 22 plus 1/65536 and 16/65536, `g` was within 2 % of the DTC's gain from 13.6 to 14.3 µs and within 0.23 % at 20 µs. Beyond 2048/65536 of an integer m stays 0, and the codes and the LMS are exactly those of the design without the shift (`doc/fail-logic-frozen-lms-wrap.md`).

The lock detector counts `bb` in quarters of 256 cycles in the lms and track states (and in held). It judges at every quarter end, from running counts that take that cycle's decision, and gives its verdict two cycles later. `lock` is set when, over the last two quarters, |Σ(2bb − 1)| ≤ `lock_sum` and each quarter's |Σ(2bb − 1)| ≤ `lock_sum` as well, `bb` changes sign at least 16 times, `fbi` moves by at most 4 LSB, and no count slip occurred in the detector's last four quarters. A first detector judged fixed windows of 1024 cycles with every quarter held to `lock_sum`, so the last of the LMS slew kept the flag low for up to four quarters after the loop had settled, and it rose at 22.2 µs at ss (`doc/fail-logic-lock-window-slew.md`). Judged over the last two quarters, the flag can rise two quarters after the loop has settled, and in the bench's cold starts on commit f8d8cb3 it rose at most 2.75 µs after the later of the 50 ppm and 2 % times. A filter frozen off frequency gives a ramp of phase error. With the ring noise, the phase wanders around zero for some tens of cycles as the ramp passes it, and two quarters centred there can balance their sum and show enough sign changes, but each holds mostly one sign, so the quarter test keeps `lock` low. Each quarter is held to `lock_sum` at its own end.

Loss is judged on the window sum W, Σ(2bb − 1) over the last four quarters, less its running mean M. Each decision moves the integral path by its step, so W is the integral's change over the window in steps, and a steady slew such as a warming die needs moves W by its slope (by −61 at the ff mix at −9 ppm/µs, below). M is updated at every judgement by (W − M)/64, held in 1/64 and started from zero with the detector, so its time constant is 64 quarters (16 windows) and a steady slew leaves W − M alone. `lock` is cleared, and the window reported bad to the sequencer, when |W − M| > `loss_sum` or `bb` changes sign fewer than 16 times over the four quarters.

A count slip clears `lock` at its verdict, two cycles after the quarter end. The count of `div` edges is held to 256 a quarter from the detector's start rather than quarter by quarter, and any difference is a slip, after which the count starts again. Its low 11 bits suffice, because the counter, timed for `div` at 1.2 GHz, takes at most 1,229 edges in a quarter. In lock every reference cycle holds exactly one edge, about 1.9 ns before `ckr` samples the count, so the count moves once the phase has moved by about 2 ns. A 0.1 % step at ff carries the phase out of the detector's range within about 400 cycles, long before the integral has slewed, and the window sum then need not reach `loss_sum`. The count of 255 to 257 edges in each quarter that the detector used before never saw it (`doc/fail-logic-step-slip-range.md`).

The thresholds come from `bb` records with the ring's flicker FM and a warming ramp of −9 ppm/µs (10 °C a millisecond), made by the logic bench's statistics mode (`build/logic/obj/logic_bench lockstats` after `make logic`, behavioural loop with the real logic, commit 1d6a15c). Each record joins eight runs at N = 25.6 (seeds 20261 to 20268), each of 2^17 cycles in track after 12,000 cycles of cold start and 65,536 cycles in which the bench's copy of M settles, because at the ramp one run of a few milliseconds would carry the fine code to its end. The bench forms W − M from the record as `pll_lock` does. The mixes carry the budget's ring noise with its flicker corner, and "ring ×2" is the ring noise, white and flicker, 6 dB up. The rates assume a Gaussian tail about zero, and for the sign count about its mean, and one judgement every 256 cycles, 3.5·10^9 an hour. They are estimates from 4,072 overlapping windows a record, whose own counts bound a probability only near 10^-3. The next table gives the records.

| Record | Mean of W | rms of W − M | Largest \|W − M\| | Loss, `loss_sum` = 384 (per hour) | Largest pair sum | Sign changes of 4 quarters, mean and standard deviation | Loss, fewer than 16 changes (per hour) |
|---|---|---|---|---|---|---|---|
| tt mix | −33.9 | 23.6 | 88 | 8·10^-50 | 98 | 371, 22.3 | 9·10^-48 |
| ss mix | −17.3 | 14.9 | 56 | 9·10^-138 | 58 | 434, 18.9 | 3·10^-99 |
| ff mix | −60.9 | 31.9 | 123 | 6·10^-24 | 144 | 317, 25.1 | 7·10^-24 |
| tt mix, ring ×2 | −23.3 | 32.4 | 122 | 8·10^-23 | 118 | 265, 24.7 | 1·10^-14 |
| ss mix, ring ×2 | −13.9 | 23.3 | 90 | 3·10^-51 | 90 | 350, 23.2 | 8·10^-38 |
| ff mix, ring ×2 | −37.9 | 39.7 | 156 | 1.3·10^-12 | 150 | 217, 25.5 | 5.5·10^-6 |
| ff, detector-side 6 dB down | −73.9 | 38.8 | 138 | 1.6·10^-13 | 166 | 235, 25.7 | 3·10^-8 |
| ff, detector-side 6 dB down, ring ×2 | −41.1 | 43.1 | 158 | 1.8·10^-9 | 188 | 165, 22.3 | 4·10^-2 |

The design's false-loss rate is set below 10^-3 an hour at the noisiest corner, ff, with its ring noise 6 dB up, where `loss_sum` = 384 gives 1.3·10^-12 an hour and the sign count 5.5·10^-6. On W alone, without its mean, 192 would give 1.8·10^7 an hour at the ff mix, and 384 would still give 1.4·10^4 an hour with the detector-side noise 6 dB down (`doc/fail-logic-lock-flicker-warming.md`). That mix lies below the quieter DTC's own (`doc/fail-budget-dtc-noise.md`), and with its ring ×2 the sum gives 1.8·10^-9 an hour, but the Gaussian tail of its sign count gives 0.04 an hour for fewer than 16 changes, where the smallest of 4,072 windows held 71. That rate is above the target, and it is left open, because the count cannot fall below zero and no record here shows how far the Gaussian tail overstates it. A pair sum reached 188 in that record and 150 at the ff mix with the ring ×2, so `lock_sum` = 160 can delay a rise by a quarter there, and it is kept.

In `make logic` on commit 1d6a15c the 0.1 % DCO step in track dropped `lock` 1.57 to 2.08 µs after the step at the ss mix and 2.08 to 3.11 µs after it at the ff mix over four seeds, and the loop relocked, as the SoC sees it, 4.66 to 6.19 µs (ss) and 7.22 to 10.54 µs (ff) after the step, with mean `g` within 0.42 % of its value before. At ff the slip now ends the step, so the return starts at the top gear and the peak error over 64 cycles reached 5,100 to 9,400 ppm. The 1 % jump dropped `lock` 73 cycles after it, the held case never raised it, the 155 cold starts locked between 14.50 and 18.98 µs with no fall of the flag, and over the 100 µs tracks with flicker and the ramp at the tt, ss and ff mixes the flag stayed high. The model bench (`make model CORNER=tt`, `ss` and `ff` on commit 3907cc6, the fitted model with the real logic and no ramp) met every row, with lock at 4.8 and 6.4 GHz at 14.51 and 14.77 µs (tt), 15.02 and 15.02 µs (ss) and 14.57 and 15.28 µs (ff), as in the README's runs before this change to within about 0.01 µs. `make lockstats` was not run.

The loop-gain calibration runs in track with `trim_enable` set and `dither` non-zero. It measures the detector's gain with a dither and sets `alpha` so that the crossover f_c stays at its target whatever mix of ring and detector-side noise sets the error spread σ_t. A 23-bit PRBS (x^23 + x^18 + 1), reset to 0x5A5A5A and stepped on every edge of `ckr`, adds 2n codes to `d` when its top bit is high, with n = `dither`. This is a dither of ±n codes around a constant offset of n codes, and the loop takes the offset up as a fixed phase. The decision that the calibration takes at edge k met the code loaded at edge k − 3, so it is paired with the dither sign of that edge, the same pairing the LMS uses for `a`. Over a window the sum S counts +1 for each decision that agrees with its sign and −1 for each that does not. The first three windows after the calibration starts hold 1024 decisions and the rest 2048, and S is scaled to 2048 decisions, so ρ = S/2048.

For a small dither δ = n·T_DCO/g, ρ = K_PD·δ (√(2/π)·δ/σ_t for a Gaussian error). One decision moves the divider edge by α·K_DCO/(f_DCO·f_ref), so the loop gain per cycle is ρ·α·K_DCO·g/(n·f_ref), N cancels, and f_c = ρ·α·K_DCO·g/(2π·n). K_DCO is taken from the gain count, `kdco_count` = K_DCO·21504/f_ref, or from `kdco_preset` after a preset start. At the end of each window the product S·`alpha_now`·C·⌊g⌋, with C the gain count in use, is compared with `trim_target`·n·2^16, so one LSB of `trim_target` is 1.850 kHz of f_c and no divider is needed. A factor held in 1/256 scales the loaded `alpha` and `beta` alike, so β/α keeps its loaded ratio (10/512 after the gain counts, an integral zero at 0.78 MHz, near f_c/4). The factor's steps are given in the next table, with r the product over its target. The short windows take large steps so that a start from the gain counts, up to a factor of 3 low at ss, comes within about 20 % in 12 µs, and the long windows take small ones so that a noisy window moves the gain little.

| r | Short window | Long window |
|---|---|---|
| below 0.5 | ×2 | +1/8 |
| 0.5 to 0.75 | +1/4 | +1/8 |
| 0.75 to 0.875 | +1/8 | +1/32 |
| 0.875 to 1 | +1/32 | +1/32 |
| 1 to 1.125 | −1/32 | −1/32 |
| 1.125 to 1.25 | −1/8 | −1/32 |
| 1.25 to 1.5 | −1/8 | −1/8 |
| 1.5 to 2 | −1/4 | −1/8 |
| above 2 | ×½ | −1/8 |

Once a long window has found r within 0.75 to 1.25, a long-window step of 1/8 needs two long windows in a row outside that band on the same side, and a single such window steps by 1/32 towards it, so that noise alone does not step a settled loop coarsely (`doc/fail-logic-trim-settled-steps.md`). The factor stays within 1/16 and 16, and a step that would take `alpha` above 1023 or `beta` above 65535 is not taken. The reset target of 1767 is the budget's design f_c of 3.27 MHz (f_3dB 4.5 MHz).

The window decision runs once a window on one shift-add unit, a 43-bit register whose top 13 bits take an operand on every step while the whole register shifts right by one. After 30 steps it holds the operand times its low 30 bits plus the start value of its top. `alpha` and `beta` are registers, written only by a load and by the decision. The base values that the factor scales are copies of `alpha` and `beta` taken at the load, because the sequencer's values change after it (a preset start, a band search). The unit's schedule after the edge that ends a window is given in the next table.

| Phase | Steps | Operation |
|---|---|---|
| product, S | 30 | ⌊g⌋, taken at the window end, times S (0 when S is negative) |
| product, C | 30 | times the gain count C, limited to 255 |
| product, `alpha` | 30 | times `alpha_now`, a 40-bit product |
| compare | 40 | r = product − `trim_target`·n·2^16 and r ± goal/2^j for the eight bounds of the step table, bit-serial from the LSB with `trim_target`·n formed alongside, each sign taken at bit 39 |
| `alpha` | 13 | base `alpha` times the new factor plus 128, with its field limit, the factor formed serially as the multiplier |
| `beta` | 16 | base `beta` times the new factor plus 128, with its field limit |
| write | 1 | factor, `alpha`, `beta`, `rho_sum`, the window count and the settled and side flags |

The decision is exact, with the same products, bounds and limits as the step table, and is written on the 160th edge after the window's last decision instead of on that edge. `rho_sum` is written on the same edge, so the observed S moves with the step that it caused. A load abandons a decision in progress. Windows hold at least 1024 decisions, so a decision always lands before the next window ends. A scratch testbench ran this unit beside the combinational one it replaced, with `bb` one edge later, over 60 runs of 40,000 cycles with random fields and decision rates, and `alpha`, `beta` and `rho_sum` agreed at every cycle 161 cycles apart over 976 changes of `alpha` (`doc/fail-logic-trim-decision-latency.md`).

ρ has a standard deviation of about 1/√2048 = 0.022 over a long window against 0.13 to 0.2 at the design points, so near the target the factor wanders by a few steps. In the logic bench at the ss mix below, `alpha` went from 29 (1/32 LSB) to between 63 and 91 over the three short windows at five seeds, and then moved in steps of 1/32 around about 80. The window's S is read at 0x29 and traced as `rho`.

The dither sign is independent of `a`, so the LMS correlation of `bb` with a(k−3) − ā takes no bias from it, only a little noise. Its mean is the fixed offset, so the lock detector's sums stay centred. The dither acts as white detector-side noise of n DTC LSB rms (0.48, 0.90 and 0.25 ps at tt, ss and ff for n = 1). Through the closed loop's noise bandwidth of about 7 MHz about a quarter of it reaches the output, 0.12, 0.22 and 0.06 ps rms. The budget's time-domain loop model (`budget.simulate` of `model/budget.py` on the sources of `make budget`, at the design α·K_DCO, 65,536 cycles, seed 1) with the dither added as white noise of one LSB rms gave the jitter in the next table. These are estimates from simulated sensitivities and device noise through the loop model, not from a transistor run.

| Corner | Without dither (ps rms) | With a 1-code dither (ps rms) | σ_t without and with (ps) |
|---|---|---|---|
| tt | 1.441 | 1.469 | 2.08, 2.15 |
| ss | 2.128 | 2.150 | 4.24, 4.35 |
| ff | 0.991 | 1.004 | 1.21, 1.25 |

The first trim held the mean square of Σ(2bb − 1) over 64-cycle blocks at a fixed target. That statistic follows the loop gain only while the ring sets σ_t, and with the DTC's noise at ss the fitted model trimmed to an f_3dB of 1.84 MHz (`doc/fail-logic-trim-detector-noise.md`).

The pipeline for the rising edge k of `ckr`, with `a(k)` the accumulator before this edge's add, is given in the next table.

| Signal | Value loaded at edge k | Acts on |
|---|---|---|
| `a` | `a(k+1) = (a(k) + frac) mod 1` | |
| `p` | `n_int − 16 + carry(a(k) + frac) + m(k+1) − m(k)` | the division cycle from the next divider edge |
| `d` | `round(g·(1 − a(k) + m(k)))` + 2n·s(k), with s(k) the dither bit | reference edge k + 1 |
| `fb` | filter output above | the DCO from edge k |
| `bb_held` | taken on the falling edge before edge k, the decision of reference edge k − 1 | the filter at edge k |
| `bb_late` | `bb_held` | the LMS, the calibration, the lock detector and the sequencer at edge k + 1 |
| LMS step | `mu`·2^-8·(`a(k−2)` − ā), or ±`mu`/4 by `m(k−2)` | `g` at edge k + 1 |
| `g` | LMS with the step of edge k − 1 and `bb_late`, so with `a(k−3)` or `m(k−3)` | `d` from edge k + 1 |
| `alpha`, `beta` | the calibration's decision on the window whose last decision was taken at edge k − 160 | the filter from edge k + 1 |
| `cb`, forced `fb` in band and fll | the decision on the `div` count that ended at edge k − 8, with its product formed over the 7 edges between | the settling cycles of the next count |

The filter's `bb` at edge k is the decision of reference edge k − 1. That edge met the DTC code loaded at edge k − 2. The other blocks take the same decision one edge later, through `bb_late`, so at edge k they see the decision of reference edge k − 2, which met the code loaded from `a(k−3)`, `m(k−3)` and the dither bit s(k−3). The LMS forms its step from `a` two edges back and holds it for one edge, and the calibration takes the dither sign three edges back, so both pair the decision with the code that it met. Against the logic with every block on `bb_held`, the LMS, the lock detector and the sequencer act one edge later, which is negligible against their time constants of 256 cycles and more.

## 6. Monitor

A write of CONTROL with bits 0 and 3 set requests a monitor run. The request is held in `pll_regs` (`monitor_pending`) until the sequencer is in track, where it starts the monitor (state 8) and clears the request. A request written in the LMS gears, in a return, in a relock or during a monitor run therefore waits for track, and a write with `enable` clear drops it. While a request is pending `monitor_done` reads 0, so a second request hides the first result until its own run ends. The bench's cases of a request on the first rise of `lock`, a second request and a request during a relock are in section 8. The filter holds `fbi`, the LMS and the lock detector stop, and `lock` stays low until a new window passes after the return. The modulus is fixed at 16 and `div` is counted over 4096 cycles at `fb` 256 and then at 768, after 8 settling cycles each. The difference D is `monitor_step`, and the mean fine step is D/512 counts a code, that is D × 16·f_ref/(4096·512) = D × 1.907 kHz per LSB. `monitor_fail` is set when D is outside `monitor_min` to `monitor_max`. The monitor takes 8208 cycles (32.8 µs) and returns through acquire at the top gear and ×8 to track, with the LMS at `mu`, because the divider phase is random after it.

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
| `rho` | correlation sum S of the last calibration window |

`bash tb/build_cosim.sh` (or `make cosim`) builds `build/cosim/pll_ctrl_cosim.so` with `ngspice vlnggen`. The build patches vlnggen's shim so that the Verilator context outlives the setup call (`doc/fail-logic-cosim-context.md`). A run copies the library into its own folder first, so that a rebuild does not disturb a run in flight.

`bash tb/cosim/run_smoke.sh` runs `tb/cosim/smoke.sp` with the writes of `tests/cases/cosim_smoke.mem` (written by hand: `g_preset` 600 codes, `alpha` 4 LSB, `beta` 0.0625 LSB, `mu` 0, no gears, preset start). The deck drives `ckr`, `rst`, `bb` and `div` through 200 Ω with 30 ps edges and rebuilds the codes from the `dac_bridge` outputs at 45 edges from the first edge of the running modulator. It checks `p`, `d` and `fb` against the expected sequences at every edge, the trace header, and that a missing file, a garbled line and an unknown address each stop the run with their message.

## 8. Verification

`make logic` runs `tb/run_logic.sh`. It lints the RTL with `verilator --lint-only -Wall` (clean, no waivers in `rtl/`), builds and runs the closed-loop bench `tb/logic_bench.cpp` and runs the Icarus reset test `tb/reset_tb.sv`. It prints `failures` and `x_outputs` for signoff (bench `logic`). The bench runs in about 112 CPU seconds on commit 2deb270, of which the relock cases take about 55, and the whole script in about 2 minutes with the two Verilator builds. The drift cases of about 4 million cycles keep no record of cycles and judge each relock as it runs.

The bench closes the loop around `pll_ctrl` in C++ and drives it through its register bus like a host. The DCO period is linear in the band and fine capacitance (68 ps + 2.77 ps per band below 127 + 7.6 fs per fine code below 1023 at tt, scaled by 1.12 at ss and 0.88 at ff, with a weight error of up to 2 % on each band bit), shaped like the tt table of the dco bench at 125 °C. The cases marked "dco table" use instead the band tables of `tests/cases/dco_bands_<corner>.csv`, written by `tests/cases/make_dco_bands.py` from the dco bench's `dco_table.csv` at tt and ss at 125 °C and ff at −40 °C, with the period linear in the fine code between the two measured ends of each band. The ring adds a random walk of 0.60 ps rms a reference cycle at tt and ff and 0.755 ps at ss (L(1 MHz) of about −84 and −82 dBc/Hz), and the detector adds 0.3 ps rms. The cases marked "budget mix" take the sources of `doc/budget.md` section 3 instead, as given in the next table. The ring's walk is √(c·T_ref), the detector-side noise is the DTC's figure at full code and the bench's 0.3 ps in quadrature, and the fine step is set so that K_DCO near 6.4 GHz is the budget's.

| Mix | Ring c (as) | Ring walk (ps) | DTC (ps) | Detector side (ps) | DTC LSB (ps) | K_DCO (MHz/LSB) |
|---|---|---|---|---|---|---|
| tt | 50.1 | 0.448 | 1.46 | 1.49 | 0.481 | 0.274 |
| ss | 98.5 | 0.628 | 3.61 | 3.62 | 0.897 | 0.265 |
| ff | 21.6 | 0.294 | 0.66 | 0.73 | 0.251 | 0.250 |

The DTC LSB is 0.47, 0.87 and 0.25 ps at tt, ss and ff. The bench's divider takes the modulus that it reads at each edge and holds `div` high for 8 + (p mod 8) DCO cycles after its rising edge, as the transistor divider does. The detector samples the level of `div` with the DTC edge, and `div` clocks the logic's counter. A cold start writes `n_int`, `frac`, the LMS and gear fields, `g_preset` (tt's gain at the ratio, so 47 % low at ff and 85 % high at ss) and `enable`, and nothing else.

The mixes carry the ring's flicker FM as well, with the budget's 1/f³ corners of 495, 272 and 761 kHz at tt, ss and ff. It is the sum of 14 seeded first-order sections with poles two a decade from 10 Hz to 30 MHz, drawn from a stream of its own, so the white noise of a seed is as it was. A case can add a steady DCO ramp from reset (−9 ppm/µs for a die warming 10 °C a millisecond).

Frequency is taken from the DCO phase at the reference edges over 256 cycles. The bandwidth is measured from the ring's own noise: its kicks n(j) are white, the DCO's time increments follow them through 1 − H, and H = 1 − ⟨dX·N*⟩/⟨|N|²⟩ over 2048-cycle Hann-windowed segments gives |H| at 0.5 to 16 MHz, from which f_3dB is interpolated. The detector-side noise of the mixes reaches the increments without being part of the kicks, so those cases average four times as many segments (196,608 cycles). The estimate from the detector statistics, 1.6·f_c with f_c = sqrt(2/π)/σ_t·α·K_DCO/(2π·f), is printed beside it.

The cases and their results are given in the next table. The rows of the relock, monitor-request and slow-fraction cases come from the run on commit 3eb2e6c, and those of the flicker cases from the run on commit 2deb270. The other rows come from the run on commit 4f25339, and the table after the calibrated cases gives their figures on commit 2deb270.

| Case | Check | Result |
|---|---|---|
| preset start, N = 25.6, `g` from +5 %, mu = 4, 60,000 cycles | residue within 1 LSB over the last 8192 cycles | 0.58 LSB |
| same at N = 25 + 1/64 | same | 0.88 LSB |
| N = 25.6 and 25 + 1/64 | mean `p` equals the fraction | within 3·10^-5 |
| cold start, tt, N = 25.6, 25 + 1/64 and 20 + 1/64 | `p` equals n_int − 16 + carry in acquire, lms and track | 0 cycles off |
| preset start, N = 19.2, 25.6, 25 + 1/64, `g` from ±40 %, mu = 128 | `g` within 2 % over the last 2000 of 12,000 cycles | 0.32 to 1.20 % |
| preset start, N = 24 + 0, 1, 16 and −16/65536, `g` +10 %, DCO drifting 0.3 % | shift stopped before the last 1024 cycles, `g` held after it, no `cal_fail` | stopped at cycle 983, `g` −0.01 to −0.29 %, 0 moves |
| same | \|skew\| below 20 ps after 1000 cycles | 8.4 to 9.1 ps |
| same | `fb`, averaged over 256 cycles at each end, follows the drift within 6 LSB | −61.9 against −62.6 at each |
| preset start, N = 25.6 and 25 + 1/64, calibration on, mu = 16, 40,000 cycles | mean `g` over the last 20,000 cycles within 0.2 % of the same run with `dither` 0, mean of 2bb − 1 within ±0.01 | −0.059 and +0.025 %, −0.0009 and −0.0008 |
| preset start, N = 24 + 0, 1, 16 and −16/65536, `g` from ±10 % and ±40 %, mu = 128, 6000 cycles | `g` within 2 % over the 256 cycles before the first wrap (before cycle 4096 without one), shift stopped before them, `g` held after, no `cal_fail` | 16 of 16, within 0.01 to 0.80 %, stopped at 983 to 1559 |
| cold start, tt, ss, ff, N = 24 + 16/65536 | as the cold starts below, and `g` as in the row above | 3 of 3, within 0.23 to 0.85 % of its true value, stopped at cycles 4612 to 5626 against a first wrap at 6822 to 7087 |
| cold start, tt, ss, ff, N = 19.2, 25.6, 25 + 1/64 | 50 ppm and `g` within 2 % of final at 20 µs, lock flag raised, no `cal_fail` | 9 of 9, within 2.5 ppm, `g` within 0.89 % but 1.79 % at ff and 25 + 1/64 |
| cold start, ss and ss mix, N = 20 ± k, 22 + k, 23 − k and 25 ± k with k = 1/256, 1/192, 1/128, 1/96 and 1/64, four noise seeds | same, with the lock time and what set it printed | 240 of 240, lock at 14.78 to 18.96 µs, median 15.99 µs (before the ×8 gear trained `g`, 28 locked at 20.12 to 21.20 µs) |
| cold start on the dco bench's tables, tt, ss, ff, N = 19.2 and 25.6 | same | 6 of 6, within 2.5 ppm and 0.41 % |
| cold start, tt, target 0.9 of a band step above band 98, first divider edge at 0, 6.5, 12.25 and 19.75 DCO cycles | same | 4 of 4, 1.6 to 2.3 ppm |
| cold start, tt mix, tt dco table scaled so that 6.4 GHz lies 73 fine LSB below and above mid-range of band 97, first divider edge at 0 to 24.7 DCO cycles in steps of 1.3, a noise seed each | same | 40 of 40, lock at 14.49 to 15.26 µs |
| cold start, table scaled so that the top band is 3 times too slow | `cal_fail` and never lock | `cal_fail` at 6.64 µs (band railed), no lock |
| cold start, tt, N = 25.6, monitor requested at 36 µs | lock low from the request until relock, mean `g` over 1024 cycles within 0.5 % | relock 5.4 µs after the return, −3.7 ppm 4 µs after it, `g` +0.08 % |
| same | monitor step within 3 % of the table's mean step from 256 to 768 | 314.7 against 315.4 kHz/LSB |
| preset start held, fine code 100 ppm off | lock never raised in 20,000 cycles | never raised |
| cold start, tt, N = 25.6, DCO 1 % up at 36 µs | lock low within 1100 cycles | 73 cycles |
| cold start, ss, N = 25.6, at nominal ring noise and 6 dB above | lock raised by 32 µs and held to 132 µs, `lock_lost` clear | raised at 22.2 and 26.3 µs, 0 cycles low |
| budget mix at tt, ss, ff, N = 25.6, frequency step of ±1.5 and ±4.5 % at 36 µs in track (supply steps of 1 and 3 %) | relocked as the SoC sees it within 20 µs (flag, 50 ppm, `g` within 2 % of its mean before), no `cal_fail` | 12 of 12, 6.14 to 9.92 µs, one FLL entry each, band moved by up to 3 |
| same, ±4.5 % at 12, 14 and 16 µs of the cold start | locked within 20 µs of the step, `g` within 2 % of its final value | 18 of 18, 7.58 to 13.75 µs |
| cold start, tt, N = 25.6, monitor requested on the first rise of `lock`, and again once its result reads done | taken when track begins, `monitor_done` 0 from the second request until its run ends, one run each, relocked within 20 µs of each return | taken at 18.18 µs, 3.59 µs after each return, step −0.23 % on the table's |
| tt mix, −4.5 % step at 36 µs, monitor requested in the relock's FLL | one run once track is reached, relocked within 20 µs of its return | 1 run from 41.18 µs, relocked 3.59 µs after |
| budget mix at tt, ss, ff, N = 25.6, DCO drift of +15 % and −15 % at 9 ppm/µs from 36 µs | every relock within 20 µs, `lock` high at the end, no `cal_fail` | 6 of 6, 7 to 10 relocks a case, at most 6.03 µs each, band 97 to 88 and 104 at tt, 102 to 95 and 109 at ss, 88 to 79 and 98 at ff |
| tt mix, table scaled so that the target lies in band 109, drift of −45 % at 18 ppm/µs | FAIL with cause 6, no 256-cycle window beyond 50 ppm with `lock` high, no lock after the failure | 19 falls of the flag, FAIL at 24.145 ms in band 127, no rise after it |
| cold start, tt, N = 25.6, ring noise 6 dB below, at and above nominal, calibrated | measured f_3dB within 2 to 10 MHz, peaking at most 3 dB, lock, at 112 to 308 µs | 7 of 7, table below |
| cold start, N = 25.6, budget mix at tt, ss, ff, and ss with the ring 6 dB up, calibrated | same at 112 to 898 µs | |
| preset start, N = 25.6, budget mix at tt and ss, `alpha` and `beta` loaded at a third of their trimmed values (0.375 LSB), calibrated, 224,608 cycles | measured f_3dB within 2 to 10 MHz over the last 196,608 cycles, peaking at most 3 dB, lock, `alpha` at least doubled, β/α at its loaded ratio within one LSB of `alpha` | 2 of 2, 4.48 and 4.52 MHz, 1.45 and 1.50 dB, `alpha` 1.281 and 2.656 LSB, β/α at 1.010 and 1.004 of the loaded ratio (`bash tb/run_logic.sh` on commit 2e60306) |
| flicker generator of the ff mix, 2^21 draws | mean periodogram over its target within ±1 dB in each decade from 10 kHz to 10 MHz, slope between the outer decades −1 ± 0.05 | 1.009, 0.987 and 0.946, slope −1.014 |
| cold start, N = 25.6, budget mix at tt, ss and ff, DCO warming at −9 ppm/µs | lock raised by 32 µs and held to 132 µs, `lock_lost` clear | 3 of 3, raised at 15.56 µs, 0 cycles low |

The calibrated cases gave the figures in the next table. `alpha` is the value at the end of the run, and the budget's α·K_DCO for 4.5 MHz is given for the mixes.

| Case | f_3dB (MHz) | Peaking (dB) | `alpha` (LSB) | α·K_DCO (kHz) | Budget α·K_DCO (kHz) |
|---|---|---|---|---|---|
| tt, ring 6 dB below | 3.68 | 1.42 | 0.500 | 156 | |
| tt, ring nominal | 3.58 | 1.60 | 0.875 | 272 | |
| tt, ring 6 dB above | 3.35 | 1.54 | 1.688 | 525 | |
| tt mix | 4.47 | 1.56 | 1.281 | 351 | 327 |
| ss mix | 4.53 | 1.57 | 2.844 | 754 | 670 |
| ff mix | 4.32 | 1.49 | 0.781 | 195 | 186 |
| ss mix, ring 6 dB above | 4.47 | 1.55 | 3.344 | 886 | |

The mixes land within 0.2 MHz of 4.5 MHz, and the servo's wander shows in `alpha`. Runs of `build/logic/obj/logic_bench trim 1767` with `LOGIC_SEED` at 5, 7, 11 and 99 gave 3.87 to 5.00 MHz for the mixes, with α·K_DCO of 325 to 351, 654 to 712 and 164 to 187 kHz at tt, ss and ff, and peaking of at most 2.0 dB in any case. The ring-only cases settle 15 to 25 % lower, at 2.7 to 3.8 MHz over the same seeds. With little detector-side noise the error at the detector is more sharply peaked than a Gaussian, and a dither of ±1 code reads the slope at zero, which is steeper than the mean gain that the ring's wander sees, so the servo sets `alpha` low. With an earlier servo on long windows alone, a dither of 2 or 3 codes did not narrow that spread.

The figures in the two tables above come from the run on commit 4f25339, which reported 246 passed and 0 failed. The logic with the rising-edge copy of `bb`, the sequential calibration decision, the registered LMS step and the prescaled counter (commit 4d17876) also reported 246 passed and 0 failed. With the relock paths, the pending monitor request, the lock detector's new loss statistic and slip count, the shift training in the ×8 gear, the smaller arithmetic and the bench's flicker, warming, relock and slow-fraction cases, the run of `make logic` on commit 2deb270 reports 528 passed and 2 failed (`bash tb/run_logic.sh`, behavioural loop with the real logic, 112 CPU seconds for the bench). With a return through acquire keeping the tracking `mu` (commit 535e906, `doc/fail-logic-step-gain-wander.md`) it reports 529 passed and 1 failed, and the step case at ss, seed 3, reads +0.43 %. On commit 2deb270 `failures` read 2, and both were listed misses: the calibration's coarse step after settling at the ff mix with its detector-side noise 6 dB down (`doc/fail-logic-trim-flicker.md`) and the LMS's own wander of `g` over 32 µs of track at the ss mix, seed 3, of 0.68 % against the bench's 0.5 % (`doc/fail-logic-step-gain-wander.md`). The first stays listed in `tb/logic_misses.txt`. The key figures of the three runs are given in the next table.

| Figure | Commit 8d72d61 | Commit 4d17876 | Commit 2deb270 |
|---|---|---|---|
| worst residue, N = 25.6 and 25 + 1/64 (LSB) | 0.633, 0.828 | 0.644, 0.817 | 0.616, 0.805 |
| `g` error over the last 2000 cycles from ±40 % (%) | 0.336 to 0.833 | 0.363 to 0.906 | 0.391 to 0.870 |
| near-integer training, worst `g` error (%) | 0.238 | 0.264 | 0.271 |
| lock over the 155 cold starts (µs) | 14.49 to 18.98 | 14.49 to 18.39 | 14.50 to 17.11 |
| calibrated f_3dB, ring-only cases (MHz) | 3.40 to 3.83 | 3.37 to 3.94 | 3.31 to 3.86 |
| calibrated f_3dB, budget mixes (MHz) | 4.33 to 4.53 | 4.17 to 4.88 | 4.24 to 4.81 |
| largest peaking of the calibrated cases (dB) | 1.61 | 1.63 | 1.53 |
| `ff quiet mix`, settled, coarse steps after | 40.90 µs, 0 | 57.93 µs, 0 | 56.39 µs, 1 (listed miss) |
| monitor step (kHz/LSB) | 314.7 | 314.7 | 314.7 |

The runs differ because each block after the filter acts one edge later, the calibration's steps land 160 cycles later and the mixes carry flicker, which changes the course of every noisy run. `build/logic/obj/logic_bench relock` runs the relock cases alone, `steps` the short ones among them, and `LOGIC_TRACE` set to a relock case's name prints its state changes. The bench cannot see m itself. A step of m shows as a `p` other than n_int − 16 plus the carry, but a run of equal PRBS bits shows nothing, so the shift is taken as stopped 20 cycles after its last step.

The noise of the bench comes from one fixed seed, which `LOGIC_SEED` replaces for a scratch run. With seeds 7, 99, 5 and 11 the bench gave 81, 82, 82 and 82 passed. At seed 7 the cold start at ss and N = 25 + 1/64 missed with `g` 2.26 % from its final value at 20 µs, so that case is close to its limit. At these seeds the drift cases near an integer read 9.1 to 12.2 ps, and the near-integer cold starts reached track at 16.3 to 23.7 µs with `g` within 0.91 % of its final value at 20 µs. `build/logic/obj/logic_bench trim <target>` runs the calibrated cases alone at another `trim_target`, and a third argument sets `dither`.

The planted fault `signoff/faults/lms_sign.patch` inverts the sign of the LMS update in `rtl/pll_lms.sv`, where the held step is added to or taken from `g`. Applied with `patch -p1 --batch --forward` to a copy of `rtl/`, `tb/` and `signoff/` of commit 4d17876, the bench built there by `bash tb/run_logic.sh` reported 18 passed and 189 failed, against 0 failed for the clean tree, the near-integer cases included. On commit 84042ab, with the step as a shift and the bench's new cases, it reported 18 passed and 512 failed, against the two listed misses of the clean tree.

The reset test applies reset over three edges, then runs a cold start through the band search and a preset start with the loop, the LMS and the lock detector running, and after each step counts the output ports with an x or z bit, the read data of all 64 bus addresses included. It reads 0, and it read 1 in a scratch copy whose `lock_lost` flop had lost its reset.

## 9. Synthesis

`make synth` (`flow/synth.sh`) maps `pll_ctrl` with Yosys onto the slow RVT cells of the kit, with the hierarchy kept, and counts the instances of each module. Its counts on commit 99876db and on commit 3eb2e6c are given in the next table. ABC maps the whole block at once, so a module that did not change moves by a few tens from one run to the next.

| Module | Instances on 99876db | Instances on 3eb2e6c |
|---|---|---|
| `pll_sequencer` | 3,339 | 2,208 |
| `pll_regs` | 1,492 | 1,442 |
| `pll_trim` | 1,650 | 1,236 |
| `pll_dtc_code` | 1,687 | 1,069 |
| `pll_lms` | 1,269 | 1,024 |
| `pll_lock` | 1,406 | 916 |
| `pll_filter` | 918 | 765 |
| `pll_dsm` | 393 | 395 |
| `pll_div_counter` | 233 | 203 |
| `pll_ctrl` (top) | 29 | 29 |
| total | 12,416 | 9,287 |

The total is 51 % of the 18,226 instances of commit 8d72d61 (`doc/flow.md`), within the aim of 10,000. Of the 9,287 instances, 1,076 are flops and 2,082 are inverters. The kit's only resettable flop has active-low reset and set pins and an inverted output, and the mapping gives each flop its own inverter of `rst` (130 of the LMS's 243 inverters and 229 of the register block's 469 on their branches).

The changes are given in the next table. Apart from the sequencer's products and the exceptions given after the table, they give the same outputs as before, cycle for cycle.

| Module | Change |
|---|---|
| `pll_sequencer` | The band and FLL products are formed by shift and add over the eight edges after each count, from the count held in `count_start`, so the band search takes 64 cycles more and each FLL window 8 (section 4). |
| `pll_sequencer` | The filter is loaded from a preset flag and the fine code, the trim's gains come from the quotient, one band-step adder serves the search, the FLL hops and the relock, and the alpha division runs on the shift-and-add adder. |
| `pll_sequencer` | Registers of states that never coexist are shared (the band search base and the quotient, the band excess and `g`, the product and the first count), and the counts are held in 14 bits. |
| `pll_dtc_code` | The code sums g·(~a + 1 + m·2^16) from nine rows. Each of eight radix-4 rows selects 0, g, 2g or 3g by a pair of bits of ~a, the lowest row takes its pair plus one, and the ninth is g·m at 2^16. The headroom test is one sum. |
| `pll_trim` | The late dither sign is rebuilt from the PRBS taps, the window counts agreeing decisions, target × dither is formed bit-serially during the compare, and the new scale is formed one bit a step as the multiplier of the alpha steps. |
| `pll_lms` | The step shifts a − ā (or the training weight) left by the position of the highest set bit of `mu`. The weight is registered less one, so the sign from `bb` is an inversion and a carry, the shift runs in two one-hot stages, and sums and compares are ripple chains. |
| `pll_lock` | Both tests are made at the quarter end. Quarter sums are kept halved, a second count started from the last quarter's sum gives the pair sum, the sign changes saturate at 16 and the slip count is compared in its low 11 bits. |
| `pll_regs` | The read data selects the writable fields and the status separately. |
| `pll_filter` | The residue is added to `fbi` first, the proportional step of either sign is one adder, and both integral steps are formed before `bb` selects one. |
| `pll_div_counter` | The count is 14 bits, which is all that the sequencer and the lock detector read. |

The exceptions follow from register writes or counts that the loop does not make. The lock detector's outputs differ from before only after a write of `lock_sum` within a quarter, which the older quarter's test sees from the next quarter. The sequencer's coarse LMS flag now marks the first LMS gear, where it compared `mu` with `mu_start`, so the two differ only after a write of `mu_start` during the LMS gears. Its band-pair compare assumes that `n_int` and `frac` are not written between the last two band counts. `kdco_count` and `monitor_step` are held in 14 bits, exact below 16,384 edges, so a gain count made negative by a broken DCO wraps at 14 bits in place of 16. The trim keeps its own copies of the `alpha` and `beta` it was loaded with, because the sequencer's values change after the load.

The module changes were checked one at a time on their own branches from commit 99876db. Each module except the sequencer gave a `bash tb/run_logic.sh` log identical to that of commit 99876db but for the CPU time, and each was also compared with the module it replaces in a scratch side-by-side simulation on random inputs (the lock detector over 64 million cycles, the LMS over 6.4 million, the trim over 7.5 million, the register block over 400,000, the DTC code over 133 million inputs) with no difference. The filter was proven equivalent by Yosys's `equiv_induct`. With the sequencer's products the log moved from the band search on (section 8): the 395 cold starts locked between 14.78 and 18.96 µs, median 15.55 µs, against 14.50 to 17.61 µs, median 15.51 µs, on commit 99876db. The 18.96 µs is the slow fraction 25 − 1/64 at ss, seed 9, set by `g`, where the LMS gears repeat at a shifted time.

Two forms were tried and not kept. An active-low copy of `rst` passed to a module from one inverter in the top took about one instance a flop off that module's count in `make synth`, but the flow's synthesis flattens the block and folds the inverter back into each flop: a flattened synthesis of the trim with and without it gave 11,276 and 11,274 instances for the block. A 16 × 5 product shared by the band count and the FLL step saved about 300 instances, but it put a multiplexer and an adder on the path from the Gray count, the block's worst setup path.
