#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# loop_agreement.py  Noise-free model against the transistor loop records
# -----------------------------------------------------------------------------
"""Usage: loop_agreement.py CORNER_FOLDER [RUN_FOLDER]

CORNER_FOLDER is one corner's folder of a finished loop bench run, holding header.spice,
cells.spice and either the two records of the split run (transistor/ and settle/) or the
record of a whole transistor run (loop/). The model is fitted at that corner, started from
each record's registers with the record's own first error, and its detector error is
compared with the record's. The model's runs go to RUN_FOLDER, by default the corner
folder's agreement folder.
"""

import math
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb" / "cosim"))
import fit as fitting  # noqa: E402
import loop_runs  # noqa: E402
import pll_regs  # noqa: E402
import run_model  # noqa: E402
import spicerun  # noqa: E402

F_REF = 250e6
N_TARGET = 25.6
PHASE_STEP = 20e-12
HOLD_CYCLES = 32
COLUMNS = ("cycle", "ref_cycle", "t_ref_ns", "skew_ps", "error_ps", "bb")

# Alignment of the model's start
ALIGN_RUNS = 8
ALIGN_PS = 0.25
ALIGN_PPM = 10
HELD_CYCLES = 8
FINE_WRITE_CYCLE = 3
PROBE = 0.3e-9
MIN_START = 1e-9


class AgreementError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def read_fields(path):
    """Field values of a pll_regs.mem image in the units of each field, and the count of writes."""
    path = Path(path)
    if not path.is_file():
        raise AgreementError(f"{path} is missing")
    codes = {name: field.reset for name, field in pll_regs.FIELDS.items()}
    written, writes = set(), 0
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise AgreementError(f"{path}:{number}: unparsed line {line!r}")
        try:
            address, data = int(words[0], 16), int(words[1], 16)
        except ValueError:
            raise AgreementError(f"{path}:{number}: unparsed line {line!r}") from None
        writes += 1
        for name, field in pll_regs.FIELDS.items():
            for piece_address, register_bit, field_bit, bits in field.pieces:
                if piece_address == address:
                    mask = ((1 << bits) - 1) << field_bit
                    value = ((data >> register_bit) & ((1 << bits) - 1)) << field_bit
                    codes[name] = (codes[name] & ~mask) | value
                    written.add(name)
    if not writes:
        raise AgreementError(f"{path} holds no register writes")
    return {name: codes[name] / pll_regs.FIELDS[name].scale for name in written}, writes


