# inudram-fracpll

inudram-fracpll is a fractional-N bang-bang clock PLL for the DRAM PHY of an ASAP7 system on chip.
It multiplies the 250 MHz system reference to 4.8 to 6.4 GHz for write-clock and strobe paths at
9.6 to 12.8 Gb/s per pin, at 0.7 V ±5 % and −40 to 125 °C. It is a pre-layout design on the
kit's predictive FinFET models (BSIM-CMG, simulated in ngspice).

A three-stage inverter-ring DCO with a 7-bit band bank and a 10-bit fine bank drives the output
buffer and a 16-to-31 divider of four TSPC 2/3 cells. A first-order delta-sigma modulator picks
the modulus each reference cycle. A variable-slope DTC delays the reference by `1 − a` DCO periods,
so it cancels the modulator's residue `a`, and a StrongARM sense amplifier samples the divider
edge against the delayed reference. The control logic starts the loop from reset through a
counter band search, a fine FLL and two gain counts, filters the decision `bb` into the fine
code, runs a geared sign-data LMS that holds the DTC gain `g` at one DCO period, and calibrates
the loop gain from a small DTC dither correlated with `bb`. Lock and loss of lock come from the
sign statistics of `bb` and a count of `div` edges. A fine code that rails after lock, from a
warming die or a supply step, relocks through the counted FLL keeping `g` and the loop gain, and
a DCO-gain monitor runs on request through the register bus.

```
            +-------+ ckref      +-------+ ckdtc  +------------+ bb
 refin ---->| refrx |---+------->|  dtc  |------->| bbpd       |-----------+
 250 MHz    +-------+   |        +-------+        | sense amp, |           |
                        | ckr        ^ d[9:0]     | retimer    |           |
                        |            |            +------------+           |
                        v            |                ^ div, divb          v
                 +-------------------------------------------------------------+
                 | pll_ctrl: sequencer, band search, PI filter, DSM, LMS,      |
                 | gain calibration, lock detector, registers, monitor         |
                 +-------------------------------------------------------------+
                    | cb[6:0], fb[9:0]              | p[3:0]                ^ div
                    v                               v                       |
                 +-----+ ring  +--------+ ckd  +-------------------------+  |
                 | dco |------>| outbuf |----->| divider, 4 x div23 TSPC |--+--> div, divb
                 +-----+       +--------+      +-------------------------+
                                   | ckout, 4.8 to 6.4 GHz
```

## 1. Results

Every figure below names the run that made it and says whether it comes from the schematic
(transistor netlists with junctions and estimated wire loads of 0.15 fF a net) or from the model
(the behavioural loop fitted at the corner to short schematic runs of its blocks, with the real
logic). Random jitter is an estimate from simulated sensitivities and device noise with the kit's
default noise model. The margin is the distance of the worst corner from the limit. The margin
at 0.3 fF is the same with every wire load doubled, with its change in brackets, from the runs
listed in `doc/wireload.md`, which stand in for layout because nothing analog is drawn on this
kit. Rows of the specification that are not met or not built yet are listed in
`signoff/pending`. The next table gives the results.

