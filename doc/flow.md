# flow: stock OpenROAD flow of the control logic

## 1. Design

`pll_ctrl` is taken from RTL to a routed block by the stock OpenROAD flow scripts (ORFS) of the asap7 platform in `$FLOW_HOME`. `benches/flow.py` runs it as the `flow` bench of `signoff/fracpll.toml`, in `$SIGNOFF_DIR/orfs`, and `make flow` runs the same bench in `build/flow`. The bench makes every run that it reads, and its steps are given in the next table.

| Step | Run by | Content |
|---|---|---|
| dump | `tb/run_logic.sh activity` | the logic bench built with tracing, a cold start at tt to lock and 4,096 reference cycles in track at N = 25.6 and 19.2, a VCD each (section 5) |
| clock tree | `flow/run.sh WORK cts` | synthesis, floorplan, placement, the tree and its repair, then `flow/stage.tcl` on `4_cts.odb` |
| route | `flow/run.sh WORK route` | global and detailed routing |
| report | `flow/run.sh WORK report` | `flow/report.tcl` on `5_route.odb`: extraction, slack, antenna and routing state, area, and power at each ratio |

`flow/stage.tcl` reads the slack at the slow and fast corners after the tree, with placement parasitics, the project's SDC and propagated clocks, as the repair after the tree saw them. Where a setup or hold slack there is negative, the bench prints the slacks of that stage, a note naming the stage and the failing figure, and `ended_after_cts = 1`, and leaves routing and the report out. The violations and the power are then not printed, so their rows fail as well. A passing stage never ends the run. A failed step, a missing report or section, and an unparsed line end the bench with exit code 1.

The bench prints the figures in the next table as `name = number`.

| Figure | Content |
|---|---|
| `violations` | detailed-routing DRC violations, antenna violations and an unrouted flag, summed |
| `setup_slack_ns`, `hold_slack_ns` | worst routed slack over the slow and fast corners |
| `setup_slack_slow_ns` and the three alike | routed slack at each corner |
| `power_mw` | the greater of the powers at N = 25.6 and 19.2, or the power at the stated activity where the traced bench could not be built or run |
| `power_n25_6_mw`, `power_n19_2_mw` | power at each ratio |
| `registers_annotated_n25_6`, `inputs_annotated_n25_6` and the two alike | register outputs and non-clock inputs that the dump annotated at each ratio |
| `registers`, `inputs` | register outputs and non-clock inputs of the routed block |
| `power_from_dump` | 1 where the power comes from the dump, 0 at the stated activity |
| `area_um2`, `cell_area_um2` | die area and standard-cell area without fill and tap cells |
| `wall_minutes`, `cpu_minutes`, `threads` | the bench's wall time, the CPU time of all its processes, and the flow's thread count |

The flow reads every file in `rtl/` through Yosys's built-in slang frontend, so it synthesises whatever the RTL holds. It writes only under its work folder.

The files are listed in the next table.

| File | Content |
|---|---|
| `flow/run.sh` | the flow's steps and the report session |
| `flow/config.mk` | ORFS design configuration |
| `flow/pll_ctrl.sdc` | constraints, in ps and fF |
| `flow/post_cts.tcl` | timing repair once the clock tree is built |
| `flow/stage.tcl` | slack after the clock tree |
| `flow/report.tcl` | extraction, slack, antenna check, area and power of the routed block |
| `benches/flow.py` | the `flow` bench, its dump, VCD, netlist and report readers, and its SAIF writer |
| `tb/logic_bench.cpp`, `tb/run_logic.sh` | the activity dump, a mode of the logic bench |
| `flow/synth.sh`, `flow/synth.tcl` | `make synth`: Yosys instance count on the slow libraries, a module a line |
| `tests/test_flow.py` | known-answer tests of the bench's readers |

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
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 30 %, 0.40 | room for the router, which met some 3800 violations in its first pass at 45 % and 0.60, 2,566 at 30 % and 0.50, and 2,171 at 30 % and 0.40 |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | the repair after the tree reads the project's SDC again with the tree built |
| `HOLD_SLACK_MARGIN` | 20 ps | covers the move from placement to routed parasitics |
| `TNS_END_PERCENT` | 5 | setup repair on the worst 5 % of the failing endpoints |
| `PLL_CTRL_SETUP_ITERATIONS` | 100 | bound of the setup repair after the tree |
| `SKIP_INCREMENTAL_REPAIR` | 1 | no repair after global routing |
| `SKIP_REPORT_METRICS` | 1 | run time |
| `NUM_CORES` | `FLOW_CORES`, else `BENCH_WORKERS`, else a quarter of the host's cores, at most 4 | the bench runs beside others, and CI sets `BENCH_WORKERS=2` on 8 cores |

