#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# loop.py  Closed transistor loop at one corner
# -----------------------------------------------------------------------------
"""Runs the whole transistor deck with the logic in Verilator and prints the loop figures.

Started by signoff as a command bench (or by `make loop CORNER=..`, which calls
`signoff sim`); reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR.
"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF = 250e6

# Operating point
N_INT, FRAC = 25, 0.6
PATTERN_CYCLES = 5
PHASE_STEP = 20e-12

# Loop settings
ALPHA_KDCO = 0.25e6
BETA_PER_ALPHA = 2 * math.pi * (0.75e6) / F_REF
START_GEAR = 4
GEAR_CYCLES = 12
HOLD_CYCLES = 32
RUN_CYCLES = 64
MU = 16

# Start-up
RESET_NS = 1.0
FIRST_EDGE_NS = 2.0
ALIGN_CYCLES = 4
ALIGN_RUNS = 6
DIVB_REACH = 50e-12
ALIGN_PS = 0.5
ALIGN_PPM = 10


def cosim_library():
    path = ROOT / "build" / "cosim" / "pll_ctrl_cosim.so"
    if not path.exists():
        raise SystemExit(f"loop: {path} is missing; run 'make cosim' first")
    return path


def write_preset(folder, cb, fbi, g, alpha, beta, loop_start, lms_start):
    values = [N_INT, round(FRAC * 65536), cb, round(fbi * 1024), round(g * 256), alpha, beta,
              MU, START_GEAR, GEAR_CYCLES, loop_start, lms_start]
    (folder / "pll_preset.mem").write_text("".join(f"{value:x}\n" for value in values))


def loop_deck(run, tref0_ns, stop_ns, period):
    """The transistor deck: core, reference source, logic through d_cosim, supply."""
    outputs = spicerun.CORE_PINS
    # d_cosim takes vector bits most significant first
    digital = " ".join(f"{name}_d" for name in reversed(outputs))
    analog = " ".join(f"{name}_l" for name in reversed(outputs))
    links = "\n".join(f"rl_{name} {name}_l {name} {{1k*kres}}" for name in outputs)
    tstep = period / spicerun.STEPS_PER_PERIOD
    return run.core_deck(f"closed loop at {run.corner}", tref0_ns) + f"""
* control logic
vrst rst 0 pwl(0 {{vdd}} {RESET_NS}n {{vdd}} {RESET_NS + 0.02}n 0)
aadc [div bb rst ckr] [div_d bb_d rst_d ckr_d] adc_logic
adut [div_d bb_d rst_d ckr_d] [{digital}] ctrl
adac [{digital}] [{analog}] dac_logic
{links}
.model adc_logic adc_bridge(in_low={{0.45*vdd}} in_high={{0.55*vdd}} rise_delay=1e-12 fall_delay=1e-12)
.model dac_logic dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1e-15
+ t_rise=20e-12 t_fall=20e-12)
.model ctrl d_cosim simulation="{cosim_library()}" delay=10p

