#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run_model.py  Behavioural loop run from a phase step
# -----------------------------------------------------------------------------
"""Runs model/loop_model.sp at N = 25.6 from a 20 ps phase step and prints its figures.

    python3 model/run_model.py RUN_FOLDER [--logic LIBRARY] [--cycles N]

The folder is made if needed and holds every generated file of the run.
"""

import argparse
import csv
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

MODEL = ROOT / "model"
F_REF = 250e6
VDD = 0.7

# Operating point
N_INT = 25
FRAC_CODE = round(0.6 * 65536)
PATTERN_CYCLES = 5
PHASE_STEP = 20e-12

# Behavioural blocks, before any fit to the block benches
DTC_T0 = 50e-12
DTC_LSB = 0.25e-12
KDCO = 0.2e6
KBAND = 20e6
DIV_RISE = 15e-12
ADC_DELAY = 1e-12
LAND = 0.01e-12

# Loop settings
ALPHA = 1
BETA = 16
MU = 128
START_GEAR = 3
GEAR_CYCLES = 48
LOOP_START = 2
LMS_START = 16
GAIN_START = 0.95
HELD = 0xFFFF

# Run lengths
RESET_NS = 5.0
FIRST_EDGE_NS = 2.0
ALIGN_CYCLES = 7
RUN_CYCLES = 800
HOLD_CYCLES = 32
SETTLE_TOL = 8e-12
STEPS_PER_CYCLE = 50
NGSPICE_TIMEOUT_S = 1800

FATAL = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"no such command|unable to open|undefined parameter|too (few|many) parameters|"
                   r"cannot open|failed to load|segmentation fault|mismatched xspice",
                   re.I | re.M)
END_MARK = re.compile(r"^loop_model\.end_ns = (\S+)\s*$", re.M)
TRACE_COLUMNS = ["cycle", "a", "carry", "p", "d", "fb", "fbi", "g", "bb"]
WAVE_VECTORS = ["v(ckref)", "v(ckdtc)", "v(div)", "v(ring)"]


class ModelError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Run folder
# -----------------------------------------------------------------------------

def target_frequency():
    return (N_INT + FRAC_CODE / 65536) * F_REF


def ideal_gain_codes():
    return 1 / target_frequency() / DTC_LSB


def zero_skew():
    """Skew t(div) - t(ckdtc) at which the behavioural detector decides evenly.

    The sense flop sees the divider event, while the measured div crosses
    mid-swing half its ramp later, and ckdtc reaches the flop one adc delay
    and one landing step after its own crossing.
    """
    return DIV_RISE / 2 + ADC_DELAY + LAND


def preset_values(gain_codes, loop_start, lms_start):
    return [N_INT, FRAC_CODE, 64, 512 * 1024, round(gain_codes * 256), ALPHA, BETA, MU,
            START_GEAR, GEAR_CYCLES, loop_start, lms_start]


def write_preset(folder, values):
    if len(values) != 12 or any(value < 0 or value != int(value) for value in values):
        raise ModelError(f"a preset needs 12 whole non-negative values, not {values}")
    (folder / "pll_preset.mem").write_text("".join(f"{int(value):x}\n" for value in values))


def write_params(folder, tref0_ns, stop_ns):
    f_target = target_frequency()
    params = {
        "vdd": VDD, "trst": RESET_NS * 1e-9, "fref": F_REF, "tref0": tref0_ns * 1e-9,
        "tref_rise": 20e-12, "dtc_t0": DTC_T0, "dtc_lsb": DTC_LSB,
        "dco_f0": f_target, "dco_kdco": KDCO, "dco_kband": KBAND, "dco_cbref": 64,
        "dco_fbref": 512, "dco_rise": 15e-12, "dco_phase0": 0.0,
        "div_rise": DIV_RISE, "sense_delay": 30e-12, "div_delay": 15e-12, "ctrl_delay": 100e-12,
        "tmax": 1 / (STEPS_PER_CYCLE * f_target), "tstop": stop_ns * 1e-9,
    }
    lines = [f".param {name:<11} = {value:.12g}" for name, value in params.items()]
    (folder / "loop_params.inc").write_text("\n".join(lines) + "\n")


