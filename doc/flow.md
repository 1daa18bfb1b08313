# flow: stock OpenROAD flow of the control logic

## 1. Design

`pll_ctrl` is taken from RTL to a routed block by the stock OpenROAD flow scripts (ORFS) of the asap7 platform in `$FLOW_HOME`. The script `flow/run.sh` runs the flow's `route` target with `flow/config.mk`, and then one OpenROAD session, `flow/report.tcl`, on the routed database. That session extracts the parasitics with OpenRCX, reads the SDC with propagated clocks, and writes the worst slack at the slow and fast corners, the antenna and routing state, the area and the power. `benches/flow.py` runs the script as the `flow` bench, reads the router's DRC report and the session's reports, and prints the figures. A report section that is missing or cannot be read ends the bench with exit code 1.

The flow reads every file in `rtl/` through Yosys's built-in slang frontend, so it synthesises whatever the RTL holds. It writes only under its work folder (`$SIGNOFF_DIR/orfs` under signoff, `build/flow` by `make flow`).

The files are listed in the next table.

| File | Content |
|---|---|
| `flow/run.sh` | the flow to `route`, then the report session |
| `flow/config.mk` | ORFS design configuration |
| `flow/pll_ctrl.sdc` | constraints, in ps and fF |
| `flow/post_cts.tcl` | timing repair once the clock tree is built |
| `flow/report.tcl` | extraction, slack, antenna check, area and power of the routed block |
| `benches/flow.py` | the `flow` bench and its report reader |
| `flow/synth.sh`, `flow/synth.tcl` | `make synth`: Yosys instance count on the slow libraries, a module a line |
| `tests/test_flow.py` | known-answer tests of the report reader |

## 2. Flow settings

Synthesis maps onto the slow Liberty, and placement, clock tree and repairs see both corners. The corners are the kit's Liberty views, given in the next table.

| Corner | Liberty | Supply (V) | Temperature (°C) | Used for |
|---|---|---|---|---|
| slow | SS, `$(WC_NLDM_LIB_FILES)` | 0.63 | 100 | synthesis, repair, setup and hold |
| fast | FF, `$(BC_NLDM_LIB_FILES)` | 0.77 | 0 | repair, setup and hold |
| typical | TT, `$(TC_NLDM_LIB_FILES)` | 0.70 | 25 | power, in the report session only |

The settings that differ from the platform's defaults are given in the next table.

| Variable | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | `slang` | the RTL is SystemVerilog |
| `CORNER` | `WC` | synthesis on the slow corner |
| `CORNERS`, `SLOW_LIB_FILES`, `FAST_LIB_FILES` | `slow fast` | the stock flow otherwise repairs one corner |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 30 %, 0.50 | room for the router, which met some 3800 violations in its first pass at 45 % and 0.60 |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | the repair after the tree reads the project's SDC again with the tree built |
| `HOLD_SLACK_MARGIN` | 20 ps | covers the move from placement to routed parasitics |
| `TNS_END_PERCENT` | 5 | setup repair on the worst 5 % of the failing endpoints |
| `PLL_CTRL_SETUP_ITERATIONS` | 100 | bound of the setup repair after the tree |
| `SKIP_INCREMENTAL_REPAIR` | 1 | no repair after global routing |
| `SKIP_REPORT_METRICS` | 1 | run time |
| `NUM_CORES` | `FLOW_CORES`, default 2 | the bench runs beside others |

The setup repair is bounded so that a path which fails by more than sizing can recover does not take the run's time, as the half-cycle paths of the logic before commit 4d17876 did (`fail-flow-bb-half-cycle.md`). The repair after global routing is skipped. Hold is repaired once, after the tree, with placement parasitics and a 20 ps margin, and the report session judges it on the routed, extracted block.

## 3. Constraints

### 3.1 Clocks

The clocks are given in the next table. Both are propagated once the tree is built, and every cell and net carries a 5 % derate (`set_timing_derate -early 0.95 -late 1.05`).

| Clock | Port | Period (ps) | Reason |
|---|---|---|---|
| `ckr` | `ckr` | 4000 | 250 MHz reference |
| `div` | `div` | 833 | the DCO's fastest band at any corner over the smallest modulus |

`div` is the DCO divided by 16 + p. A preset written through the bus can place the DCO in any band, and the fastest band reaches 19.2 GHz at ff and −40 °C (`make dco-sweep`, schematic, `doc/dco_sweep.md`), so the counter is timed at 19.2 GHz / 16 = 1.2 GHz at both corners.

