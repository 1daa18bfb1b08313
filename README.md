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
sign statistics of `bb`, and a DCO-gain monitor runs on request through the register bus.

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
of `make wireload` in `doc/wireload.md` (dco bench with `--at cwire=0.3e-15`, schematic). Rows
marked not rerun wait for doubled-load runs with the committed DTC (`wireload-dtc` in
`signoff/pending`). Rows of the
specification that are not met or not built yet are listed in `signoff/pending`. The next table
gives the results.

| Row | Limit | tt | ss | ff | Margin | Margin at 0.3 fF | Source and run |
|---|---|---|---|---|---|---|---|
| DCO lowest frequency, worse temperature end | ≤ 4.8 GHz | 2.69 | 1.62 | 4.56 | 0.24 GHz (5 %) | 0.25 GHz (+0.007) | schematic, `dco` bench in CI |
| DCO highest frequency, worse end | ≥ 6.4 GHz | 11.13 | 7.55 | 16.03 | 1.15 GHz (18 %) | 0.97 GHz (−0.18) | same |
| DCO band overlap, worse end | ≥ 25 % | 52.0 | 34.8 | 68.8 | 9.8 points | 8.3 points (−1.5) | same |
| DTC range | ≥ 230 ps | 480.2 | 877.5 | 255.7 | 25.7 ps (11 %) | not rerun | schematic, `dtc` bench in CI |
| DTC INL, worst of 20 seeds | ≤ 1.5 ps | 0.19 | 0.32 | 0.30 | 1.18 ps | not rerun | schematic, `dtc_mc` bench in CI |
| Lock at 4.8 GHz from reset, as the SoC sees it | ≤ 20 µs | 14.76 | 14.76 | 14.25 | 5.2 µs | not rerun | model, `model` bench in CI: the latest of the lock flag's rise, 50 ppm and `g` within 2 % |
| Lock at 6.4 GHz from reset, as the SoC sees it | ≤ 20 µs | 14.25 | 15.32 | 15.27 | 4.7 µs | not rerun | same |
| Bandwidth at 6.4 GHz, after calibration | 2 to 10 MHz | 4.22 | 4.21 | 4.78 | 2.2 MHz | not rerun | same, window opened once the gain calibration settles |
| Peaking | ≤ 3 dB | 1.39 | 1.41 | 1.29 | 1.6 dB | not rerun | same |
| Random jitter, 10 kHz to 100 MHz | ≤ 5 ps (stretch 3.5) | 1.41 | 2.13 | 0.88 | 2.9 ps | not rerun | estimate, noise budget with the model's calibrated gain, in CI |
| Fractional spur at 1/64, worst DTC seed | ≤ −32 dBc (stretch −40) | −50.7 | −45.3 | −48.6 | 13.3 dB | not rerun | model in CI |
| Monitor step against the DCO bench | ≤ 10 % | 0.51 | 0.09 | 0.18 | 9.5 points | not rerun | model with logic in CI |
| Loop hold error, 6.4 GHz | ≤ 8 ps | 3.49 | 4.69 | 3.12 | 3.3 ps | not rerun | `loop` bench in CI, settling run (behavioural ring and divider, transistor receiver, DTC and detector; `doc/loop.md`) |
| Loop frequency error | ≤ 50 ppm | 5.54 | 2.88 | 1.15 | 44 ppm | not rerun | same |
| Ten transistor cycles from lock | right count and correction sign | 0 / 0 errors | 0 / 0 | 0 / 0 | | not rerun | schematic, `loop` bench in CI, transistor run |
| Model against the loop, phase step | ≤ 20 % | 5.57 | 8.75 | 5.13 | 11.3 points | not rerun | model against both runs of the `loop` bench in CI |
| Analog power, 6.4 GHz | ≤ 32 mW with the logic | 0.65 | | | | not rerun | schematic, `loop` bench in CI, transistor run, analog core only |
| Logic bench | 0 failures | 1 of 203 checks | | | 1 listed miss, pending | no wire load | `make logic`; the miss is mean `g` after a DCO step at ss, seed 3 (`doc/fail-logic-step-gain-wander.md`) |
| Logic reset | 0 unknown outputs | 0 | | | | no wire load | `make logic` (Icarus) |