def prepare(folder, logic):
    """Compiles the Verilog-A and the divider into the folder and links the logic."""
    folder.mkdir(parents=True, exist_ok=True)
    for source in ("dco_va", "ref_dtc_va"):
        run_tool(["openvaf", str(MODEL / f"{source}.va"), "-o", str(folder / f"{source}.osdi")])
    run_tool(["iverilog", "-o", str(folder / "divider_model"), str(MODEL / "divider_model.v")])
    if not logic.is_file():
        raise ModelError(f"{logic} is missing; build the co-simulated logic first")
    shutil.copyfile(logic, folder / "pll_ctrl_cosim.so")
    shutil.copyfile(MODEL / "loop_model.sp", folder / "loop_model.sp")
    (folder / ".spiceinit").write_text("set num_threads=1\nosdi ./dco_va.osdi\nosdi ./ref_dtc_va.osdi\n")


def run_tool(command):
    done = subprocess.run(command, capture_output=True, text=True, check=False)
    if done.returncode != 0:
        raise ModelError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")


# -----------------------------------------------------------------------------
# ngspice
# -----------------------------------------------------------------------------

def check_log(text, stop_ns):
    """Raises unless the log shows a clean run that reached stop_ns."""
    bad = [match.group(0).strip() for match in FATAL.finditer(text)]
    if bad:
        raise ModelError(f"ngspice reported: {'; '.join(bad[:3])}")
    ends = END_MARK.findall(text)
    if not ends:
        raise ModelError("the log has no end-of-analysis line")
    try:
        end_ns = float(ends[-1])
    except ValueError:
        raise ModelError(f"unparsed end-of-analysis value {ends[-1]!r}") from None
    if not end_ns >= stop_ns * (1 - 1e-9):
        raise ModelError(f"the analysis stopped at {end_ns} ns of {stop_ns} ns")
    return end_ns


def simulate(folder, name, tref0_ns, stop_ns, values):
    """One run of the deck in the folder; returns the waveform record."""
    write_preset(folder, values)
    write_params(folder, tref0_ns, stop_ns)
    for stale in ("wave.txt", "pll_trace.csv"):
        (folder / stale).unlink(missing_ok=True)
    log_path = folder / f"{name}.log"
    # A co-simulated library built from the stock vlnggen shim hangs on $fatal
    # without a message, so the run is bounded.
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", "loop_model.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, check=False,
                                  timeout=NGSPICE_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise ModelError(f"ngspice gave no result in {NGSPICE_TIMEOUT_S} s; "
                             f"check pll_preset.mem and {log_path}") from None
    text = log_path.read_text(errors="replace")
    if done.returncode != 0:
        raise ModelError(f"ngspice exit {done.returncode}; see {log_path}")
    check_log(text, stop_ns)
    wave = measure.read_wrdata(folder / "wave.txt", WAVE_VECTORS)
    if wave["time"][-1] < stop_ns * 1e-9 * (1 - 1e-9):
        raise ModelError(f"wave.txt ends at {wave['time'][-1]:.4g} s; see {log_path}")
    return wave


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def rising(wave, name):
    return measure.crossings(wave["time"], wave[name], VDD / 2, "rise")


def detector_record(wave, first_cycle):
    """Reference edges from first_cycle on, each with its detector skew."""
    reference = rising(wave, "v(ckref)")
    reference = reference[reference < wave["time"][-1] - 1 / F_REF]
    reference = reference[first_cycle:]
    skews = measure.detector_skews(rising(wave, "v(ckdtc)"), rising(wave, "v(div)"), reference)
    return reference, skews