### 3.2 Ports

Every input is driven by `BUFx2_ASAP7_75t_R` and every output carries 2 fF. The delays are given in the next table, all against `ckr`.

| Ports | Minimum (ps) | Maximum (ps) | Reason |
|---|---|---|---|
| `bb` | 13.4 | 31.3 | the retimer's clock-to-output, fast and slow corner |
| `rst`, `bus_write`, `bus_address`, `bus_write_data` | 0 | 1000 | a quarter period to the bus master; no minimum is credited |
| `cb`, `fb`, `p`, `d` | 0 | 2000 | the DTC and the divider read the codes at the reference edge, half a cycle after `ckr` |
| `bus_read_data`, `bus_error` and the observation outputs | 0 | 1000 | a quarter period to the reader |

The detector's retimer launches `bb` on the rising edge of `ckr`, and the logic takes it on the falling edge, so the input delays refer to the rising edge. They are the retimer's clock-to-output from `ckr` to `bb` at mid-rail, measured by the `bbpd` bench in its two polarity runs (schematic, `signoff sim signoff/fracpll.toml bbpd --corner ss,ff -j 2 --out build/bbpd_retime` on commit 1202d89). The minimum is the earlier edge at ff and the maximum the later edge at ss, rounded outwards, as given in the next table.

| Corner | `bb` falling (ps) | `bb` rising (ps) |
|---|---|---|
| ss | 31.283 | 27.695 |
| ff | 15.466 | 13.462 |

### 3.3 Exceptions

The SDC holds the exceptions in the next table, each with its reason beside it in the file.

| Exception | From | To | Reason |
|---|---|---|---|
| `set_max_delay 833 -ignore_clock_latency` | clock `div` | clock `ckr` | the count crosses in Gray code through two flops, so only the spread of its bits matters, and it is held to one `div` period |
| `set_false_path -hold` | clock `div` | clock `ckr` | the same crossing has no hold relation |
| `set_max_delay 4000 -ignore_clock_latency` | `rst` | clock `div` | the logic uses only differences of the count, and the first `div` edge after reset moves bit 0 alone, so a release that meets that edge delays the count by one edge |
| `set_false_path -hold` | `rst` | clock `div` | the same release has no removal relation |

No clock groups, multicycle paths or case analysis are set.

## 4. Results

### 4.1 Runs

The flow ran to the end on commit 4d17876 with `FLOW_CORES=4 python3 benches/flow.py --work build/flow` on a host of 8 cores shared with other jobs. Detailed routing left no violation after its fifth iteration, and the bench printed its figures. The slack after the clock tree comes from a separate OpenROAD session on that run's `4_cts.odb` with placement parasitics, the project's SDC and propagated clocks. Signoff has not run the bench.

The logic before commit 4d17876 was read after global routing only, on commit b5f5697 with one thread, where detailed routing was stopped in its second iteration after 31 CPU minutes of its first (3836 violations left). Its figures are estimates with global-route parasitics and are given for comparison in section 4.6.

The flow ran again on commit 2deb270, the logic with the relock paths, the pending monitor request, the lock detector's loss statistic and running slip count, the shift training in the ×8 gear and the smaller arithmetic of section 4.4's later counts (`FLOW_CORES=4 make flow` on a host of 8 cores that ran little else). Detailed routing left no violation. The slack after the clock tree was not read in that run. Synthesis in the flow gave 12,211 instances.

The flow ran a third time on commit 3eb2e6c, the logic of 9,287 instances in `make synth` (`doc/pll_ctrl.md` section 9), with `FLOW_CORES=4 make flow` on a host of 8 cores that ran few other jobs. Synthesis in the flow gave 9,365 instances with 1208.1 µm² of cells. Detailed routing left 2,566, 342, 164, 5 and then no violations after its five iterations. The slack after the clock tree comes from a separate OpenROAD session on that run's `4_cts.odb`, as for commit 4d17876. The figures of the last two runs are given in the next table.

| Figure | Commit 2deb270 | Commit 3eb2e6c |
|---|---|---|
| violations (routing, DRC, antenna) | 0, 0, 0 | 0, 0, 0 |
| setup slack after the tree, slow and fast (ns) | not read | +0.441, +0.645 |
| hold slack after the tree, slow and fast (ns) | not read | +0.043, +0.016 |
| setup slack routed, slow and fast (ns) | +0.319, +0.632 | +0.411, +0.631 |
| hold slack routed, slow and fast (ns) | +0.051, +0.020 | +0.045, +0.018 |
| power at a stated activity of 0.5 (mW) | 2.28 | 1.86 |
| die and cell area (µm²) | 5740.6, 1666.1 | 4550.7, 1312.0 |
| wall and CPU time on 4 threads (min) | 25.1, 81.0 | 11.8, 37.5 |

