#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run_model.py  Model deck runs and their records
# -----------------------------------------------------------------------------
"""Fitted behavioural loop in ngspice: run folder, register image, noise records, runs.

    python3 model/run_model.py RUN_FOLDER [--cycles N]

runs the nominal, unfitted deck once at N = 25.6 as a smoke test.
"""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
F_REF = 250e6

LAND = 0.01e-12
ADC_DELAY = 1e-12
DECISION_MARGIN = 30e-12
# The divider's event lands at the first time point after the ring's crossing. That is
# within 1e-7 ps nearly always, but 0.82 ps late once at tt where a reference edge's
# breakpoint followed the crossing. 5 ps still names one ring edge, a period being over 150 ps.
EVENT_REACH = 5e-12
XSPICE_MIN_DELAY = 1e-12
DIGITAL_DELAYS = ("ckd_delay", "cell_delay", "div_delay", "divb_delay", "sense_delay", "ctrl_delay", "gate_delay")
NGSPICE_TIMEOUT_S = 3600
MAX_WRITES = 256

FATAL = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"no such command|unable to open|undefined parameter|too (few|many) parameters|"
                   r"cannot open|failed to load|segmentation fault|mismatched xspice|below limit",
                   re.I | re.M)
# The co-simulation wrapper raises halt after this many cycles in FAIL, and the deck stops there
FAIL_STATE = 10
HALT_CYCLES = 64
END_MARK = re.compile(r"^loop_model\.end_ns = (\S+)\s*$", re.M)
WAVE_VECTORS = ["v(cyc)", "v(tdtc)"]


class ModelError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

NOMINAL = {
    "vdd": 0.7, "trst": 5e-9, "fref": F_REF, "tref0": 2e-9, "tref_rise": 20e-12,
    "dtc_t0": 50e-12, **{f"dtc_w{bit}": 0.25e-12 * 2 ** bit for bit in range(10)},
    "dtc_bow2": 0.0, "dtc_bow3": 0.0,
    "ring_p0": 100e-12, "ring_pb": 1.0e-12, "ring_pb2": 0.0, "ring_pb3": 0.0, "ring_pf": 0.02e-12,
    "ring_pbf": 0.0, "ring_q2": 0.0, "ring_q3": 0.0,
    **{f"ring_k{index}": min(16 * index, 127) for index in range(16)},
    **{f"ring_c{index}": 0.0 for index in range(16)}, "ring_rise": 15e-12, "ring_phase0": 0.0,
    "ckd_delay": 10e-12, "cell_delay": 5e-12, "div_delay": 100e-12, "divb_delay": 92.5e-12,
    "sense_delay": 30e-12, "ctrl_delay": 100e-12, "gate_delay": 1e-12,
    "zero_skew": 0.0, "tmax": 0.5e-9, "tstop": 100e-9,
}


def deck_parameters(base, **changes):
    """Parameters of the deck, with the detector's two delays placed from zero_skew.

    The sense flop decides high when data rises before sclk, so it decides
    evenly at t(div) - t(ckdtc) = sample_delay + adc delay - gate delay - data_delay.
    """
    params = {**base, **changes}
    unknown = set(params) - set(NOMINAL) - {"data_delay", "sample_delay"}
    if unknown:
        raise ModelError(f"unknown deck parameters {sorted(unknown)}")

    # XSPICE raises a digital delay under 1 ps to 1 ps with only a warning, which would
    # move the detector's zero point away from the one placed here.
    short = [name for name in DIGITAL_DELAYS if params[name] < XSPICE_MIN_DELAY]
    if short:
        raise ModelError(f"digital delays under 1 ps: {', '.join(short)}")
    zero = params["zero_skew"]
    params["data_delay"] = DECISION_MARGIN
    params["sample_delay"] = DECISION_MARGIN + zero - ADC_DELAY - LAND + params["gate_delay"]
    if params["sample_delay"] <= 0:
        raise ModelError(f"zero skew {zero * 1e12:.2f} ps lies outside the detector's reach")
    return params


def stop_time(stop_s):
    """The stop time raised to six significant digits, as the deck's control block passes it on."""
    rounded = float(f"{stop_s:.6g}")
    if rounded < stop_s:
        exponent = math.floor(math.log10(stop_s)) - 5
        rounded = float(f"{rounded + 10.0 ** exponent:.6g}")
    return rounded


def write_params(folder, params):
    lines = [f".param {name:<13} = {value:.15g}" for name, value in params.items()]
    (Path(folder) / "loop_params.inc").write_text("\n".join(lines) + "\n")


