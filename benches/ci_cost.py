#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ci_cost.py  Run time of each bench, corner and fault of a sign-off run
# -----------------------------------------------------------------------------
"""Tables of wall and CPU minutes from a finished `signoff run` folder.

A run's wall time spans the first and last file written in its folder. A bench that
prints `cpu_minutes = N` gives its own CPU time; a deck bench is one ngspice thread,
so its wall time stands for its CPU time on a machine that is not oversubscribed.
"""

import argparse
import json
import re
import sys
from pathlib import Path

CPU = re.compile(r"^cpu_minutes = ([0-9.]+)\s*$", re.M)
PHASES = ("spec", "faults")


class CostError(ValueError):
    pass


# -----------------------------------------------------------------------------
# One run folder
# -----------------------------------------------------------------------------

def span_minutes(folder, start_file=None):
    """Minutes from the first file written under the folder, or from start_file, to the last."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if not times:
        raise CostError(f"{folder} holds no file")
    if start_file is None:
        return (max(times) - min(times)) / 60
    start = Path(folder) / start_file
    if not start.is_file():
        raise CostError(f"{folder} has no {start_file}")
    return (max(times) - start.stat().st_mtime) / 60


def printed_cpu(folder):
    """CPU minutes that the bench printed, or None for a deck bench."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        return None
    found = CPU.findall(log.read_text(errors="replace"))
    if len(found) > 1:
        raise CostError(f"{log} prints cpu_minutes {len(found)} times")
    return float(found[0]) if found else None


def bench_runs(spec_folder):
    """(bench, corner, wall, cpu or None) for each bench and corner folder."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise CostError(f"no spec folder at {spec_folder}")
    rows = []
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
            rows.append((bench.name, corner.name, span_minutes(corner), printed_cpu(corner)))
    if not rows:
        raise CostError(f"{spec_folder} holds no bench run")
    return rows


# -----------------------------------------------------------------------------
# Whole run
# -----------------------------------------------------------------------------

def phase_seconds(report_path):
    report = json.loads(Path(report_path).read_text())
    seconds = {}
    for phase in PHASES:
        try:
            seconds[phase] = float(report["checks"][phase]["seconds"])
        except (KeyError, TypeError, ValueError):
            raise CostError(f"{report_path} gives no time for the {phase} check") from None
    return seconds


def fault_runs(faults_folder):
    """(fault, wall, summed cpu of the benches that printed it) for each planted fault."""
    faults_folder = Path(faults_folder)
    if not faults_folder.is_dir():
        raise CostError(f"no faults folder at {faults_folder}")
    rows = []
    for fault in sorted(path for path in faults_folder.iterdir() if path.is_dir()):
        spec = fault / "run" / "spec"
        printed = [run[3] for run in bench_runs(spec) if run[3] is not None] if spec.is_dir() else []
        # The copy of the project keeps its files' times, so the fault starts at its patch.
        rows.append((fault.name, span_minutes(fault, "patch.log.cmd"), sum(printed) if printed else None))
    if not rows:
        raise CostError(f"{faults_folder} holds no fault")
    return rows


def number(value):
    return "" if value is None else f"{value:.2f}"


def tables(folder):
    folder = Path(folder)
    phases = phase_seconds(folder / "report.json")
    lines = ["| Phase | Wall time (s) |", "|---|---|"]
    lines += [f"| {phase} | {phases[phase]:.0f} |" for phase in PHASES]
    lines += ["", "| Bench | Corner | Wall minutes | CPU minutes printed |", "|---|---|---|---|"]
    lines += [f"| {bench} | {corner} | {wall:.2f} | {number(cpu)} |"
              for bench, corner, wall, cpu in bench_runs(folder / "spec")]
    lines += ["", "| Fault | Wall minutes | CPU minutes printed |", "|---|---|---|"]
    lines += [f"| {fault} | {wall:.2f} | {number(cpu)} |" for fault, wall, cpu in fault_runs(folder / "faults")]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="signoff run folder, such as build/signoff/fracpll")
    args = parser.parse_args(argv)
    try:
        lines = tables(args.folder)
    except (CostError, OSError, json.JSONDecodeError) as error:
        print(f"ci_cost: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