def read_trace(path):
    """The logic's trace as a dict of integer columns."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [cell.strip() for cell in rows[0]] != TRACE_COLUMNS:
        raise ModelError(f"{path}: header is not {','.join(TRACE_COLUMNS)}")
    body = rows[1:]
    if not body:
        raise ModelError(f"{path} holds no cycles")
    try:
        data = np.array([[int(cell) for cell in row] for row in body], dtype=np.int64)
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(TRACE_COLUMNS):
        raise ModelError(f"{path} has ragged rows")
    return {name: data[:, index] for index, name in enumerate(TRACE_COLUMNS)}


def gain_settle_cycle(gain_codes, tolerance):
    """First trace row from which the DTC gain stays within tolerance of its final value."""
    gain = np.asarray(gain_codes, dtype=float)
    if gain.ndim != 1 or len(gain) < 2 or not np.all(np.isfinite(gain)):
        raise ModelError("the gain record needs two or more finite values")
    if not tolerance > 0:
        raise ModelError("the gain tolerance must be positive")
    final = gain[-1]
    if final <= 0:
        raise ModelError(f"final DTC gain {final} is not positive")
    outside = np.flatnonzero(np.abs(gain - final) > tolerance * final)
    return 0 if len(outside) == 0 else int(outside[-1]) + 1


# -----------------------------------------------------------------------------
# Phase step and run
# -----------------------------------------------------------------------------

def align(folder, gain_codes):
    """Held runs that put the mean skew PHASE_STEP after the detector's zero point."""
    tref0 = FIRST_EDGE_NS
    for attempt in range(3):
        stop = tref0 + 1e9 / F_REF * (ALIGN_CYCLES + 1) + 0.5
        wave = simulate(folder, f"align{attempt}", tref0, stop,
                        preset_values(gain_codes, HELD, HELD))
        _, skews = detector_record(wave, 2)
        skew = float(np.mean(skews[-PATTERN_CYCLES:]))
        error = skew - zero_skew() - PHASE_STEP
        print(f"model_seed: align {attempt}: reference at {tref0:.4f} ns, "
              f"skew {skew * 1e12:.2f} ps, off by {error * 1e12:.2f} ps")
        if abs(error) < 0.05e-12:
            return tref0

        # a later reference delays ckdtc, so the skew falls by as much
        tref0 += error * 1e9
        tref0 = FIRST_EDGE_NS + (tref0 - FIRST_EDGE_NS) % (1e9 / F_REF)
    raise ModelError("the phase step could not be aligned in three runs")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--logic", type=Path, default=ROOT / "build" / "cosim" / "pll_ctrl_cosim.so")
    parser.add_argument("--cycles", type=int, default=RUN_CYCLES)
    args = parser.parse_args(argv)
    if args.cycles < HOLD_CYCLES + 8:
        parser.error(f"--cycles must be at least {HOLD_CYCLES + 8}")

    started = time.process_time()
    folder = args.folder.resolve()
    prepare(folder, args.logic.resolve())
    gain_start = GAIN_START * ideal_gain_codes()

    # Phase step
    tref0 = align(folder, gain_start)

    # Closed loop
    stop = tref0 + 1e9 / F_REF * (args.cycles + 1) + 0.5
    wave = simulate(folder, "loop", tref0, stop, preset_values(gain_start, LOOP_START, LMS_START))
    # The first division runs before the logic drives p, so its edge is skipped.
    reference, skews = detector_record(wave, 2)
    trace = read_trace(folder / "pll_trace.csv")

    hold = measure.hold_error_ps(skews, zero_skew(), HOLD_CYCLES)
    settle = measure.settle_cycle(skews, zero_skew(), SETTLE_TOL, HOLD_CYCLES)
    t_hold = reference[-HOLD_CYCLES]
    ppm = measure.freq_error_ppm(rising(wave, "v(ring)"), t_hold, wave["time"][-1],
                                 target_frequency(), PATTERN_CYCLES, F_REF)
    gain = trace["g"] / 256
    gain_err = (gain[-1] / ideal_gain_codes() - 1) * 100
    gain_settle = gain_settle_cycle(gain, 0.02)

    with open(folder / "lock_record.csv", "w") as handle:
        handle.write("cycle,t_ref_ns,skew_ps,error_ps\n")
        for cycle, (edge, skew) in enumerate(zip(reference, skews)):
            handle.write(f"{cycle},{edge * 1e9:.6f},{skew * 1e12:.4f},"
                         f"{(skew - zero_skew()) * 1e12:.4f}\n")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - started + usage.ru_utime + usage.ru_stime
    print(f"model_seed.hold_err_ps = {hold:.3f}")
    print(f"model_seed.freq_err_ppm = {abs(ppm):.3f}")
    print(f"model_seed.freq_err_signed_ppm = {ppm:.3f}")
    print(f"model_seed.settle_cycles = {settle if settle is not None else -1}")
    print(f"model_seed.gain_codes = {gain[-1]:.3f}")
    print(f"model_seed.gain_err_pct = {gain_err:.3f}")
    print(f"model_seed.gain_settle_cycles = {gain_settle}")
    print(f"model_seed.cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, measure.MeasureError) as error:
        print(f"model_seed: {error}", file=sys.stderr)
        sys.exit(1)