def read_record(path):
    """A lock_record.csv of the loop bench as a dict of columns; any fault in it fails."""
    path = Path(path)
    if not path.is_file():
        raise AgreementError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(cell.strip() for cell in lines[0].split(",")) != COLUMNS:
        raise AgreementError(f"{path}: the header is not {','.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split(",")
        try:
            values = [float(cell) for cell in cells]
        except ValueError:
            raise AgreementError(f"{path}:{number}: unparsed line {line!r}") from None
        if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
            raise AgreementError(f"{path}:{number}: unparsed line {line!r}")
        rows.append(values)
    if not rows:
        raise AgreementError(f"{path} holds no cycles")
    data = np.array(rows)
    record = {name: data[:, index] for index, name in enumerate(COLUMNS)}
    if not np.array_equal(record["cycle"], np.arange(len(rows))):
        raise AgreementError(f"{path}: the cycles do not run 0, 1, 2, ...")
    if not np.array_equal(record["ref_cycle"], record["ref_cycle"][0] + np.arange(len(rows))):
        raise AgreementError(f"{path}: the reference cycles are not consecutive")
    if not np.all(np.isin(record["bb"], (0, 1))):
        raise AgreementError(f"{path}: bb holds a value other than 0 and 1")
    return record


def step_error_pct(transistor_ps, model_ps):
    """Rms difference of two error trajectories as a share of the 20 ps phase step."""
    transistor_ps, model_ps = np.asarray(transistor_ps, dtype=float), np.asarray(model_ps, dtype=float)
    if transistor_ps.shape != model_ps.shape or transistor_ps.ndim != 1 or len(transistor_ps) < 1:
        raise AgreementError(f"trajectories of {transistor_ps.shape} and {model_ps.shape} cycles do not pair")
    if not np.all(np.isfinite(transistor_ps)) or not np.all(np.isfinite(model_ps)):
        raise AgreementError("a trajectory holds a value that is not finite")
    return float(math.sqrt(np.mean((transistor_ps - model_ps) ** 2)) / (PHASE_STEP * 1e12) * 100)


# -----------------------------------------------------------------------------
# Model side
# -----------------------------------------------------------------------------

def model_errors(corner, fields, first_ref_cycle, tref0, cycles, folder):
    """Detector errors in ps of a noise-free model run over the record's cycles, and the run.

    The reset is released a fixed time after the first reference edge, so the register
    writes move with the reference. Trace cycle c of the logic is the ckr edge that follows
    reference edge c, as on transistors, so the record's first cycle is the reference edge
    after trace cycle first_ref_cycle - 2.
    """
    reset = loop_runs.RESET + tref0 - loop_runs.FIRST_EDGE
    result = loop_runs.noise_free_run(corner, fields, tref0, first_ref_cycle + cycles + 4, folder, reset=reset)
    times = result["trace_times"]
    if len(times) < first_ref_cycle:
        raise AgreementError(f"the model's trace holds {len(times)} cycles, fewer than {first_ref_cycle}")
    first = int(np.searchsorted(result["reference_edges"], times[first_ref_cycle - 2])) + 1
    errors = (result["skews"][first:first + cycles] - result["zero_skew"]) * 1e12
    if len(errors) < cycles:
        raise AgreementError(f"the model run gave {len(errors)} of {cycles} cycles; see {folder}")
    return errors, result, first


def start_move(off_ps, slope, tref0):
    """Move of the reference start that takes the first error by off_ps onto its target.

    The skew is paired with the nearest divider edge, so an error is known only to a
    reference period, and the move that keeps the start after MIN_START is taken.
    """
    period_ps = 1e12 / F_REF
    off_ps = (off_ps + period_ps / 2) % period_ps - period_ps / 2
    move = -off_ps / slope * 1e-12
    if tref0 + move < MIN_START:
        move += period_ps / abs(slope) * 1e-12
    return move


def align(corner, fields, record, folder, log):
    """Held model runs that set the reference start and the integral preset.

    The step is the record's own first error, and the integral preset is the one that holds
    the model's ring at the loop's frequency, because the fitted ring need not run at the
    transistor ring's frequency at the same codes. A later start delays the detector clock
    and the register writes with it, and the ring runs at its reset band until the band
    write, so the skew moves by 0.5 to 1.2 times the move. The first move is a short probe
    that measures this.
    """
    target = float(record["error_ps"][0])
    first_ref_cycle = int(record["ref_cycle"][0])
    f_target = N_TARGET * F_REF
    period_ps = 1e12 / F_REF
    fields = dict(fields)
    cb, fbi = fields["cb_preset"], fields["fbi_preset"]
    kdco = (fitting.ring_frequency_model(corner.ring, cb, fbi + 8) -
            fitting.ring_frequency_model(corner.ring, cb, fbi - 8)) / 16
    tref0, slope, last = loop_runs.FIRST_EDGE, None, None
    for attempt in range(ALIGN_RUNS):
        errors, result, first = model_errors(corner, dict(fields, hold=1), first_ref_cycle, tref0,
                                             HELD_CYCLES, Path(folder) / f"held{attempt}")
        ppm = -np.polyfit(np.arange(HELD_CYCLES), errors, 1)[0] * 1e-12 * F_REF * 1e6
        log(f"loop_agreement: held model run {attempt}: first error {errors[0]:.2f} ps at tref0 "
            f"{tref0 * 1e9:.4f} ns, {ppm:.1f} ppm at fine preset {fields['fbi_preset']:.3f}")
        if abs(errors[0] - target) < ALIGN_PS and abs(ppm) < ALIGN_PPM:
            return fields, tref0

        # The corrected preset slows or speeds the ring from the fine write on, which moves
        # the first error by ppm times that time.
        since_write = result["reference_edges"][first] - result["trace_times"][FINE_WRITE_CYCLE]
        off = errors[0] + ppm * 1e-6 * since_write * 1e12 - target
        fields["fbi_preset"] -= ppm * 1e-6 * f_target / kdco
        if last is not None:
            change = (off - last[1] + period_ps / 2) % period_ps - period_ps / 2
            measured = change / ((tref0 - last[0]) * 1e12)
            if -2.0 < measured < -0.2:
                slope = measured
        last = (tref0, off)
        move = PROBE if slope is None else start_move(off, slope, tref0)
        tref0 = round((tref0 + move) * 1e15) * 1e-15
    raise AgreementError(f"the model's start could not be set in {ALIGN_RUNS} held runs; see {folder}")


def model_trajectory(corner, fields, record, cycles, work, log=print):
    """Detector errors in ps of the noise-free model over the record's first cycles."""
    aligned, tref0 = align(corner, fields, record, work, log)
    errors, _, _ = model_errors(corner, dict(aligned, hold=0), int(record["ref_cycle"][0]), tref0, cycles,
                                Path(work) / "loop")
    log(f"loop_agreement: model run from tref0 {tref0 * 1e9:.4f} ns at fine preset {aligned['fbi_preset']:.3f}")
    return errors


def compare_record(corner, part_folder, cycles, work, log=print):
    """The model against one record over its first cycles (all of them if None)."""
    part_folder, work = Path(part_folder), Path(work)
    record = read_record(part_folder / "lock_record.csv")
    fields, _ = read_fields(part_folder / "pll_regs.mem")
    if cycles is None:
        cycles = len(record["error_ps"])
    if not 1 <= cycles <= len(record["error_ps"]):
        raise AgreementError(f"{part_folder}: {cycles} cycles asked of a record of {len(record['error_ps'])}")
    missing = [name for name in ("cb_preset", "fbi_preset") if name not in fields]
    if missing:
        raise AgreementError(f"{part_folder / 'pll_regs.mem'} does not write {', '.join(missing)}")

    model = np.asarray(model_trajectory(corner, fields, record, cycles, work, log), dtype=float)
    transistor = record["error_ps"][:cycles]
    pct = step_error_pct(transistor, model)
    work.mkdir(parents=True, exist_ok=True)
    with open(work / "step_record.csv", "w") as handle:
        handle.write("cycle,transistor_error_ps,model_error_ps\n")
        for cycle, (left, right) in enumerate(zip(transistor, model)):
            handle.write(f"{cycle},{left:.4f},{right:.4f}\n")
    return {"step_err_pct": pct, "cycles": cycles, "transistor_ps": transistor, "model_ps": model}


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def compare(spice_run, corner, corner_folder, log=print):
    """step_err_pct of the split loop run: the larger of the model against the ten transistor
    cycles and the model against the settling run before its hold window.

    corner is the fitted loop_runs.Corner of this corner; it is not fitted again.
    """
    started = cpu_seconds()
    corner_folder = Path(corner_folder)
    parts = {}
    for name, hold in (("transistor", 0), ("settle", HOLD_CYCLES)):
        count = len(read_record(corner_folder / name / "lock_record.csv")["error_ps"]) - hold
        if count < 1:
            raise AgreementError(f"{corner_folder / name} holds no cycles before the hold window")
        parts[name] = compare_record(corner, corner_folder / name, count, spice_run.folder(f"agreement_{name}"),
                                     log)
        log(f"loop_agreement: {name}: step_err_pct {parts[name]['step_err_pct']:.2f} over "
            f"{parts[name]['cycles']} cycles")
    result = {
        "step_err_pct": max(part["step_err_pct"] for part in parts.values()),
        "transistor_step_err_pct": parts["transistor"]["step_err_pct"],
        "settle_step_err_pct": parts["settle"]["step_err_pct"],
        "transistor_cycles": parts["transistor"]["cycles"],
        "settle_cycles": parts["settle"]["cycles"],
        "cpu_minutes": (cpu_seconds() - started) / 60,
        "parts": parts,
    }
    log(f"loop_agreement: step_err_pct {result['step_err_pct']:.2f} (transistor "
        f"{result['transistor_step_err_pct']:.2f}, settle {result['settle_step_err_pct']:.2f}), "
        f"{result['cpu_minutes']:.2f} CPU minutes")
    return result


def main(corner_folder, out=None):
    started = cpu_seconds()
    corner_folder = Path(corner_folder).resolve()
    out = Path(out).resolve() if out else corner_folder / "agreement"
    header = corner_folder / "header.spice"
    vdd = float(re.search(r"^\.param vdd=(\S+)", header.read_text(), re.M).group(1))
    name = corner_folder.name
    run = spicerun.Run(ROOT, header, corner_folder / "cells.spice", out, name, vdd)
    import loop
    run.steps_per_period = loop.STEPS.get(name, run.steps_per_period)
    corner = loop_runs.fit_corner(run)
    print(f"fit_cpu_minutes = {(cpu_seconds() - started) / 60:.2f}")

    if (corner_folder / "transistor").is_dir() or (corner_folder / "settle").is_dir():
        result = compare(run, corner, corner_folder)
        print(f"transistor_step_err_pct = {result['transistor_step_err_pct']:.2f}")
        print(f"settle_step_err_pct = {result['settle_step_err_pct']:.2f}")
    else:
        record = read_record(corner_folder / "loop" / "lock_record.csv")
        cycles = len(record["error_ps"]) - HOLD_CYCLES
        result = compare_record(corner, corner_folder / "loop", cycles, run.folder("loop_record"))
        print(f"agreement_cycles = {cycles}")
    print(f"step_err_pct = {result['step_err_pct']:.2f}")
    print(f"cpu_minutes = {(cpu_seconds() - started) / 60:.2f}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    try:
        main(*sys.argv[1:])
    except (AgreementError, run_model.ModelError, fitting.FitError, spicerun.SimulationError) as error:
        raise SystemExit(f"loop_agreement: {error}") from None
