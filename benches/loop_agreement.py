#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# loop_agreement.py  Noise-free model against a transistor loop run
# -----------------------------------------------------------------------------
"""Usage: loop_agreement.py CORNER_FOLDER

CORNER_FOLDER is one corner's folder of a finished loop bench run (it holds header.spice,
cells.spice and the loop folder with pll_regs.mem and lock_record.csv). The model is fitted
at that corner, started from the same registers with the same 20 ps step, and its detector
error is compared with the transistors' over the cycles before the hold window.
"""

import math
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb" / "cosim"))
import loop  # noqa: E402
import fit as fitting  # noqa: E402
import loop_runs  # noqa: E402
import pll_regs  # noqa: E402
import spicerun  # noqa: E402

F_REF = 250e6
# The model places its ring edges to about a picosecond (doc/fail-model-edge-quantization.md),
# so its step is set to within 2 ps.
ALIGN_RUNS = 5
ALIGN_PS = 2.0
ALIGN_PPM = 15
HELD_CYCLES = 8


def read_fields(path):
    """Field values of a pll_regs.mem image, in the units of each field."""
    codes = {name: field.reset for name, field in pll_regs.FIELDS.items()}
    written = set()
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise SystemExit(f"loop_agreement: {path}:{number}: unparsed line {line!r}")
        address, data = int(words[0], 16), int(words[1], 16)
        for name, field in pll_regs.FIELDS.items():
            for piece_address, register_bit, field_bit, bits in field.pieces:
                if piece_address == address:
                    mask = ((1 << bits) - 1) << field_bit
                    value = ((data >> register_bit) & ((1 << bits) - 1)) << field_bit
                    codes[name] = (codes[name] & ~mask) | value
                    written.add(name)
    return {name: codes[name] / pll_regs.FIELDS[name].scale for name in written}, len(
        [line for line in Path(path).read_text().splitlines() if line.split()])


def model_errors(corner, fields, writes, tref0, cycles, folder):
    """Detector errors of a noise-free model run from the record's first cycle on, and the run."""
    result = loop_runs.noise_free_run(corner, fields, tref0, cycles + writes + 6, folder)
    modulator = result["trace_times"][writes + 1]
    reference = result["reference_edges"]
    first = int(np.searchsorted(reference, modulator)) + 1
    errors = result["skews"][first:first + cycles] - result["zero_skew"]
    if len(errors) < cycles:
        raise SystemExit(f"loop_agreement: the model run gave {len(errors)} of {cycles} cycles")
    return errors


def main(corner_folder):
    started = time.process_time()
    corner_folder = Path(corner_folder).resolve()
    header = corner_folder / "header.spice"
    vdd = float(re.search(r"^\.param vdd=(\S+)", header.read_text(), re.M).group(1))
    name = corner_folder.name
    run = spicerun.Run(ROOT, header, corner_folder / "cells.spice", corner_folder / "agreement", name, vdd)
    run.steps_per_period = loop.STEPS.get(name, run.steps_per_period)

    fields, writes = read_fields(corner_folder / "loop" / "pll_regs.mem")
    record = spicerun.read_table(corner_folder / "loop" / "lock_record.csv")
    settling = len(record["error_ps"]) - loop.HOLD_CYCLES
    transistors = record["error_ps"][:settling] * 1e-12

    corner = loop_runs.fit_corner(run)

    # The model's own start, set by held runs as the transistor bench sets its own: the
    # step from the first held skew, and the integral preset from the drift of the held skews,
    # because the fitted ring need not run at the transistor ring's frequency at these codes.
    f_target = (loop.N_INT + loop.FRAC) * F_REF
    cb, fb = fields["cb_preset"], fields["fbi_preset"]
    kdco = (fitting.ring_frequency_model(corner.ring, cb, fb + 8) -
            fitting.ring_frequency_model(corner.ring, cb, fb - 8)) / 16
    tref0 = loop_runs.FIRST_EDGE
    for attempt in range(ALIGN_RUNS):
        errors = model_errors(corner, dict(fields, hold=1), writes, tref0, HELD_CYCLES,
                              run.folder(f"held{attempt}"))
        drift = np.polyfit(np.arange(HELD_CYCLES), errors, 1)[0]
        ppm = -drift * F_REF * 1e6
        error = errors[0] - loop.PHASE_STEP
        print(f"loop_agreement: held model run {attempt}: first error {errors[0] * 1e12:.2f} ps at "
              f"tref0 {tref0 * 1e9:.4f} ns, {ppm:.1f} ppm at fine preset {fields['fbi_preset']:.3f}", flush=True)
        if abs(error) < ALIGN_PS * 1e-12 and abs(ppm) < ALIGN_PPM:
            break
        tref0 = round((tref0 + error) * 1e12) * 1e-12
        fields["fbi_preset"] -= ppm * 1e-6 * f_target / kdco
    else:
        raise SystemExit(f"loop_agreement: the model's step could not be set in {ALIGN_RUNS} runs")

    model = model_errors(corner, dict(fields, hold=0), writes, tref0, settling, run.folder("loop"))
    with open(run.folder("loop") / "step_record.csv", "w") as handle:
        handle.write("cycle,transistor_error_ps,model_error_ps\n")
        for cycle, (left, right) in enumerate(zip(transistors, model)):
            handle.write(f"{cycle},{left * 1e12:.4f},{right * 1e12:.4f}\n")

    difference = transistors - model
    print(f"step_err_pct = {math.sqrt(np.mean(difference ** 2)) / loop.PHASE_STEP * 100:.2f}")
    print(f"agreement_cycles = {settling}")
    print(f"cpu_minutes = {(time.process_time() - started + run.child_seconds()) / 60:.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    main(sys.argv[1])