The utilisation, the density and the bound on the setup repair are chosen for run time as well as for the result. Detailed routing takes most of the run (section 4.2), and its time follows the violations of its first iteration, which the low density keeps to about 2,200 on the present logic. On commit 3c63bc4 with four threads a density of 0.40 in place of 0.50 took the bench from 44.6 to 37.6 CPU minutes and from 14.5 to 12.3 minutes of wall time, with the same die, setup slack +0.420 and +0.635 ns and hold +0.051 and +0.020 ns routed at slow and fast, and 1.58 mW (`FLOW_CORES=4 python3 benches/flow.py` in a scratch copy, beside a run at 25 % and 0.45 that took 40.3 CPU minutes). Under the planted fault the copy at 0.40 ended after the tree with the fast hold at −0.018 ns. The setup repair is bounded so that a path which fails by more than sizing can recover does not take the run's time, as the half-cycle paths of the logic before commit 4d17876 did (`fail-flow-bb-half-cycle.md`). The repair after global routing is skipped. Hold is repaired once, after the tree, with placement parasitics and a 20 ps margin, and the report session judges it on the routed, extracted block.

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

### 4.1 Sign-off run

The bench ran once in full on commit 83bca4c, with `BENCH_WORKERS=2 signoff sim signoff/fracpll.toml flow --out build/flow_sim` on a host of 8 cores shared with other jobs. All four rows under it were met. The figures are those of the routed layout, with OpenRCX parasitics, at the kit's Liberty views, and the power is from the dump of the RTL (section 5). They are given in the next table.

| Figure | Value |
|---|---|
| violations (routing, DRC, antenna) | 0, 0, 0 |
| setup slack after the tree, slow and fast (ns) | +0.410, +0.631 |
| hold slack after the tree, slow and fast (ns) | +0.051, +0.020 |
| setup slack routed, slow and fast (ns) | +0.411, +0.631 |
| hold slack routed, slow and fast (ns) | +0.045, +0.018 |
| power at N = 25.6 and 19.2, from the dump (mW) | 1.57, 1.53 |
| register outputs and non-clock inputs annotated, each ratio | 1,068 of 1,076, 25 of 25 |
| die and cell area (µm²) | 4550.7, 1312.0 |
| synthesis in the flow | 9,365 instances, 1208.1 µm² |
| hold buffers after the tree | 302 |
| wall and CPU time on 2 threads (min) | 20.7, 37.9 |

The bench ran again in full on commit f9d16d0, whose code differs only in the place of the dump's functions in `tb/logic_bench.cpp`, with the same command and `--out build/flow_sim_final`. It printed the same figures in 21.0 minutes of wall time and 38.4 CPU minutes. The slack and the area equal those of the run on commit 3eb2e6c (section 4.3), which had the same RTL and settings. The slack after the tree is that of `flow/stage.tcl`. The power of 1.57 mW at 6.4 GHz splits into 0.29 mW in the registers, 0.95 mW in the gates and 0.34 mW in the clock trees. At 4.8 GHz the gates take 0.90 mW and the rest is the same. The same block at the stated activity of 0.5 drew 1.86 mW on commit 3eb2e6c, where the registers took 0.50 mW. In track most registers hold still, so the registers draw less from the dump than at the stated activity, while the gates draw close to it.