def write_registers(folder, fields, later=None, gap=0, at=None):
    """Register image pll_regs.mem of the logic, from field values in their units.

    The logic takes one write a ckr edge from reset. A second group of fields
    (later) is written gap edges after the first, with the first group's last
    register written again in between, which changes nothing, or from ckr edge
    at on, counted from reset.
    """
    sys.path.insert(0, str(ROOT / "tb" / "cosim"))
    import pll_regs
    first = None
    try:
        writes = pll_regs.register_writes(fields)
        if later:
            writes = writes + [writes[-1]] * gap
            first = len(writes)
            writes = writes + pll_regs.register_writes(later)
    except (KeyError, ValueError) as error:
        raise ModelError(str(error)) from None
    if len(writes) > MAX_WRITES:
        raise ModelError(f"the register image holds {len(writes)} writes, more than {MAX_WRITES}")
    lines = [f"{address:02x} {data:04x}" for address, data in writes]
    if at is not None:
        if first is None or not first <= at < 2 ** 28:
            place = "a later group" if first is None else f"an edge from {first} on"
            raise ModelError(f"a timed write needs {place}, not edge {at}")
        lines[first] += f" {at:x}"
    (Path(folder) / "pll_regs.mem").write_text("".join(f"{line}\n" for line in lines))
    return writes


def write_record(path, times, values):
    """A held filesource record; each value holds from its time to the next."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if len(times) != len(values) or len(times) < 1 or np.any(np.diff(times) <= 0):
        raise ModelError("a noise record needs rising times, one per value")
    with open(path, "w") as handle:
        handle.write(f"0 {values[0]:.9g}\n" if times[0] > 0 else "")
        for when, value in zip(times, values):
            handle.write(f"{when:.15g} {value:.9g}\n")


def write_quiet(folder, stop_s):
    for name in ("ring_noise.txt", "time_noise.txt"):
        write_record(Path(folder) / name, [0.0, stop_s], [0.0, 0.0])


# -----------------------------------------------------------------------------
# Run folder and ngspice
# -----------------------------------------------------------------------------

def prepare(folder, logic):
    """Compiles the Verilog-A into the folder and copies the logic and the deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for source in ("dco_va", "ref_dtc_va"):
        run_tool(["openvaf", str(MODEL / f"{source}.va"), "-o", str(folder / f"{source}.osdi")])
    if not Path(logic).is_file():
        raise ModelError(f"{logic} is missing; build the co-simulated logic first (make cosim)")
    shutil.copyfile(logic, folder / "pll_ctrl_cosim.so")
    shutil.copyfile(MODEL / "loop_model.sp", folder / "loop_model.sp")
    (folder / ".spiceinit").write_text("set num_threads=1\nosdi ./dco_va.osdi\nosdi ./ref_dtc_va.osdi\n")
    return folder


def run_tool(command):
    done = subprocess.run(command, capture_output=True, text=True, check=False)
    if done.returncode != 0:
        raise ModelError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")


def check_log(text, stop_s, halted=False):
    """Raises unless the log shows a clean run that reached stop_s, or ended earlier when halted."""
    bad = [match.group(0).strip() for match in FATAL.finditer(text)]
    if bad:
        raise ModelError(f"ngspice reported: {'; '.join(bad[:3])}")
    ends = END_MARK.findall(text)
    if not ends:
        raise ModelError("the log has no end-of-analysis line")
    try:
        end_s = float(ends[-1]) * 1e-9
    except ValueError:
        raise ModelError(f"unparsed end-of-analysis value {ends[-1]!r}") from None
    # The log prints six digits; the wave record is checked to the end exactly.
    if not end_s >= stop_s * (1 - 1e-5) and not (halted and end_s > 0):
        raise ModelError(f"the analysis stopped at {end_s * 1e9:.3f} ns of {stop_s * 1e9:.3f} ns")
    return end_s


