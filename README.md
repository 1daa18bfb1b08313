# inudram-fracpll

inudram-fracpll is a fractional-N bang-bang clock PLL for the DRAM PHY of an ASAP7 system on chip.
It multiplies the 250 MHz system reference to 4.8 to 6.4 GHz for write-clock and strobe paths at
9.6 to 12.8 Gb/s per pin, at 0.7 V ±5 % and −40 to 125 °C. It is a pre-layout design on the
kit's predictive FinFET models (BSIM-CMG, simulated in ngspice).

A three-stage inverter-ring DCO with a 7-bit band bank and a 10-bit fine bank drives the output
buffer and a 16-to-31 divider of four TSPC 2/3 cells. A first-order delta-sigma modulator picks
the modulus each reference cycle. A variable-slope DTC delays the reference by `1 − a` DCO periods,
so it cancels the modulator's residue `a`, and a StrongARM sense amplifier samples the divider
edge against the delayed reference. The control logic filters the decision `bb` into the fine
code and runs a sign-data LMS that holds the DTC gain `g` at one DCO period.

```
            +-------+ ckref      +-------+ ckdtc  +------------+ bb
 refin ---->| refrx |---+------->|  dtc  |------->| bbpd       |-----------+
 250 MHz    +-------+   |        +-------+        | sense amp, |           |
                        | ckr        ^ d[9:0]     | retimer    |           |
                        |            |            +------------+           |
                        v            |                ^ div, divb          v
                 +-------------------------------------------------------------+
                 | pll_ctrl: DSM, PI filter, DTC code, LMS (SystemVerilog)     |
                 +-------------------------------------------------------------+
                    | cb[6:0], fb[9:0]              | p[3:0]                ^ div
                    v                               v                       |
                 +-----+ ring  +--------+ ckd  +-------------------------+  |
                 | dco |------>| outbuf |----->| divider, 4 x div23 TSPC |--+--> div, divb
                 +-----+       +--------+      +-------------------------+
                                   | ckout, 4.8 to 6.4 GHz
```

## 1. Results

Every figure below is from the schematic (transistor netlists with junctions and estimated wire
loads of 0.15 fF a net) unless the row says otherwise, and names the run that made it. Rows of
the specification that are not met or not built yet are listed in `signoff/pending`. The next
table gives the results so far.

| Row or figure | Specification | Result | Run |
|---|---|---|---|
| DCO lowest frequency | ≤ 4.8 GHz | 2.28 (tt), 1.39 (ss), 4.56 GHz (ff), worst temperature end | `signoff sim signoff/fracpll.toml dco --corner C`, −40 and 125 °C |
| DCO highest frequency | ≥ 6.4 GHz | 11.13 (tt), 7.55 (ss), 16.03 GHz (ff), worst temperature end | same |
| DCO band overlap | ≥ 25 % | 52.0 (tt), 34.8 (ss), 68.8 % (ff), worst temperature end | same |
| DTC range | ≥ 230 ps | 480 (tt), 878 (ss), 256 ps (ff) | `signoff sim signoff/fracpll.toml dtc --corner C` |
| DTC INL, worst of 20 seeds | ≤ 1.5 ps | 0.19 (tt), 0.32 (ss), 0.30 ps (ff) | `signoff sim signoff/fracpll.toml dtc_mc --corner C` |
| Transistor loop hold error, 6.4 GHz | ≤ 8 ps | 4.06 ps (tt), 4.74 ps (ss); ff stops in simulation | `make loop CORNER=tt`; `signoff sim signoff/fracpll.toml loop --corner ss` |
| Transistor loop frequency error | ≤ 50 ppm | 6.1 ppm (tt), 15.4 ppm (ss) | same |
| Analog power, 6.4 GHz | ≤ 32 mW with the logic | 0.65 mW (tt, analog core only) | same |
| Preset error, settling, CPU time | | 3.8 ppm, 17 cycles, 24.5 min | same |
| Logic bench | 0 failures | 13 of 13 checks pass; the calibration-failure case is not built and counts as 1 | `make logic` |
| Logic reset | 0 unknown outputs | 0 | `make logic` (Icarus) |

The loop at the slow and fast corners, the model, the noise budget, the monitor, the flow of the
logic and the planted faults are not built or not met yet; `signoff/pending` gives each with
its reason. The DCO tuning curves at tt (125 °C) are in `doc/plots/dco_tuning_tt.png` and the
lock transient of the tt loop in `doc/plots/lock_transient_tt.png`.

## 2. Set-up and use

Two commands do all the set-up on a fresh machine of this kind (ngspice, Verilator, Icarus,
Yosys and the ASAP7 kit under `$PDK_ROOT` are the machine's; the Python packages in
`requirements.txt` are installed by the commands themselves):

```
make loop CORNER=tt     # closed transistor loop at one corner (tt, ss or ff)
make test               # unit tests, logic bench and reset test
```

`bash .ci/run` is what continuous integration runs: it installs what it uses, builds the logic
from source, runs `make test`, then `signoff run signoff/fracpll.toml` whole, and prints
`signoff/pending`.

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
| `model/` | behavioural loop deck (Verilog-A ring, XSPICE divider, logic) |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | block datasheets, design review, design-failure notes, plots |
| `tests/` | pytest tests of the measurement code; `tests/cases/` holds their inputs |
