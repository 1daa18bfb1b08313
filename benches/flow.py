#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# flow.py  Figures of the routed pll_ctrl from the stock ORFS flow
# -----------------------------------------------------------------------------

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Report reader
# -----------------------------------------------------------------------------

def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise ReportError(f"unparsed {what}: {text!r}")
    return float(text)


def read_sections(text):
    """Lines of report.tcl's own sections, keyed by section and name."""
    sections = {}
    current = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "section" and len(fields) == 2:
            current = sections.setdefault(fields[1], {})
            continue
        if current is None:
            raise ReportError(f"line outside a section: {line!r}")
        key = " ".join(fields[:-1])
        if not key or key in current:
            raise ReportError(f"unparsed or repeated line: {line!r}")
        current[key] = number(fields[-1], key)
    return sections


def read_report(text):
    """Slack by corner (ps), antenna violations, unrouted flag, die and cell area (um2) from report.txt."""
    sections = read_sections(text)
    wanted = {
        "slack": [f"{kind} {corner}" for kind in ("setup", "hold") for corner in CORNERS],
        "routing": ["antenna", "unrouted"],
        "area": ["die_um2", "cells_um2"],
    }
    for name, keys in wanted.items():
        if name not in sections:
            raise ReportError(f"the report has no {name} section")
        for key in keys:
            if key not in sections[name]:
                raise ReportError(f"the report's {name} section has no {key}")

    return {
        "slack": {key: sections["slack"][key] for key in wanted["slack"]},
        "antenna": int(sections["routing"]["antenna"]),
        "unrouted": int(sections["routing"]["unrouted"]),
        "area_um2": sections["area"]["die_um2"],
        "cell_area_um2": sections["area"]["cells_um2"],
    }


def read_power(text):
    """Total power (W) from OpenSTA's report_power."""
    totals = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+\S+%\s*$",
                        text, re.M)
    if len(totals) != 1:
        raise ReportError(f"the power report has {len(totals)} total lines")
    internal, switching, leakage, total = (float(value) for value in totals[0])
    if abs(internal + switching + leakage - total) > 0.02 * abs(total) + 1e-12:
        raise ReportError("the power report's total is not the sum of its parts")
    return total


def count_drc(text):
    """Violations in the detailed router's DRC report."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise ReportError(f"unparsed DRC report line: {line!r}")
    return count


def worst(slack, kind):
    """Worst slack of one kind over the corners, with its corner."""
    corner = min(CORNERS, key=lambda name: slack[f"{kind} {name}"])
    return slack[f"{kind} {corner}"], corner


def figures(report, drc, power_w):
    setup, setup_corner = worst(report["slack"], "setup")
    hold, hold_corner = worst(report["slack"], "hold")
    lines = [
        f"violations = {drc + report['antenna'] + report['unrouted']}",
        f"drc_violations = {drc}",
        f"antenna_violations = {report['antenna']}",
        f"setup_slack_ns = {setup / 1000:.5f}",
        f"hold_slack_ns = {hold / 1000:.5f}",
    ]
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            lines.append(f"{kind}_slack_{corner}_ns = {report['slack'][f'{kind} {corner}'] / 1000:.5f}")
    lines += [
        f"power_mw = {power_w * 1e3:.4f}",
        f"area_um2 = {report['area_um2']:.1f}",
        f"cell_area_um2 = {report['cell_area_um2']:.1f}",
    ]
    notes = [f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}"]
    return lines, notes


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def run_flow(work):
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = work / "flow.log"
    work.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        status = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)],
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise ReportError("the flow failed (exit {}); see {}\n{}".format(status, log, "\n".join(tail)))
    return time.monotonic() - start, cpu


def read_results(work):
    paths = {
        "report": work / "report.txt",
        "power": work / "power.txt",
        "drc": work / "reports" / "asap7" / "pll_ctrl" / "base" / "5_route_drc.rpt",
    }
    for name, path in paths.items():
        if not path.is_file():
            raise ReportError(f"no {name} file at {path}")
    return (read_report(paths["report"].read_text()), count_drc(paths["drc"].read_text()),
            read_power(paths["power"].read_text()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="flow folder (default: $SIGNOFF_DIR/orfs or build/flow)")
    parser.add_argument("--read-only", action="store_true", help="read an earlier run's reports")
    args = parser.parse_args(argv)
    if args.work:
        work = args.work.resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        work = ROOT / "build" / "flow"

    try:
        if not args.read_only:
            wall, cpu = run_flow(work)
        report, drc, power_w = read_results(work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    lines, notes = figures(report, drc, power_w)
    for note in notes:
        print(note)
    for line in lines:
        print(line)
    if not args.read_only:
        print(f"wall_minutes = {wall / 60:.2f}")
        print(f"cpu_minutes = {cpu / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