### 4.2 Run time

The steps of the sign-off run are given in the next table, from the flow's own logs. The last row holds the dump, the sessions of `flow/stage.tcl` and `flow/report.tcl`, and the flow's own steps between.

| Step | Wall (min) | CPU (min) |
|---|---|---|
| synthesis | 0.45 | 0.46 |
| floorplan | 0.34 | 0.37 |
| placement | 1.00 | 1.38 |
| clock tree and repair | 0.40 | 0.58 |
| global routing | 1.40 | 2.68 |
| detailed routing | 15.83 | 30.98 |
| fill | 0.08 | 0.08 |
| dump, stage and report sessions, and the rest | 1.17 | 1.33 |
| total | 20.67 | 37.85 |

Detailed routing left 2,566, 342, 164, 5 and then no violations after its five iterations, which took 4.9, 5.4, 3.0, 1.0 and 0.1 minutes of wall time. The bench's CPU time is that of all its processes, and `time` gave 37.9 CPU minutes for the whole `signoff sim` command.

In CI the flow takes four threads (`FLOW_CORES=4` from `.ci/run` on 8 cores). In the CI run on commit 3c63bc4, still at a density of 0.50, the bench printed the same slack, violations, power and area, and took 14.5 minutes of wall time and 44.6 CPU minutes, of which detailed routing took 8.8 minutes of wall time and 33.0 CPU minutes over the same five iterations. At the present density of 0.40 the CI run on commit faaba9c routed with no violation, setup slack +0.420 and +0.635 ns and hold +0.051 and +0.020 ns at slow and fast, 1.58 mW at N = 25.6 and 1.54 mW at 19.2 from the dump, on the same die of 4550.7 µm², in 11.4 minutes of wall time and 33.6 CPU minutes. Four threads cost about 7 CPU minutes more than two and save about 6 minutes of wall time, which CI needs, since signoff starts the flow 13 minutes into its spec phase (`doc/ci_cost.md`). Under the planted fault the bench ended after the clock tree in 2.1 minutes and 2.8 CPU minutes, with the fast hold at −0.018 ns.

### 4.3 Earlier runs

The flow ran to the end on commit 4d17876 with `FLOW_CORES=4 python3 benches/flow.py --work build/flow` on a host of 8 cores shared with other jobs. Detailed routing left no violation after its fifth iteration, and the bench printed its figures. The slack after the clock tree comes from a separate OpenROAD session on that run's `4_cts.odb` with placement parasitics, the project's SDC and propagated clocks. That run was made outside sign-off.

The logic before commit 4d17876 was read after global routing only, on commit b5f5697 with one thread, where detailed routing was stopped in its second iteration after 31 CPU minutes of its first (3836 violations left). Its figures are estimates with global-route parasitics and are given for comparison in section 4.8.

The flow ran again on commit 2deb270, the logic with the relock paths, the pending monitor request, the lock detector's loss statistic and running slip count, the shift training in the ×8 gear and the smaller arithmetic of section 4.6's later counts (`FLOW_CORES=4 make flow` on a host of 8 cores that ran little else). Detailed routing left no violation. The slack after the clock tree was not read in that run. Synthesis in the flow gave 12,211 instances.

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

Sections 4.4 to 4.8 give the run on commit 4d17876 in detail.

### 4.4 Slack, commit 4d17876

The worst slack at each corner, with the 5 % derate and propagated clocks, is given in the next table.

| Corner | Setup after the tree (ns) | Hold after the tree (ns) | Setup routed (ns) | Hold routed (ns) |
|---|---|---|---|---|
| slow | 0.223 | 0.051 | 0.255 | 0.050 |
| fast | 0.627 | 0.020 | 0.630 | 0.020 |

