# Closed transistor loop

## 1. Design

The loop bench (`benches/loop.py`, signoff command bench `loop`) runs the whole analog core as
transistors with the control logic in Verilator through `d_cosim`. The core is
`spice/pll_core.sp`, which holds the reference receiver, DTC, DCO, output buffer, divider and
detector with a `{cwire}` capacitor on every net between them. The logic's outputs leave
`d_cosim` through `dac_bridge` elements with 20 ps edges and 1 kΩ × `kres` of output
resistance, and its inputs are read through `adc_bridge` elements at mid-rail. The reference is
a 250 MHz square wave with 100 ps edges from 200 Ω × `kres`, and `ckout` drives 30 fF × `kcap`.

The loop is closed at 6.4 GHz (N = 25 + 0.6) at the corner that signoff gives. Every
simulation of the bench uses trapezoidal integration with 50 time steps a DCO period.

## 2. Sequence

The bench takes its presets from runs at the same corner and then runs the loop. The steps are
listed in the next table.

| Step | Runs | Result |
|---|---|---|
| detector | `bbpd` bench | zero-decision skew s0 |
| DTC | `dtc` bench | code-to-delay table, `g` = DCO period over the fitted slope |
| band search | core with static codes, fine code 512, 7 bisection steps | `cb` |
| fine search | core at fine codes 384, 640 and the interpolated code | `fb` preset, `K_DCO` |
| alignment | core with the logic held, 6 reference cycles, 2 to 4 runs | reference start for a 20 ps phase step, `fb` preset corrected by the held frequency |
| loop | core with the logic running, 66 reference cycles | figures |

The held alignment runs use the loop's own deck, with the DSM, DTC code and divider program
running and only the filter and the LMS held. The reference start is moved until the first
skew lies 20 ps from s0, and the integral preset is corrected once by the frequency error that
the held run shows. The logic then starts the filter at the start gear (α and β × 16) for 12
cycles and continues at × 1, with α·K_DCO near 0.25 MHz and β/α = 2π · 0.75 MHz / f_ref.

## 3. Figures

The bench prints the figures in the next table.

| Figure | Definition |
|---|---|
| `hold_err_ps` | largest \|skew − s0\| over the last 32 reference cycles |
| `freq_err_ppm` | \|mean ckout frequency error\| over the whole modulator patterns (5 reference cycles each) inside the last 32 cycles, from interpolated rising crossings |
| `power_mw` | mean power from the core's supply over the last 32 cycles |
| `preset_err_ppm` | frequency error of the last held alignment run |
| `settle_cycles` | first cycle from which \|skew − s0\| stays within 8 ps |
| `cpu_minutes` | CPU time of the bench with its ngspice runs |

The skew of a cycle is t(divider edge) − t(`ckdtc` rising through vdd/2). The detector compares
`div` with `divb`, so the divider edge is taken where `div − divb` changes sign. The chain's
`divb` falls some 10 ps before `div` rises, and `div`'s own mid-rail crossing is not the instant
that the sense amplifier sees. In the `bbpd` bench the two inputs are driven as exact
complements, where both definitions agree.

The power figure is the analog core alone. The logic's power comes from the flow, which is not
built yet.
