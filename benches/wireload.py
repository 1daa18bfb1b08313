#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# wireload.py  Margins at the nominal and doubled wire loads
# -----------------------------------------------------------------------------
"""Writes the wire-load table from two sets of signoff sim runs.

    wireload.py --base BUILD_BASE [--base ...] --double BUILD_DOUBLE [--double ...] --out doc/wireload.md

Each folder is the --out folder of a `signoff sim` (or `signoff run`) over the benches
below at tt, ss and ff; the double folders' runs carry cwire = 0.3 fF. Each corner of a
bench is read from the first folder of its load that ran it. Exits non-zero when a bench run is
missing or printed no figure a row needs, after writing what it has.
"""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "fracpll.limits.toml"
BENCHES = ("dco", "dtc", "dtc_mc", "bbpd", "model", "loop")
CORNERS = ("tt", "ss", "ff")
LOADS = ("0.15 fF", "0.3 fF")
CWIRE = {"0.15 fF": None, "0.3 fF": "3e-16"}
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
LOG_NAMES = ("command.log", "run.log", "post.log")

# Where each bench's figures come from
SOURCE = {
    "dco": "schematic", "dtc": "schematic", "dtc_mc": "schematic", "bbpd": "schematic",
    "model": "model", "loop": "settling run",
}
LOOP_SCHEMATIC = {"power_mw", "tr_count_errors", "tr_sign_errors"}

# Block budgets of the plan, for figures with no row
BLOCK_FIGURES = (
    ("dco", "kdco_mhz", 0.1, 0.3, "MHz/LSB", "DCO fine gain at 6.4 GHz"),
    ("dco", "power_mw", None, 1.5, "mW", "DCO power"),
    ("dtc", "lsb_ps", None, None, "ps", "DTC step, best-fit slope over the INL span"),
    ("dtc", "power_mw", None, 0.2, "mW", "DTC power"),
    ("bbpd", "zero_skew_ps", None, None, "ps", "detector zero skew, divider drive"),
    ("bbpd", "resolve_ps", None, 1500, "ps", "detector decision on 1 mV"),
    ("bbpd", "lowwin_decide_ps", None, None, "ps", "detector decision when clocked while div is low"),
    ("bbpd", "lowwin_ckr_margin_ps", 0, None, "ps", "that decision's lead on the retimer's ckr edge"),
    ("loop", "tr_count_errors", None, 0, "cycles", "transistor run, division counts off the program"),
    ("loop", "tr_sign_errors", None, 0, "cycles", "transistor run, bb against the error"),
)


class WireloadError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    low: float
    high: float
    unit: str
    about: str
    corners: tuple


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def read_figures(folder):
    """name = number lines of a bench run's logs; a garbled number or a clash fails."""
    figures = {}
    logs = [folder / name for name in LOG_NAMES if (folder / name).is_file()]
    if not logs:
        raise WireloadError(f"{folder}: no bench log")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise WireloadError(f"{log}: unparsed figure {name} = {text}") from None
            if name in figures and figures[name] != value:
                raise WireloadError(f"{log}: {name} printed as {figures[name]} and {value}")
            figures[name] = value
    return figures


def run_conditions(folder_name):
    """Corner and settings from a run folder's name, such as tt_temp_-40_cwire_3e-16."""
    corner, *rest = folder_name.split("_")
    if corner not in CORNERS or len(rest) % 2:
        raise WireloadError(f"run folder {folder_name} names no corner and settings")
    return corner, dict(zip(rest[::2], rest[1::2]))


def bench_runs(builds, bench, cwire):
    """{corner: [(settings, figures)]} of one bench, each corner from the first folder that ran it.

    Returns the runs and {folder: [corner, ...]} of the folders they came from.
    """
    runs, used = {}, {}
    for build in builds:
        folder = Path(build) / "spec" / bench
        if not folder.is_dir():
            continue
        taken = set()
        for run in sorted(path for path in folder.iterdir() if path.is_dir()):
            corner, settings = run_conditions(run.name)
            if settings.get("cwire") != cwire:
                raise WireloadError(f"{run}: cwire {settings.get('cwire', 'default')} where "
                                    f"{cwire or 'default'} was asked")
            if corner in runs and corner not in taken:
                continue
            taken.add(corner)
            runs.setdefault(corner, []).append((settings, read_figures(run)))
        for corner in sorted(taken, key=CORNERS.index):
            used.setdefault(build, []).append(corner)
    if not runs:
        raise WireloadError(f"{', '.join(str(build) for build in builds)}: bench {bench} was not run")
    missing = [corner for corner in CORNERS if corner not in runs]
    if missing:
        raise WireloadError(f"bench {bench}: no run at {', '.join(missing)}")
    return runs, used