Setup is met at both corners without setup repair: the repair after the tree found no violation, and the floorplan's repair only resized the reset's fanout into `bb_held`, whose recovery check missed with the ideal clock of synthesis. The worst setup path at the slow corner runs from the synchronised Gray count (`counter.gray_sync[15]`) through its decode and the sequencer's count difference into `sequencer.state`. The `div` counter meets its 833 ps period at the slow corner with 0.408 ns to spare, on the path from the prescaler's registered carry into `counter.gray[15]`, and the Gray crossing meets its 833 ps bound with 0.673 ns. The worst hold at the fast corner is on the crossing's second flop (`counter.gray_sync[9]`), and the hold repair after the tree inserted 366 buffers, mostly behind the bus inputs and the reset, whose minimum input delay is 0.

### 4.5 Power, commit 4d17876

The power at the typical corner (TT, 0.70 V, 25 °C) is 2.30 mW: 1.19 mW internal, 1.11 mW switching and 0.9 µW leakage, of which the registers take 0.55 mW, the gates 1.37 mW and the clock trees 0.38 mW. Both clocks run at 250 MHz, because in lock `div` averages the reference rate. The activity is a stated figure, not a simulation's: `set_power_activity -global -activity 0.5` per `ckr` cycle, `bb` at 0.5, and the bus and reset inputs static. An activity of 0.5 is that of random data on every net, more than the logic in lock shows, where the register file, the sequencer and the monitor hold still.

### 4.6 Area, commit 4d17876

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

The block is about 70 % of its former size, against the aim of about 10,000 instances. The trim's window arithmetic, which was evaluated on every cycle, now takes 1,645 instances. Of the rest, the sequencer, the register block, the lock detector and the filter take 6,761 and were not changed here. The two per-cycle products remain: the DTC code's 18 × 18 product, which must give the same code as before, and the LMS step's 11 × 17 product, about 1,200 generic cells each. A flip-flop of the kit has only an inverted output, so each one costs two instances. On commit 3eb2e6c `make synth` gives 9,287 instances, 51 % of the 18,226 of commit 8d72d61, and the flow's synthesis 9,365 (section 4.3 and `doc/pll_ctrl.md` section 9).

### 4.7 Run time, commit 4d17876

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

Detailed routing takes most of the run, as before.

### 4.8 Before and after, commit 4d17876

The next table sets the figures of this run beside those of the logic before the change, which were read after global routing on commit b5f5697 (section 4.3).

| Figure | Commit b5f5697, after global routing | Commit 4d17876, routed |
|---|---|---|
| setup, slow and fast (ns) | −4.169, −0.930 | 0.255, 0.630 |
| hold, slow and fast (ns) | 0.045, 0.019 | 0.050, 0.020 |
| `div` counter at the slow corner (ns) | about −0.17 | 0.408 |
| power at 0.5 activity (mW) | 3.09 | 2.30 |
| cell area (µm²) | 2307.4 | 1699.8 |
| synthesis instances | 18,696 | 12,867 |

The setup failure came from the half-cycle paths of the falling-edge capture of `bb` into the trim's window decision and the LMS (`fail-flow-bb-half-cycle.md`).

## 5. Activity of the locked loop

The power is read from the switching of the logic in lock. The bench first builds the logic bench with Verilator's tracing into its own folder and runs it in its `activity` mode (`tb/run_logic.sh activity FOLDER 4096`). That mode makes the bench's cold start at tt, with the bench's tt noise, band table and seed, at N = 25.6 (6.4 GHz) and at N = 19.2 (4.8 GHz). From the first cycle in track with the lock flag up, it writes every net of `pll_ctrl` to a VCD over 4,096 reference cycles (16.384 µs), with times in ps. In the dump `div` stays high for the divider's high time of 8 + (p mod 8) DCO cycles, so its duty is the divider's, while the logic sees only its rising edge, as in the bench's own checks. `bb` is the detector's decision of each cycle, and the bus and reset inputs hold still, as they do in track. The bench's checks and log are those of its build without tracing.