On commit 3eb2e6c the worst setup path after the tree is in the `div` counter, from its registered carry into the Gray code (`counter.carry` to `counter.gray[7]`, 833 ps period). The worst `ckr` path is the filter's half-cycle update from `bb_held`, at +0.573 ns. The sequencer's path from the Gray count, the worst on commit 2deb270, no longer leads, because its products moved to the shift-and-add unit. Detailed routing took 8.4 minutes of wall time and 31.5 CPU minutes of the 37.5. The power splits into 0.50 mW in the registers, 1.03 mW in the gates and 0.34 mW in the clock trees.

The sections below give the run on commit 4d17876 in detail.

### 4.2 Slack

The worst slack at each corner, with the 5 % derate and propagated clocks, is given in the next table.

| Corner | Setup after the tree (ns) | Hold after the tree (ns) | Setup routed (ns) | Hold routed (ns) |
|---|---|---|---|---|
| slow | 0.223 | 0.051 | 0.255 | 0.050 |
| fast | 0.627 | 0.020 | 0.630 | 0.020 |

Setup is met at both corners without setup repair: the repair after the tree found no violation, and the floorplan's repair only resized the reset's fanout into `bb_held`, whose recovery check missed with the ideal clock of synthesis. The worst setup path at the slow corner runs from the synchronised Gray count (`counter.gray_sync[15]`) through its decode and the sequencer's count difference into `sequencer.state`. The `div` counter meets its 833 ps period at the slow corner with 0.408 ns to spare, on the path from the prescaler's registered carry into `counter.gray[15]`, and the Gray crossing meets its 833 ps bound with 0.673 ns. The worst hold at the fast corner is on the crossing's second flop (`counter.gray_sync[9]`), and the hold repair after the tree inserted 366 buffers, mostly behind the bus inputs and the reset, whose minimum input delay is 0.

### 4.3 Power

The power at the typical corner (TT, 0.70 V, 25 °C) is 2.30 mW: 1.19 mW internal, 1.11 mW switching and 0.9 µW leakage, of which the registers take 0.55 mW, the gates 1.37 mW and the clock trees 0.38 mW. Both clocks run at 250 MHz, because in lock `div` averages the reference rate. The activity is a stated figure, not a simulation's: `set_power_activity -global -activity 0.5` per `ckr` cycle, `bb` at 0.5, and the bus and reset inputs static. An activity of 0.5 is that of random data on every net, more than the logic in lock shows, where the register file, the sequencer and the monitor hold still.

### 4.4 Area

The die is 5862.0 µm². The standard cells without fill and tap cells take 1699.8 µm² after the repairs, 32.9 % of the core, and synthesis gave 12,867 instances with 1579.7 µm² of cells.

`make synth` (`flow/synth.sh`) runs Yosys with the slang frontend and maps onto the slow RVT libraries of the flow, with the hierarchy kept, so that it can count each module. It does not run the flow's adder mapping or timing-driven ABC script, so its counts differ slightly from the flow's synthesis. Its counts before and after the change, on commits 8d72d61 and 4d17876, are given in the next table, with the generic cells of Yosys's `synth` beside them.

| Module | Instances before | Instances after | Generic cells before | Generic cells after |
|---|---|---|---|---|
| `pll_trim` | 7,032 | 1,645 | 8,943 | 1,382 |
| `pll_lms` | 2,092 | 2,119 | 2,539 | 2,529 |
| `pll_dtc_code` | 1,687 | 1,687 | 2,046 | 2,046 |
| `pll_dsm` | 393 | 393 | 281 | 281 |
| `pll_div_counter` | 231 | 233 | 137 | 144 |
| `pll_sequencer` | 3,287 | 3,279 | 3,500 | 3,473 |
| `pll_regs` | 1,486 | 1,486 | 1,008 | 1,008 |
| `pll_lock` | 1,074 | 1,078 | 1,092 | 1,076 |
| `pll_filter` | 918 | 918 | 885 | 885 |
| `pll_ctrl` (top) | 26 | 29 | 57 | 58 |
| total | 18,226 | 12,867 | 20,488 | 12,882 |

