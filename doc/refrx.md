# refrx: reference receiver

## 1. Design

The receiver is a chain of three inverters. The first takes the 250 MHz reference from its 200 Ω source, the second drives `ckref` to the DTC input, and the third makes `ckr` from `ckref`. Equal pmos and nmos fins put the trip point near vdd/2, so the 100 ps input edges give a duty cycle close to 50 %. `ckr` is `ckref` inverted and lags it by one inverter delay, so `ckr` rises just after the reference falls.

The subcircuit has six devices, all lvt at 20 nm with two fins.

## 2. Ports

The ports are listed below in SPICE order.

| Port | Direction | Function |
|---|---|---|
| `in` | in | reference, VDD swing |
| `ckref` | out | buffered reference, same polarity as `in`, to the DTC |
| `ckr` | out | `ckref` inverted, to the control logic and the detector retimer |
| `vdd` | supply | |
| `vss` | supply | |

## 3. Testbench

`benches/refrx.sp` drives `in` with a 0 to vdd square at 250 MHz with 100 ps edges through 200 Ω × kres. `ckref` is loaded by the DTC itself at code 0, and `ckr` by 1 fF × kcap for the logic clock pin and the retimer. Every net between blocks carries `cwire`. Duty and delay are measured on the third cycle at mid-rail, and power is the receiver's own supply current over the last two cycles.

## 4. Results

The figures below come from the schematic, run with `signoff sim signoff/fracpll.toml refrx --corner C`, with `--at temp=-40` for ss cold and `--at temp=125 --at vdd=0.665` for ff hot, on commit 64a9651, whose DTC input carries 12 fins (8 on the NMOS, 4 on the PMOS of its first inverter). The `ckref` edge took 16.3 ps from 10 to 90 % at tt in a scratch run of the receiver with the DTC.

| Corner | vdd (V) | T (°C) | Duty (%) | in to ckref (ps) | ckref to ckr (ps) | Power (mW) |
|---|---|---|---|---|---|---|
| tt | 0.700 | 25 | 50.10 | 16.2 | 9.8 | 0.00040 |
| ss | 0.665 | 125 | 50.06 | 20.8 | 15.3 | 0.00039 |
| ff | 0.735 | −40 | 50.13 | 12.5 | 6.2 | 0.00045 |
| ss | 0.665 | −40 | 50.10 | 20.1 | 13.2 | 0.00033 |
| ff | 0.665 | 125 | 50.09 | 15.7 | 8.1 | 0.00045 |

The added jitter was not estimated, and the doubled wire load was not run.