# -----------------------------------------------------------------------------
# Margins
# -----------------------------------------------------------------------------

def margin(value, low, high):
    """Distance to the nearer limit, negative outside; the limit it is taken from.

    A lower limit of zero beside an upper one bounds a magnitude, so it gives no margin.
    """
    if low == 0 and high is not None:
        low = None
    sides = []
    if low is not None:
        sides.append((value - low, low))
    if high is not None:
        sides.append((high - value, high))
    if not sides:
        return None, None
    return min(sides, key=lambda side: side[0])


def worst(values, low, high):
    """The value with the least margin; with no limit, the first."""
    if not values:
        raise WireloadError("no value to choose from")
    if low is None and high is None:
        return values[0]
    return min(values, key=lambda value: margin(value, low, high)[0])


def margin_moved(base, double, low, high):
    """Margin at both loads, its change and the change as a share of the binding limit."""
    margin_base, limit = margin(base, low, high)
    margin_double, _ = margin(double, low, high)
    if margin_base is None:
        return None
    moved = margin_double - margin_base
    scale = abs(limit)
    share = 100 * moved / scale if scale else math.nan
    return margin_base, margin_double, moved, share


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"≥ {low:g}"
    if high is not None:
        return f"≤ {high:g}"
    return "none"


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def spec_rows(limits=LIMITS):
    data = tomllib.loads(Path(limits).read_text())
    rows = []
    for entry in data.get("spec", []):
        bench, _, figure = entry.get("figure", "").partition(".")
        if bench not in BENCHES:
            continue
        rows.append(Row(entry["name"], bench, figure, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                        entry.get("about", ""), tuple(entry.get("corners", CORNERS))))
    return rows


def block_rows():
    return [Row(f"{bench}.{figure}", bench, figure, low, high, unit, about, CORNERS)
            for bench, figure, low, high, unit, about in BLOCK_FIGURES]


def corner_value(runs, corner, figure, low, high):
    """Worst figure over a corner's runs (both temperatures of the dco bench)."""
    values = [figures[figure] for _, figures in runs.get(corner, []) if figure in figures]
    if not values:
        raise WireloadError(f"no {figure} at {corner}")
    return worst(values, low, high)


def source_of(row):
    if row.bench == "loop" and row.figure in LOOP_SCHEMATIC:
        return "schematic"
    return SOURCE[row.bench]


def table_lines(rows, runs, problems):
    lines = ["| Row | Limit | Unit | From | " + " | ".join(f"{load} {corner}" for load in LOADS for corner in CORNERS)
             + " | Margin at 0.15 fF | Margin at 0.3 fF | Moved | Moved (% of limit) |",
             "|" + "---|" * (8 + 2 * len(CORNERS))]
    failures = []
    for row in rows:
        cells, worst_of = [], {}
        for load in LOADS:
            found = []
            for corner in CORNERS:
                if corner not in row.corners:
                    cells.append("")
                    continue
                try:
                    if row.bench not in runs[load]:
                        raise WireloadError(f"no run of bench {row.bench}")
                    value = corner_value(runs[load][row.bench], corner, row.figure, row.low, row.high)
                except WireloadError as error:
                    problems.append(f"{row.name} at {corner}, {load}: {error}")
                    cells.append("no figure")
                    continue
                found.append(value)
                cells.append(f"{value:.4g}")
                side, _ = margin(value, row.low, row.high)
                if side is not None and side < 0:
                    failures.append(f"{row.name} at {corner}, {load}: {value:.4g} {row.unit}")
            worst_of[load] = worst(found, row.low, row.high) if found else None
        moved = None
        if all(worst_of[load] is not None for load in LOADS):
            moved = margin_moved(worst_of[LOADS[0]], worst_of[LOADS[1]], row.low, row.high)
        if moved is None:
            tail = ["", "", "", ""]
        else:
            share = "" if math.isnan(moved[3]) else f"{moved[3]:+.1f}"
            tail = [f"{moved[0]:.4g}", f"{moved[1]:.4g}", f"{moved[2]:+.4g}", share]
        lines.append(f"| {row.name} | {limit_text(row.low, row.high)} | {row.unit} | {source_of(row)} | "
                     + " | ".join(cells + tail) + " |")
    return lines, failures