| Row | Limit | tt | ss | ff | Margin | Margin at 0.3 fF | Source and run |
|---|---|---|---|---|---|---|---|
| DCO lowest frequency, worse temperature end | ≤ 4.8 GHz | 2.69 | 1.62 | 4.56 | 0.24 GHz (5 %) | 0.25 GHz (+0.006) | schematic, `dco` bench in CI |
| DCO highest frequency, worse end | ≥ 6.4 GHz | 11.13 | 7.55 | 16.03 | 1.15 GHz (18 %) | 0.97 GHz (−0.18) | same |
| DCO band overlap, worse end | ≥ 25 % | 52.4 | 35.4 | 68.7 | 10.4 points | 8.7 points (−1.7) | same; 34.8 at ss over every band (`make dco-sweep`) |
| DTC range | ≥ 230 ps | 478.3 | 873.2 | 254.5 | 24.5 ps (11 %) | 24.1 ps (−0.35) | schematic, `dtc` bench in CI, each code held and read at its second reference edge |
| DTC INL, worst of 20 seeds | ≤ 1.5 ps | 0.26 | 0.32 | 0.41 | 1.09 ps | 0.92 ps (−0.17) | schematic, `dtc_mc` bench in CI, each code held |
| Lock at 4.8 GHz from reset, as the SoC sees it | ≤ 20 µs | 14.80 | 14.80 | 15.06 | 4.9 µs | 3.6 µs at ss and ff (16.40 at ss); tt not measured (`wireload-model-tt`) | model, `model` bench in the CI run on commit bfa6b9c: the latest of the lock flag's rise, 50 ppm and `g` within 2 %; the doubled-load column from `signoff sim` on commit 9d09dc9 |
| Lock at 6.4 GHz from reset, as the SoC sees it | ≤ 20 µs | 14.80 | 15.89 | 15.06 | 4.1 µs | 4.7 µs at ss and ff; tt not measured | same |
| Bandwidth at 6.4 GHz, after calibration | 2 to 10 MHz | 4.29 | 4.66 | 5.01 | 2.3 MHz | 2.6 MHz at ss and ff; tt not measured | same, window opened once the gain calibration settles |
| Peaking | ≤ 3 dB | 1.39 | 1.30 | 1.23 | 1.6 dB | 1.7 dB at ss and ff; tt not measured | same |
| Random jitter, 10 kHz to 100 MHz | ≤ 5 ps (stretch 3.5) | 1.31 | 1.73 | 0.82 | 3.3 ps | 3.3 ps at ss and ff; tt not measured | estimate, noise budget with the model's calibrated gain, same runs |
| Fractional spur at 1/64, worst DTC seed | ≤ −32 dBc (stretch −40) | −53.5 | −57.2 | −52.2 | 20.2 dB | 21.9 dB at ss and ff; tt not measured | model, same runs, DTC fitted to codes held as in the loop |
| Monitor step against the DCO bench | ≤ 10 % | 0.51 | 0.09 | 0.18 | 9.5 points | 8.7 points at ss and ff; tt not measured | model with logic, same runs |
| Loop hold error, 6.4 GHz | ≤ 8 ps | 1.57 | 2.27 | 2.94 | 5.1 ps | 5.6 ps (+0.5) | `loop` bench in the CI run on commit bfa6b9c, settling run (behavioural ring and divider, transistor receiver, DTC and detector; `doc/loop.md`); 0.3 fF from `signoff sim` on commit 9d09dc9 |
| Loop frequency error | ≤ 50 ppm | 3.94 | 2.84 | 1.79 | 46.1 ppm | 34.3 ppm (−11.8) | same |
| Ten transistor cycles from lock | right count and correction sign | 0 / 0 errors | 0 / 0 | 0 / 0 | | 0 / 0 at every corner | schematic, `loop` bench, transistor run, same runs |
| Model against the loop, phase step | ≤ 20 % | 4.62 | 5.41 | 4.12 | 14.6 points | 13.2 points (−1.4) | model against both runs of the `loop` bench, same runs |
| Analog power, 6.4 GHz | ≤ 32 mW with the logic | 0.66 | | | | 0.66 mW | schematic, `loop` bench, transistor run, analog core only, same runs |
| Logic bench | 0 failures | 1 of 532 checks | | | unmet, pending | no wire load | `make logic` and CI on commit faaba9c; a listed miss under the ring's flicker: the calibration's coarse step after settling at the quiet ff mix (`doc/fail-logic-trim-flicker.md`) |
| Logic reset | 0 unknown outputs | 0 | | | | no wire load | `make logic` (Icarus) |
| Logic flow: routing violations | 0 | 0 | | | 0 | no wire load | routed by the `flow` bench in CI (kit's slow and fast Liberty views, extracted routing) |
| Logic flow: worst setup slack, 5 % derate | ≥ 0 ns | +0.420 (slow), +0.635 (fast) | | | 0.42 ns | no wire load | same |
| Logic flow: worst hold slack, 5 % derate | ≥ 0 ns | +0.051 (slow), +0.020 (fast) | | | 0.020 ns | no wire load | same |
| Logic power, 250 MHz | ≤ 32 mW with the analog | 1.58 | | | | no wire load | same, typical Liberty view, switching from the logic bench locked at N = 25.6 (1.54 mW at 19.2), read as SAIF (`doc/flow.md`) |
| Total power, analog and logic | ≤ 32 mW | 2.24 | | | 29.8 mW | | sign-off goal, analog from the `loop` bench and logic from the `flow` bench in CI |

The DTC, model and loop rows at 0.15 fF come from the spec phase of a run of `bash .ci/run` in a
fresh clone with an empty HOME on commit bfa6b9c, read before its fault phase had ended; the other
rows come from the CI run on commit faaba9c (2240 s of wall time, 164 CPU minutes on 8 cores;
`doc/ci_cost.md`) and were not rerun with the present DTC. The DTC's ramp reset is 24 fins, and
every DTC bench holds each code from the start and reads it at the second reference edge, as the
DTC runs at the reference rate in the loop (`doc/fail-dtc-ramp-reset.md`). With the earlier
4-fin reset the held benches read an INL of 6.16 to 47.39 ps, which the first-edge benches had
not seen. The model's DTC is fitted to held codes, and its worst mismatch seed is the worst of
three held reruns of the seeds ranked at the first edge. In that run the model bench took 29.1,
31.3 and 32.5 CPU minutes at tt, ss and ff and the loop bench 26.3 at tt, against 11.2 to 12.1
and 9.7 in the run on faaba9c, so the whole of CI is likely above its 200 CPU minutes on this
host (`ci-cost` in `signoff/pending`). The doubled-load column of the DTC rows comes from
`signoff sim` on commits 64a9651 and 9d09dc9 (`doc/dtc.md`), that of the model rows at ss and ff
from `signoff sim signoff/fracpll.toml model --at cwire=0.3e-15` on commit 9d09dc9, where tt
stopped in the noise budget's core transient (`wireload-model-tt`), and that of the loop rows from
`signoff sim signoff/fracpll.toml loop --at cwire=0.3e-15` on commit 9d09dc9. `doc/wireload.md`
predates the present DTC. The lock times are as the SoC sees them: the
latest of the rise of the `lock` flag (staying high to the end of the run), the time from which
the frequency stays within 50 ppm, and the time from which `g` stays within 2 % of its final
value. `bb` took both signs in the settling hold window at every corner (65.6, 68.8 and 68.8 % ones at tt, ss and ff).

The loop bench makes the specification's two-run split, because the whole loop on transistors
took 40 to 57 CPU minutes a corner: the settling run with the ring and divider behavioural,
fitted at the corner, gives the hold and frequency figures, and ten reference cycles on
transistors alone, started in lock with a 20 ps step, show the right division count and a
correction of the right sign. Over 48 model cold starts at tt, ss and ff, at 19.2 and 25.6 with
eight noise seeds each, the worst lock was 15.27 µs (ff, 25.6) and the median 14.50 to 15.01 µs
(`make lockstats CORES=5` on commit ef658b9, with the capture fix, model). With the ring's
flicker and a warming ramp of −9 ppm/µs (10 °C a millisecond) from reset, the same 48 cold starts
locked by 15.02 µs, median 14.51 to 14.77 µs (`make lockstats CORES=6` on the logic of commit
28d333b, `doc/lockstats.md`, model).
The loop's gain calibration, the lock sequence and the register map are in
`doc/pll_ctrl.md`, the model in `doc/model.md`, the transistor loop in `doc/loop.md`, the
detector in `doc/bbpd.md` and the corner crossings in `doc/crossings.md`. The monitor's
self-test is in `doc/bist.md`. The logic's stock OpenROAD flow is the `flow` bench of sign-off
(`make flow`, `doc/flow.md`). It first runs the logic bench in a dump mode, locked at N = 25.6 and
19.2 for 4,096 reference cycles each, and the routed block's power is read from that switching,
with 1,068 of 1,076 registers and every input annotated. With only the filter on the half cycle
of the `bb` capture, the calibration's window decision and the sequencer's products on
shift-add units and a prescaled `div` counter, `make synth` gives 9,287 instances against
18,226 before. In CI the flow took 11.4 minutes and 33.6 CPU minutes on four threads of an
8-core host, and ends after the clock tree when a slack there already fails, as under its
planted fault. In the logic bench a fine code railed by a drift of
±15 % at 9 ppm/µs or by a supply step of 1 or 3 % relocks within 14 µs, and a monitor request
waits for track (`doc/pll_ctrl.md`, behavioural loop with the real logic). The datasheet, the
tracking bank that would keep `lock` high through a warming die and the quadrature output are
not built yet.

Plots: DCO tuning at tt (`doc/plots/dco_tuning_tt.png`), lock transients
(settling runs in `doc/plots/lock_transient_tt.png` and the ss and ff mates, the ten transistor
cycles in `doc/plots/lock_transistor_tt.png`, both from runs before the complementary `divb`),
the model cold start at tt (`doc/plots/model_lock_tt.png`) and the phase noise by source at the
worst corner (`doc/plots/phase_noise_worst.png`, `make budget` with the quieter DTC).

## 2. Set-up and use

Two commands do all the set-up on a fresh machine of this kind (ngspice, Verilator, Icarus,
OpenVAF, Yosys and the ASAP7 kit under `$PDK_ROOT` are the machine's; the Python packages in
`requirements.txt` are installed by the commands themselves):

```
make loop CORNER=tt     # closed loop at one corner (tt, ss or ff): settling and transistor runs
make test               # unit tests, logic bench and reset test
```

`make model CORNER=c` runs the fitted model at one corner and `make budget` the noise budget at
the three corners. `make lockstats` runs model cold starts at tt, ss and ff, at 19.2 and 25.6,
over eight noise seeds each, and at ss with the detector's zero point moved by ±1 ps, on six
cores (`CORES=n`), with the budget's white and flicker FM on the ring and a warming ramp of
`LOCKSTATS_RAMP` ppm/µs from reset (−9 by default), and writes `doc/lockstats.md` (generated by
`model/lockstats.py`); its last run took 20 minutes of wall time and 97 CPU minutes on six
threads of an 8-core host. `build/logic/obj/logic_bench lockstats` prints the
`bb` window statistics from which the lock thresholds are set (`doc/pll_ctrl.md`). `make bist` runs the monitor's self-test on the model at tt, ss and ff, with the request written at cycle 5,000 after lock, and writes `doc/bist.md` (generated by `model/bist.py`). Its last run took 25 minutes of wall time and 27 CPU minutes on two cores, with the block runs of ss and part of tt reused from a run stopped before it. `make wireload` reruns the `dco`, `dtc`, `dtc_mc`, `bbpd`, `model` and `loop`
benches at tt, ss and ff with every wire load at 0.15 fF and at 0.3 fF, side by side on four
cores each, and writes the margin table `doc/wireload.md` (generated by `benches/wireload.py`). `make logic` passes when every failed check of the logic bench is one of the
listed misses in `tb/logic_misses.txt` (one at present), which the sign-off row still counts.
`make synth` prints the Yosys instance count of `pll_ctrl` and its modules on the kit's slow
libraries, and `make flow` runs the `flow` bench in `build/flow`. `make model-seeds CORNER=tt`
runs the `model` bench over four noise seeds and writes each noisy figure's spread to
`doc/model_seeds.md`.

`make dco-sweep` runs the `dco` bench over all 128 bands at tt, ss and ff and both temperature
ends and writes `doc/dco_sweep.md` (generated by `benches/dco_sweep.py`). The bench that signoff
runs takes every eighth band and then only the bands that can reach 4.8 to 6.4 GHz.

`bash .ci/run` is what continuous integration runs: it installs what it uses, builds the logic
from source, runs `make test`, then `signoff run signoff/fracpll.toml` whole, and prints
`signoff/pending`. Each command bench (`model`, `loop`, `dtc_mc`) takes `BENCH_WORKERS` threads,
or a quarter of the machine's cores when that is unset, because signoff runs the benches and
corners side by side. CI sets two threads a bench on four cores or more and one below, gives the
flow half the cores up to four, runs signoff with as many benches at once as leaves one thread a
core, and ends by printing its wall and CPU time and each bench's, corner's and fault's cost
(`benches/ci_cost.py`, `doc/ci_cost.md`). Every bench makes each run that it
reads in its own `$SIGNOFF_DIR`, so the `model`, `loop` and `budget` benches each run their own
block decks at a corner.

The project needs the sign-off tool `signoff`, which judges every bench at the typical, slow and
fast corners against the locked rows in `signoff/fracpll.limits.toml`. Only its last line
`SIGNOFF PASS` is a sign-off. Until then the verdict is `SIGNOFF OPEN`, and every row, cell and
fault not met or not built yet stands in `signoff/pending` with its reason.

## 3. Files

The repository is laid out as in the next table.

| Folder | Content |
|---|---|
| `spice/` | one SPICE subcircuit a block, and the parents `divider` and `pll_core` |
| `benches/` | ngspice decks of the blocks, the loop bench and the measurement code |
| `rtl/` | synthesisable SystemVerilog of `pll_ctrl` |
| `tb/` | co-simulation top, logic bench, reset test |
| `model/` | fitted loop model (Verilog-A ring and DTC, XSPICE divider, logic) and the noise budget |
| `signoff/` | configuration, locked limits, pending list, planted faults |
| `doc/` | block datasheets, design review, design-failure notes, plots |
| `tests/` | pytest tests of the measurement code; `tests/cases/` holds their inputs |