def run_counted(argv, folder, log):
    """Exit code and CPU seconds of one process, or None for the code once it outlives the bound.

    The process's own CPU time is read when it is reaped, so runs side by side in one
    bench are each counted alone.
    """
    # A library built from the stock vlnggen shim hangs on $fatal without a
    # message, so the run is bounded.
    process = subprocess.Popen(argv, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    deadline = time.monotonic() + NGSPICE_TIMEOUT_S
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage.ru_utime + usage.ru_stime
        if time.monotonic() > deadline:
            process.kill()
            process.wait()
            return None, 0.0
        time.sleep(0.2)


def simulate(folder, name, params):
    """One run of the deck in the folder; returns the waveform record and CPU seconds."""
    folder = Path(folder)
    write_params(folder, params)
    for stale in ("wave.txt", "pll_trace.csv", "div_events.txt"):
        (folder / stale).unlink(missing_ok=True)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        returncode, seconds = run_counted(["ngspice", "-b", "loop_model.sp"], folder, log)
    if returncode is None:
        raise ModelError(f"ngspice gave no result in {NGSPICE_TIMEOUT_S} s; see {log_path}")
    text = log_path.read_text(errors="replace")
    if returncode != 0:
        raise ModelError(f"ngspice exit {returncode}; see {log_path}")
    halted = halted_in_fail(folder / "pll_trace.csv")
    end_s = check_log(text, params["tstop"], halted)
    wave = read_wave(folder / "wave.txt")
    if wave["time"][-1] < min(end_s, params["tstop"]) * (1 - 1e-5):
        raise ModelError(f"wave.txt ends at {wave['time'][-1]:.4g} s; see {log_path}")
    # Kept under the run's name, so a later run in the folder cannot overwrite them
    for keep in ("wave.txt", "pll_trace.csv", "div_events.txt"):
        if (folder / keep).exists():
            os.replace(folder / keep, folder / f"{name}.{keep}")
    return wave, seconds


def halted_in_fail(path):
    """True when the trace ends with the logic held in FAIL for the wrapper's HALT_CYCLES."""
    if not Path(path).is_file():
        return False
    trace = read_trace(path, ("cycle", "state"))
    last = trace["state"][-HALT_CYCLES:]
    return len(last) == HALT_CYCLES and bool(np.all(last == FAIL_STATE))


def read_wave(path):
    """wrdata output with one time column, as a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
        if not handle.readline().strip():
            raise ModelError(f"{path} holds no time points")
    if header[:1] != ["time"] or header[1:] != WAVE_VECTORS:
        raise ModelError(f"{path}: header is {header}, not time and {WAVE_VECTORS}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if data.shape[1] != len(header) or len(data) < 4 or not np.all(np.isfinite(data)):
        raise ModelError(f"{path} is empty, ragged or not finite")
    return {name: data[:, index] for index, name in enumerate(header)}


def read_rises(path, node="div"):
    """Rising edge times of one digital node from its eprint listing."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == "Time or Step")
    except StopIteration:
        raise ModelError(f"{path} holds no event listing") from None
    if start + 1 >= len(lines) or lines[start + 1].strip() != node:
        raise ModelError(f"{path} lists no node {node}")
    times, states = [], []
    for number, line in enumerate(lines[start + 2:], start=start + 3):
        words = line.split()
        if not words:
            continue
        if words[0].startswith("****"):
            break
        if len(words) != 2 or len(words[1]) != 2 or words[1][0] not in "01U":
            raise ModelError(f"{path}:{number}: unparsed event line {line!r}")
        try:
            times.append(float(words[0]))
        except ValueError:
            raise ModelError(f"{path}:{number}: unparsed event line {line!r}") from None
        states.append(words[1][0])
    if not times or np.any(np.diff(times) < 0):
        raise ModelError(f"{path} holds no events of {node} in time order")
    return np.array([times[index] for index in range(1, len(times))
                     if states[index] == "1" and states[index - 1] != "1"])


def read_trace(path, required=("cycle", "g", "bb")):
    """The logic's trace, by column name, as a dict of integer columns."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows:
        raise ModelError(f"{path} is empty")
    names = [cell.strip() for cell in rows[0]]
    missing = [name for name in required if name not in names]
    if missing:
        raise ModelError(f"{path}: no column {', '.join(missing)}")
    body = [row for row in rows[1:] if row]
    if not body:
        raise ModelError(f"{path} holds no cycles")
    try:
        data = np.array([[int(cell) for cell in row] for row in body], dtype=np.int64)
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ModelError(f"{path} has ragged rows")
    return {name: data[:, index] for index, name in enumerate(names)}


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def ring_edges(t, cycles):
    """Times at which the ring's phase passes each whole cycle, by interpolation."""
    t, cycles = np.asarray(t, dtype=float), np.asarray(cycles, dtype=float)
    if len(t) < 2 or np.any(np.diff(cycles) < 0):
        raise ModelError("the ring's phase record must not fall")
    first, last = int(np.ceil(cycles[0])), int(np.floor(cycles[-1]))
    if last <= first:
        raise ModelError("the ring record holds no whole cycle")
    whole = np.arange(first, last + 1, dtype=float)
    return np.interp(whole, cycles, t)


def divider_delay(params):
    """Ring crossing to the div event: the adc, two delays in each of four flops, the output buffer."""
    return params["ckd_delay"] + 8 * params["cell_delay"] + params["div_delay"] + LAND


def reference_edges(tref0, t_end, f_ref=F_REF):
    count = int(math.floor((t_end - tref0) * f_ref)) + 1
    return tref0 + np.arange(count) / f_ref


def detector_record(times, delay_ps, ring_edge_times, tref0, div_delay, settle=1e-9, f_ref=F_REF,
                    divider_rises=None):
    """ckdtc edges and detector skews t(div) - t(ckdtc), even at the detector's zero skew.

    A ckdtc edge is the reference edge plus the DTC delay, read settle after
    the edge, where code and noise are held. Given the divider's own rising
    edges, each ckdtc edge is paired with the nearest of them and the skew is
    taken from the ring edge that made it. Without them the nearest ring edge
    (plus the divider's delay) stands in, which is the divider's own edge only
    while the skew is under half a ring period.
    """
    times = np.asarray(times, dtype=float)
    ring = np.asarray(ring_edge_times, dtype=float)
    if len(ring) < 2:
        raise ModelError("no ring edges to pair with the detector clock")
    reference = reference_edges(tref0, times[-1] - 1 / f_ref, f_ref)
    if len(reference) < 1:
        raise ModelError("the run holds no whole reference cycle")
    ckdtc = reference + 1e-12 * np.interp(reference + settle, times, delay_ps)
    divider = ring + div_delay
    if divider_rises is None:
        return ckdtc, nearest(divider, ckdtc) - ckdtc

    rises = np.asarray(divider_rises, dtype=float)
    if len(rises) < 1:
        raise ModelError("the divider made no rising edge")
    own = nearest(rises, ckdtc)
    exact = nearest(divider, own)
    if np.max(np.abs(exact - own)) > EVENT_REACH:
        raise ModelError(f"a divider edge lies {np.max(np.abs(exact - own)) * 1e12:.2f} ps from every "
                         f"ring edge plus the divider's delay")
    return ckdtc, exact - ckdtc


def nearest(candidates, times):
    """The candidate nearest each time; candidates rise."""
    if len(candidates) == 1:
        return np.full(len(times), candidates[0])
    index = np.clip(np.searchsorted(candidates, times), 1, len(candidates) - 1)
    return np.where(np.abs(candidates[index] - times) < np.abs(candidates[index - 1] - times),
                    candidates[index], candidates[index - 1])


def edge_record(wave, params, divider_rises=None):
    """ckdtc edges and detector skews of a run, from the ring's phase and the DTC delay."""
    ring = ring_edges(wave["time"], wave["v(cyc)"])
    return detector_record(wave["time"], wave["v(tdtc)"], ring, params["tref0"], divider_delay(params),
                           divider_rises=divider_rises)


# -----------------------------------------------------------------------------
# Smoke run
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--logic", type=Path, default=ROOT / "build" / "cosim" / "pll_ctrl_cosim.so")
    parser.add_argument("--cycles", type=int, default=200)
    args = parser.parse_args(argv)

    folder = prepare(args.folder.resolve(), args.logic.resolve())
    f_target = 25.6 * F_REF
    params = deck_parameters(NOMINAL, ring_p0=1 / f_target - 1.0e-12 * 127 - 0.02e-12 * 511,
                             tstop=2e-9 + (args.cycles + 1) / F_REF)
    write_quiet(folder, params["tstop"])
    gain = 1 / f_target / 0.25e-12
    write_registers(folder, {"enable": 1, "preset_start": 1, "n_int": 25, "frac": 0.6, "cb_preset": 0,
                             "fbi_preset": 512, "g_preset": gain, "alpha": 1, "beta": 0.02, "mu": 64})
    wave, seconds = simulate(folder, "smoke", params)
    _, skews = edge_record(wave, params)
    cycles = wave["v(cyc)"][-1]
    print(f"run_model: {len(wave['time'])} points, {len(wave['time']) / cycles:.2f} a DCO cycle, "
          f"{seconds:.1f} CPU s")
    print(f"run_model: last skews {np.round(skews[-8:] * 1e12, 2)} ps")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        print(f"run_model: {error}", file=sys.stderr)
        sys.exit(1)
