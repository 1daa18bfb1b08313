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
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 45 %, 0.60 | |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | the repair after the tree reads the project's SDC again with the tree built |
| `HOLD_SLACK_MARGIN` | 20 ps | covers the move from placement to routed parasitics |
| `TNS_END_PERCENT` | 5 | setup repair on the worst 5 % of the failing endpoints |
| `PLL_CTRL_SETUP_ITERATIONS` | 100 | bound of the setup repair after the tree |
| `SKIP_INCREMENTAL_REPAIR` | 1 | no repair after global routing |
| `SKIP_REPORT_METRICS` | 1 | run time |
| `NUM_CORES` | `FLOW_CORES`, default 2 | the bench runs beside others |

The setup repair is bounded because the trim's window decision misses setup by about 4 ns at the slow corner (section 4.2), which no sizing or buffering recovers, and an unbounded repair spent most of the run's time on it. For the same reason the repair after global routing is skipped. Hold is repaired once, after the tree, with placement parasitics and a 20 ps margin, and the report session judges it on the routed, extracted block.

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

The flow ran once on commit b5f5697 with `FLOW_CORES=1 python3 benches/flow.py --work build/flow`, side by side with the fault run of section 5 on a shared machine, one thread each. Detailed routing did not finish. Its first iteration took 31 minutes of CPU and left 3836 violations, and both runs were stopped in the second iteration because they could not end in the time available. The bench therefore printed no figures, and signoff has not run it.

The slack, power and area below come from the layout after global routing (`5_1_grt.odb`), read by a copy of `flow/report.tcl` of that commit with OpenRCX replaced by `estimate_parasitics -global_routing` and the antenna check left out, because both need detailed routes. They are estimates of the routed block, not its figures. In that version the path listing came after `div` was redefined at 4 ns for power, so its `div` paths were timed at 4 ns; the listing now comes first, and the slack figures, taken before the redefinition, are not affected.

### 4.2 Slack

The worst slack at each corner, with the 5 % derate and propagated clocks, is given in the next table.

| Corner | Setup (ns) | Hold (ns) |
|---|---|---|
| slow | −4.169 | 0.045 |
| fast | −0.930 | 0.019 |

Setup fails at both corners on the paths from `bb_held`, the falling-edge capture of `bb`, into `trim.scale` and its neighbours and into `lms.g_reg`, which have half a cycle for a chain of multipliers (`fail-flow-bb-half-cycle.md`). The repair took the worst slack at the slow corner from −4.68 ns before the floorplan's repair to −3.87 ns after the tree, with placement parasitics. The `div` counter also misses its 833 ps period at the slow corner, by about 0.17 ns on the ripple increment into `counter.binary[15]` (1067 ps of arrival, read from the path listing). That period takes the DCO's top band at ff, while the top band at ss is 8.83 GHz (1812 ps over 16), so the slow corner is timed against a frequency that it cannot reach; one SDC serves both corners here, and a period for each corner is not set. The Gray crossing into `ckr` met its 833 ps bound with 0.67 ns to spare before placement, and the reset paths met their bounds. Hold was repaired once after the tree at both corners, with 294 buffers for 873 failing endpoints, among them the register fields behind the bus inputs and the reset pins, whose minimum input delay is 0. With global-route parasitics both corners hold with margin.

### 4.3 Power

The power at the typical corner (TT, 0.70 V, 25 °C) is 3.09 mW: 1.42 mW internal, 1.67 mW switching and 1.3 µW leakage, of which the registers take 0.48 mW, the gates 2.28 mW and the clock trees 0.33 mW. Both clocks run at 250 MHz, because in lock `div` averages the reference rate. The activity is a stated figure, not a simulation's: `set_power_activity -global -activity 0.5` per `ckr` cycle, `bb` at 0.5, and the bus and reset inputs static. An activity of 0.5 is that of random data on every net, more than the logic in lock shows, where the register file, the sequencer and the monitor hold still. With the 0.67 mW of analog power at tt from the loop bench the total is 3.76 mW against the specification's 32 mW, but the bench has not printed the figure, so the rows stay open.

### 4.4 Area

The die is 72.49 µm square, 5254.7 µm². The standard cells without fill and tap cells take 2307.4 µm² after the repairs, and synthesis gave 18,696 instances with 2110.9 µm² of cells.

### 4.5 Run time

The run times on one thread are given in the next table, from the flow's own logs. The CPU time of each step equals its wall time within 2 %.

| Step | Time (min) |
|---|---|
| synthesis | 4.3 |
| floorplan, with setup repair | 2.0 |
| placement | 2.8 |
| clock tree and repair (`post_cts.tcl` 4.7) | 5.1 |
| global routing (pin access 11.7) | 12.6 |
| detailed routing: pin access | 11.8 |
| detailed routing: first iteration | 31.1 |
| total at the stop | 69.7 |

Pin access alone takes 23.5 minutes of the run, twice over, and the router meets some 3800 violations in its first pass at 45 % utilisation and a placement density of 0.60. The flow as it stands is far over what CI can carry twice. A lower placement density, two or more threads, and RTL that closes timing (fewer repair buffers and no setup repair) are the next attempts.

The bench and its fault are therefore not in `signoff/fracpll.toml` yet, and the flow's rows stand in `signoff/pending`: CI runs the flow once for the rows and once under the fault, and the two runs alone would take it past its two hours. `make flow` runs the bench by hand. The runs here set `FLOW_CORES=1`, and the bench's default of two threads was not timed.

## 5. Planted fault

The fault `flow-hold`, to be entered in `signoff/fracpll.toml` with the bench, applies `signoff/faults/flow_hold.patch`, which sets `CORNERS = slow` in `flow/config.mk`. The flow then repairs setup and hold at the slow corner alone, while `flow/report.tcl` still reads both corners. It is a slip of the stock flow, which repairs one corner unless told otherwise.

It ran in a copy of the tree with the patch applied (`/tmp/flow_fault`, same commit and command as section 4.1), and was stopped in detailed routing like the design's run. Read in the same way after global routing, the comparison is given in the next table.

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
