#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# dtc_measure.py  DTC range, INL and LSB from a code-to-delay table
# -----------------------------------------------------------------------------

import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

SPAN_PS = 208.0
FULL_CODE = 1023
HEADER = ["code", "delay_ps"]


class TableError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    with path.open(newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or [cell.strip() for cell in rows[0]] != HEADER:
        raise TableError(f"{path}: header must be {','.join(HEADER)}")

    codes, delays = [], []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 2:
            raise TableError(f"{path}:{number}: expected two fields, got {row!r}")
        try:
            code, delay = int(row[0]), float(row[1])
        except ValueError:
            raise TableError(f"{path}:{number}: unreadable row {row!r}") from None
        if not 0 <= code <= FULL_CODE or not math.isfinite(delay) or delay <= 0:
            raise TableError(f"{path}:{number}: code or delay out of range {row!r}")
        codes.append(code)
        delays.append(delay)

    codes, delays = np.array(codes), np.array(delays)
    if len(codes) < 3:
        raise TableError(f"{path}: fewer than three codes")
    if codes[0] != 0 or np.any(np.diff(codes) <= 0):
        raise TableError(f"{path}: codes must start at 0 and rise")
    return codes, delays


def bench_codes():
    """Codes of the dtc bench's sweep: both sides of the carries of bits 5 to 9, with 0 and 1023."""
    codes = {0, FULL_CODE}
    for bit in range(5, 10):
        codes |= {2 ** bit - 1, 2 ** bit}
    return sorted(codes)


def check_bench_codes(codes):
    missing = sorted(set(bench_codes()) - set(int(code) for code in codes))
    if missing:
        shown = " ".join(str(code) for code in missing[:8])
        raise TableError(f"table lacks {len(missing)} of the bench's codes ({shown})")


def write_table(path, codes, delays, note=None):
    with Path(path).open("w", newline="") as handle:
        if note:
            handle.write(f"# {note}\n")
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        for code, delay in zip(codes, delays):
            writer.writerow([int(code), f"{delay:.4f}"])


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def span_end(codes, delays, span_ps=SPAN_PS):
    """Index of the first code whose delay is span_ps away from code 0."""
    reach = np.abs(delays - delays[0])
    beyond = np.nonzero(reach >= span_ps)[0]
    if len(beyond) == 0:
        raise TableError(f"table spans only {reach.max():.1f} ps of the {span_ps:g} ps needed")
    return int(beyond[0])


def best_fit(codes, delays, span_ps=SPAN_PS):
    end = span_end(codes, delays, span_ps)
    x, y = codes[:end + 1].astype(float), delays[:end + 1]
    slope, offset = np.polyfit(x, y, 1)
    residual = y - (slope * x + offset)
    return slope, residual


def inl_ps(codes, delays, span_ps=SPAN_PS):
    _, residual = best_fit(codes, delays, span_ps)
    return float(np.abs(residual).max())


def reach_ps(codes, delays):
    """Largest delay distance from code 0, either sign."""
    return float(np.abs(delays - delays[0]).max())


def range_ps(codes, delays):
    if codes[-1] != FULL_CODE:
        raise TableError(f"table stops at code {codes[-1]}, not {FULL_CODE}")
    return float(delays[-1] - delays[0])


def lsb_ps(codes, delays, span_ps=SPAN_PS):
    slope, _ = best_fit(codes, delays, span_ps)
    return float(slope)


def worst(values):
    """Key and value of the largest entry of a mapping."""
    if not values:
        raise TableError("no results to pick from")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


# -----------------------------------------------------------------------------
# Post step of the dtc bench
# -----------------------------------------------------------------------------

def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("dtc_measure: SIGNOFF_DIR is not set and no table was given", file=sys.stderr)
            return 2
        path = Path(folder) / "dtc_table.csv"

    try:
        codes, delays = read_table(path)
        check_bench_codes(codes)
        print(f"range_ps = {range_ps(codes, delays):.3f}")
        print(f"span_ps = {reach_ps(codes, delays):.3f}")
    except TableError as error:
        print(f"dtc_measure: {error}", file=sys.stderr)
        return 1

    # A table short of the INL span still gives its range, which fails the
    # range row by itself, so the LSB and INL are left out with a note.
    try:
        slope, inl = lsb_ps(codes, delays), inl_ps(codes, delays)
    except TableError as error:
        print(f"dtc_measure: no LSB or INL: {error}", file=sys.stderr)
        return 0
    print(f"lsb_ps = {slope:.5f}")
    print(f"inl_ps = {inl:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