def listed(items, heading, none):
    return [heading, "", *[f"- {item}" for item in items]] if items else [none]


def document(rows, blocks, runs, folders, problems):
    row_lines, failures = table_lines(rows, runs, problems)
    block_lines, block_misses = table_lines(blocks, runs, problems)
    text = [
        "<!-- Generated by benches/wireload.py from the runs of make wireload; edit the generator, not this file -->",
        "",
        "# Doubled wire loads",
        "",
        "## 1. Runs",
        "",
        "Every net of the analog blocks carries one wire capacitor of `cwire` (0.15 fF in every corner). "
        "The doubled load stands in for layout, since nothing analog is drawn on this kit. Each figure "
        "below comes from the run of its load in the next table, at tt, ss and ff, and the dco bench "
        "at both temperature ends, whose worse figure stands for the corner.",
        "",
        "| Load | Run folder | Benches read from it |",
        "|---|---|---|",
    ]
    for load in LOADS:
        for folder, benches in folders[load].items():
            text.append(f"| {load} | {folder} | {', '.join(benches)} |")
    text += [
        "",
        "`make wireload` makes both sets in `build/wireload/base` and `build/wireload/double` with "
        f"`signoff sim signoff/fracpll.toml {' '.join(BENCHES)} --corner tt,ss,ff`, the second with "
        "`--at cwire=0.3e-15`. A folder `build/signoff/fracpll` is a whole `signoff run` of the same "
        "commit at the nominal load, whose bench runs are the same.",
        "",
        "The refrx and divider benches were not rerun, because no row reads them and both blocks "
        "run inside the loop bench's transistor run, which was. The logic has no wire load. The model "
        "is fitted at each load to that load's own block runs inside the model bench, so no figure of "
        "the model is carried over.",
        "",
        "## 2. Rows",
        "",
        "The next table gives each row of the specification that the rerun benches measure, with the "
        "worst figure of each corner at each load. The margin is the distance to the nearer limit at "
        "the worst corner, and a negative margin is a miss. A lower limit of 0 beside an upper one "
        "bounds a magnitude and gives no margin.",
        "",
        *row_lines,
        "",
        "## 3. Block figures",
        "",
        "The next table gives the block figures with no row of their own against the plan's block "
        "budgets, where there is one.",
        "",
        *block_lines,
        "",
        "## 4. Misses",
        "",
    ]
    text += listed(failures, "The next rows miss their limit at the corners and loads given.",
                   "No row misses its limit at either load.")
    text.append("")
    text += listed(block_misses, "The next block figures miss their budget.",
                   "Every block figure with a budget holds it at both loads.")
    if problems:
        text += ["", "The next figures could not be read, so their rows are incomplete.", ""]
        text += [f"- {problem}" for problem in problems]
    return "\n".join(text) + "\n", failures, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--base", type=Path, action="append", required=True)
    parser.add_argument("--double", type=Path, action="append", required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--describe", action="append", default=[], metavar="FOLDER=TEXT",
                        help="what made a run folder, shown beside it")
    args = parser.parse_args(argv)
    described = {}
    for entry in args.describe:
        folder, separator, text = entry.partition("=")
        if not separator or not text:
            parser.error(f"--describe {entry}: FOLDER=TEXT expected")
        described[Path(folder)] = text

    problems, runs, used = [], {}, {}
    for load, builds in zip(LOADS, (args.base, args.double)):
        runs[load], used[load] = {}, {}
        for bench in BENCHES:
            try:
                runs[load][bench], sources = bench_runs(builds, bench, CWIRE[load])
            except WireloadError as error:
                problems.append(str(error))
                continue
            for build, corners in sources.items():
                shown = build.resolve().relative_to(ROOT) if build.resolve().is_relative_to(ROOT) else build
                shown = f"`{shown}` ({described[build]})" if build in described else f"`{shown}`"
                label = bench if len(corners) == len(CORNERS) else f"{bench} ({', '.join(corners)})"
                used[load].setdefault(shown, []).append(label)
    text, failures, problems = document(spec_rows(), block_rows(), runs, used, problems)
    args.out.write_text(text)
    print(f"wireload: wrote {args.out}; {len(failures)} misses, {len(problems)} figures not read")
    for problem in problems:
        print(f"wireload: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