`benches/flow.py` reads each VCD into transitions and time high for every bit below `pll_ctrl`, with the hierarchy joined by dots, so that a bit reads as the flat netlist names it (`counter.gray[7]`). Yosys names each register after its RTL bit (`counter.gray[7]$_DFF_PP0_`), and the kit's only flip-flop has an inverted output, `QN`, with the inverter to the RTL net after it. The bench therefore writes a SAIF that annotates each register's `QN` pin with its bit's transitions and the complement of its time high, and each input port with its own. A register whose name holds a bit that the dump lacks was re-encoded by synthesis and is left out whole. The report session reads each SAIF with `read_saif`, counts the register outputs and the non-clock inputs that carry an activity from it, and reports the power at the typical corner. The clock inputs are not counted, because OpenSTA reports their activity from their clocks, `ckr` and `div` at 4 ns, which the dump matches with 4,096 rising edges each. OpenSTA propagates the activity from the registers and inputs through the gates.

Registers and inputs are the only sources of the gates' activity, and a register left out takes one propagated from its data input instead. The bench therefore fails unless the dump annotates at least 95 % of the register outputs and every non-clock input at each ratio. Where the traced bench cannot be built or run, the power is taken at the stated activity of 0.5 of the earlier runs (section 4.5), and the bench says so in a note and prints `power_from_dump = 0`. A dump that is written but cannot be read ends the bench with exit code 1.

On the present logic the dump holds 1,068 of the 1,076 registers and all 25 non-clock inputs. The 8 left out are the phase register of the trim's serial unit (`trim.phase`), which Yosys re-encodes from the RTL's 3 bits into 8 flops.

## 6. Planted fault

The fault `flow-hold` applies `signoff/faults/flow_hold.patch`, which sets `CORNERS = slow` in `flow/config.mk`. The flow then repairs setup and hold at the slow corner alone, while `flow/stage.tcl` and `flow/report.tcl` still read both corners. It is a slip of the stock flow, which repairs one corner unless told otherwise.

It ran on the present logic in a copy of commit 83bca4c with the patch applied (`build/fault_tree`), with `BENCH_WORKERS=2 signoff sim signoff/fracpll.toml flow --out build/fault_sim` in that copy. The hold repair after the tree inserted 187 buffers against the design's 302, and `flow/stage.tcl` read the slacks in the next table. The fast corner's hold was negative after the tree, so the bench ended there, without routing, after 2.2 minutes of wall time and 2.7 CPU minutes on 2 threads. It printed `hold_slack_ns = -0.02019`, and `signoff sim` reported the `flow_hold` row missed. The same run in a patched copy of commit f9d16d0 printed the same slacks in 2.5 minutes of wall time and 3.0 CPU minutes.

| Figure after the tree | Design | Fault |
|---|---|---|
| setup slack, slow and fast (ns) | +0.410, +0.631 | +0.411, +0.631 |
| hold slack, slow (ns) | +0.051 | +0.021 |
| hold slack, fast (ns) | +0.020 | −0.020 |

The fault relies on no path added for it. The worst endpoints at the fast corner are register fields behind `bus_write_data` (−20.2 ps at `regs.loss_sum[7]`) and the reset's removal checks (−13.5 ps at `dsm.a_late[4]`), which the design's own repair fixes. The violations and the power are not printed in that run, so their rows read as not measured.

## 7. What is not checked

The flow stops at `route`. Density fill, the final report and the GDS stream of the `finish` target are not run, because no check reads them, and no GDS is written. LVS is left out, because the flow's `make lvs` fails as installed. No DRC deck is run on a layout, so the violations are those of the detailed router and of OpenROAD's antenna check. IR drop is not analysed.

The kit's Liberty views are the corners of the flow, not the specification's extremes: the slow view is at 0.63 V and 100 °C against the specification's 0.665 V and 125 °C, and the fast view at 0.77 V and 0 °C against 0.735 V and −40 °C. No gate-level simulation of the netlist is run, because the kit holds no Verilog models of its cells. The gates' activity is therefore OpenSTA's propagation from the registers and inputs of the RTL dump, which takes each gate's inputs as independent and counts no glitches. The dump covers track at tt, and not the calibration, a relock or the monitor.