{spicerun.DCO_START}
.tran {tstep:.4g} {stop_ns}n 0 {tstep:.4g} uic
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(refin) v(xcore.ckdtc) v(div) v(xcore.divb) v(ckout) i(vsup)
.endc
.end
"""


def edges(wave, name, level):
    return measure.crossings(wave["time"], wave[name], level, "rise")


def divider_edges(wave, vdd):
    """Divider edges as the detector sees them, from div rising and divb falling.

    The chain's divb falls some 10 ps before div rises, and between the two both inputs sit
    low, so div - divb hovers near zero and has no clean crossing of its own.
    """
    falling = measure.crossings(wave["time"], wave["v(xcore.divb)"], vdd / 2, "fall")
    return measure.pair_edges(edges(wave, "v(div)", vdd / 2), falling, DIVB_REACH)


def detector_record(wave, vdd, cycles_from):
    """Reference edges from cycles_from on, but for the last, and the detector skew of each."""
    ref = edges(wave, "v(refin)", vdd / 2)[cycles_from:-1]
    skews = measure.detector_skews(edges(wave, "v(xcore.ckdtc)", vdd / 2), divider_edges(wave, vdd), ref)
    return ref, skews


def align(run, preset, kdco, zero_skew, period):
    """Short held runs that set the reference start and the integral preset.

    The reference start puts the first skew PHASE_STEP off the lock point, and the integral
    preset is corrected by the frequency that the held run shows with the loop's own activity.
    Returns the reference start, the corrected preset and the last held run's frequency error.
    """
    tref0 = FIRST_EDGE_NS
    corrected = False
    for attempt in range(ALIGN_RUNS):
        folder = run.folder(f"align{attempt}")
        write_preset(folder, *preset, loop_start=0xFFFF, lms_start=0xFFFF)
        stop = tref0 + 4.0 * (ALIGN_CYCLES + 2) + 0.5
        wave = run.simulate(folder, loop_deck(run, tref0, stop, period), "align")
        ref, skews = detector_record(wave, run.vdd, 1)
        error = skews[-1] - zero_skew - PHASE_STEP
        ckout = edges(wave, "v(ckout)", run.vdd / 2)
        ppm = measure.freq_error_ppm(ckout, tref0 * 1e-9 + 4e-9, wave["time"][-1], 1 / period, 1, F_REF)
        print(f"loop: align {attempt}: reference at {tref0:.4f} ns, fb {preset[1]:.3f}, skew {skews[-1] * 1e12:.2f} ps, "
              f"off by {error * 1e12:.2f} ps and {ppm:.1f} ppm")
        if abs(error) < ALIGN_PS * 1e-12 and (corrected or abs(ppm) < ALIGN_PPM):
            return tref0, preset, ppm

        # a later reference delays the detector clock, so the skew falls by as much
        tref0 += error * 1e9
        tref0 = FIRST_EDGE_NS + (tref0 - FIRST_EDGE_NS) % 4.0

        # the held fine code is whole, so one correction is all that a held run can check
        if not corrected and abs(ppm) >= ALIGN_PPM:
            cb, fbi, *rest = preset
            preset = (cb, round(fbi) - ppm * 1e-6 / (period * kdco), *rest)
            corrected = True
    raise SystemExit(f"loop: the phase step and preset could not be aligned in {ALIGN_RUNS} runs")


def main():
    started = time.process_time()
    run = spicerun.Run.from_environment(ROOT)

    zero_skew = run.bench_figure("bbpd", "zero_skew_ps") * 1e-12
    dtc_table = run.bench_table("dtc", "dtc_table.csv")
    f_target = (N_INT + FRAC) * F_REF
    period = 1 / f_target
    g = spicerun.dtc_gain(dtc_table, period)
    cb, fbi, kdco = run.dco_search(f_target)
    alpha = max(1, round(ALPHA_KDCO / kdco))
    beta = max(1, round(alpha * BETA_PER_ALPHA * 1024))
    print(f"loop: preset cb {cb}, fb {fbi:.3f}, g {g:.2f} codes, K_DCO {kdco / 1e6:.4f} MHz, "
          f"alpha {alpha}, beta {beta}, zero skew {zero_skew * 1e12:.2f} ps")
    closed_loop(run, (cb, fbi, g, alpha, beta), kdco, zero_skew, f_target)
    cpu = (time.process_time() - started + run.child_seconds()) / 60
    print(f"cpu_minutes = {cpu:.2f}")


def closed_loop(run, preset, kdco, zero_skew, f_target):
    """Aligns the phase step and the preset, runs the loop and prints its figures."""
    period = 1 / f_target
    tref0, preset, preset_ppm = align(run, preset, kdco, zero_skew, period)

    folder = run.folder("loop")
    write_preset(folder, *preset, loop_start=2, lms_start=2)
    stop = tref0 + 4.0 * (RUN_CYCLES + 2) + 0.5
    wave = run.simulate(folder, loop_deck(run, tref0, stop, period), "loop")

    ref, skews = detector_record(wave, run.vdd, 1)
    hold = measure.hold_error_ps(skews, zero_skew, HOLD_CYCLES)
    settle = measure.settle_cycle(skews, zero_skew, 8e-12, HOLD_CYCLES)
    t_end = wave["time"][-1]
    t_hold = ref[-HOLD_CYCLES]
    ppm = measure.freq_error_ppm(edges(wave, "v(ckout)", run.vdd / 2), t_hold, t_end, f_target,
                                 PATTERN_CYCLES, F_REF)
    power = measure.average_power_mw(wave["time"], wave["i(vsup)"], run.vdd, t_hold, t_end)
    spicerun.write_record(folder / "lock_record.csv", ref, skews, zero_skew)

    print(f"hold_err_ps = {hold:.3f}")
    print(f"freq_err_ppm = {abs(ppm):.2f}")
    print(f"freq_err_signed_ppm = {ppm:.2f}")
    print(f"power_mw = {power:.3f}")
    print(f"preset_err_ppm = {preset_ppm:.1f}")
    print(f"settle_cycles = {settle if settle is not None else -1}")


if __name__ == "__main__":
    main()