The block is about 70 % of its former size, against the aim of about 10,000 instances. The trim's window arithmetic, which was evaluated on every cycle, now takes 1,645 instances. Of the rest, the sequencer, the register block, the lock detector and the filter take 6,761 and were not changed here. The two per-cycle products remain: the DTC code's 18 × 18 product, which must give the same code as before, and the LMS step's 11 × 17 product, about 1,200 generic cells each. A flip-flop of the kit has only an inverted output, so each one costs two instances. On commit 3eb2e6c `make synth` gives 9,287 instances, 51 % of the 18,226 of commit 8d72d61, and the flow's synthesis 9,365 (section 4.1 and `doc/pll_ctrl.md` section 9).

### 4.5 Run time

The run took 32.8 minutes of wall time and 104.5 CPU minutes on 4 threads of a host with 8 cores, which other jobs shared. The steps are given in the next table, from the flow's own logs.

| Step | Wall (min) | CPU (min) |
|---|---|---|
| synthesis | 1.4 | 1.4 |
| floorplan | 0.7 | 0.8 |
| placement | 2.0 | 3.1 |
| clock tree and repair | 0.9 | 1.5 |
| global routing | 2.9 | 9.3 |
| detailed routing | 23.4 | 86.3 |
| fill | 0.2 | 0.2 |
| report session and the flow's own steps between | 1.3 | 1.9 |

Detailed routing takes most of the run, as before. The bench and its fault are therefore still not in `signoff/fracpll.toml`, and the flow's rows stand in `signoff/pending`.

### 4.6 Before and after

The next table sets the figures of this run beside those of the logic before the change, which were read after global routing on commit b5f5697 (section 4.1).

| Figure | Commit b5f5697, after global routing | Commit 4d17876, routed |
|---|---|---|
| setup, slow and fast (ns) | −4.169, −0.930 | 0.255, 0.630 |
| hold, slow and fast (ns) | 0.045, 0.019 | 0.050, 0.020 |
| `div` counter at the slow corner (ns) | about −0.17 | 0.408 |
| power at 0.5 activity (mW) | 3.09 | 2.30 |
| cell area (µm²) | 2307.4 | 1699.8 |
| synthesis instances | 18,696 | 12,867 |

The setup failure came from the half-cycle paths of the falling-edge capture of `bb` into the trim's window decision and the LMS (`fail-flow-bb-half-cycle.md`).

## 5. Planted fault

The fault `flow-hold`, to be entered in `signoff/fracpll.toml` with the bench, applies `signoff/faults/flow_hold.patch`, which sets `CORNERS = slow` in `flow/config.mk`. The flow then repairs setup and hold at the slow corner alone, while `flow/report.tcl` still reads both corners. It is a slip of the stock flow, which repairs one corner unless told otherwise.

It ran in a copy of the tree with the patch applied (`/tmp/flow_fault`, commit b5f5697, `FLOW_CORES=1`), and was stopped in detailed routing like the design's run of that commit. It has not been run on the logic of commit 4d17876. Read in the same way after global routing, the comparison is given in the next table.

| Figure | Design | Fault |
|---|---|---|
| hold buffers inserted after the tree | 294 | 187 |
| hold slack, slow (ns) | 0.045 | 0.016 |
| hold slack, fast (ns) | 0.019 | −0.011 |
| setup slack, slow (ns) | −4.169 | −4.174 |

The fast corner's hold goes negative once the repair leaves it out, so `flow.hold_slack_ns` fails the `flow_hold` row. The fault relies on no path added for it: the worst endpoints at the fast corner are register fields behind `bus_write_data` (−10.9 ps at `regs.lock_sum[8]`) and the reset's removal checks at `lms.g_reg`, which the design's own repair fixes. The figure comes from global-route parasitics, because neither run reached the bench's own reports.

## 6. What is not checked

The flow stops at `route`. Density fill, the final report and the GDS stream of the `finish` target are not run, because no check reads them, and no GDS is written. LVS is left out, because the flow's `make lvs` fails as installed. No DRC deck is run on a layout, so the violations are those of the detailed router and of OpenROAD's antenna check. IR drop is not analysed.

The kit's Liberty views are the corners of the flow, not the specification's extremes: the slow view is at 0.63 V and 100 °C against the specification's 0.665 V and 125 °C, and the fast view at 0.77 V and 0 °C against 0.735 V and −40 °C. No gate-level simulation of the netlist is run, because the kit holds no Verilog models of its cells, so the power's activity is a stated figure (section 4.3) and not a simulation's.