Every figure above comes from the CI run of `bash .ci/run` in a fresh clone with an empty HOME
on commit 74dd7b3 (3388 s of wall time on 8 cores, spec phase 2136 s, faults 1143 s), whose `signoff run`
ran every bench that a row needs, and the final run on commit bb0f701 (3364 s, spec phase 2162 s)
printed the same figures. The DCO, DTC and loop figures equal those of the CI runs on
commits 0bad3dc and 6010277, whose circuits are the same. The lock times are
as the SoC sees them: the latest of the rise of the `lock` flag (staying high to the end of the
run), the time from which the frequency stays within 50 ppm, and the time from which `g` stays
within 2 % of its final value. At ss and 6.4 GHz `g` set the time (flag 14.76 µs), elsewhere the
flag. Over 48 model cold starts at tt, ss and ff, at 19.2 and 25.6 with eight noise seeds each,
the worst was 15.27 µs (`make lockstats`, `doc/lockstats.md`), and the logic bench's 115 cold
starts, slow fractions and near-integer ratios at ff among them, locked in 14.2 to 18.4 µs (logic
bench, behavioural loop with the real logic, `doc/pll_ctrl.md`). The 61.4 µs that the CI run on
commit 774b9cf read for the model's lock at ss and 6.4 GHz was the wander of `g` against the run's
last sample, not a re-entry (`doc/fail-model-lock-gain-wander.md`). The loop bench makes the specification's two-run split, because the whole loop on
transistors took 40 to 57 CPU minutes a corner: the settling run with the ring and divider
behavioural, fitted at the corner, gives the hold and frequency figures, and ten reference cycles
on transistors alone, started in lock with a 20 ps step, show the right division count and a
correction of the right sign. `bb` took both signs in the settling hold window at each corner
(68.8 % ones), with longest runs of equal decisions of 4, 7 and 8 cycles at tt, ss and ff, read
from the CI records of commit 0bad3dc. The mean error there lies 0.7, 1.6 and 0.8 ps below the
zero point while the integral path still trims the step's overshoot. The noise budget (`make
budget`) gives 1.41, 2.12 and 0.94 ps at the design point of each corner and 2.72 ps at ss with
ten times the flicker (`doc/budget.md`). The loop's gain calibration, the lock sequence and the
register map are in `doc/pll_ctrl.md`, the model in `doc/model.md`, the transistor loop in
`doc/loop.md` and the corner crossings, all run, in `doc/crossings.md`.

With every wire load doubled (`make wireload`, `doc/wireload.md`) the DCO keeps its rows with the
margins of the table, and the detector is slower: with its bench's complementary bracket
widened to +30 ps, a change that was not kept (`doc/fail-bbpd-bracket-wireload.md`), its zero
point with the divider drive moved from 12.50, 19.18 and 8.92 ps to 16.44, 24.98 and 11.62 ps at
tt, ss and ff, and its decision on 1 mV from 57, 77 and 42 ps to 80, 109 and 59 ps against 1.5 ns
(`bbpd` bench, schematic). With the committed bracket the bench stops at ss. The doubled-load runs of the DTC, model and loop benches were made with a DTC buffer that was then
taken out of the design (`doc/fail-budget-dtc-noise.md`), so they wait for a rerun. The flow of
the logic, the monitor's self-test, the datasheet and the quadrature output are not built yet.

Plots: DCO tuning at tt (`doc/plots/dco_tuning_tt.png`), lock transients
(settling runs in `doc/plots/lock_transient_tt.png` and the ss and ff mates, the ten transistor cycles in `doc/plots/lock_transistor_tt.png`), the model cold start at tt
(`doc/plots/model_lock_tt.png`) and the phase noise by source at the worst corner
(`doc/plots/phase_noise_worst.png`).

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
cores (`CORES=n`), and writes `doc/lockstats.md` (generated by `model/lockstats.py`); it took 19
minutes of wall time and 87 CPU minutes. `build/logic/obj/logic_bench lockstats` prints the
`bb` window statistics from which the lock thresholds are set (`doc/pll_ctrl.md`). `make wireload` reruns the `dco`, `dtc`, `dtc_mc`, `bbpd`, `model` and `loop`
benches at tt, ss and ff with every wire load at 0.15 fF and at 0.3 fF, side by side on four
cores each, and writes the margin table `doc/wireload.md` (generated by `benches/wireload.py`). `make logic` passes when every failed check of the logic bench is one of the
listed misses in `tb/logic_misses.txt` (one at present), which the sign-off row still counts.

`make dco-sweep` runs the `dco` bench over all 128 bands at tt, ss and ff and both temperature
ends and writes `doc/dco_sweep.md` (generated by `benches/dco_sweep.py`). The bench that signoff
runs takes every eighth band and then only the bands that can reach 4.8 to 6.4 GHz.

`bash .ci/run` is what continuous integration runs: it installs what it uses, builds the logic
from source, runs `make test`, then `signoff run signoff/fracpll.toml` whole, and prints
`signoff/pending`. Each command bench (`model`, `loop`, `dtc_mc`) takes `BENCH_WORKERS` threads,
or a quarter of the machine's cores when that is unset, because signoff runs the benches and
corners side by side. CI sets two threads a bench on four cores or more and one below, and runs
signoff with as many benches at once as leaves one thread a core.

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
