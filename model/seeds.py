#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# seeds.py  Model figures over noise seeds and their spread
# -----------------------------------------------------------------------------
"""Writes doc/model_seeds.md from the logs of model bench runs at shifted noise seeds.

    seeds.py --command TEXT --corner C --commit TEXT --out doc/model_seeds.md OFFSET=LOG [OFFSET=LOG ...]

Each LOG is the command.log of one `signoff sim ... model` run made with
MODEL_NOISE_SEED=OFFSET. Exits non-zero, and writes nothing, when a log is
missing, garbled, unfinished or run at another seed than its offset says. A
figure that a finished run did not print is written down as not measured, and
the exit is then non-zero too.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

TARGET_PCT = 5.0

# Figures of the specification's rows, then those that explain them
ROWS = (("lock_high_us", "µs"), ("lock_low_us", "µs"), ("bw_mhz", "MHz"), ("peaking_db", "dB"),
        ("rj_ps", "ps"), ("spur_dbc", "dBc"), ("monitor_err_pct", "%"))
SUPPORT = (("sigma_t_ps", "ps"), ("bw_noise_mhz", "MHz"), ("tone_check_db", "dB"), ("trim_settled_us", "µs"),
           ("alpha_lsb", "LSB"), ("alpha_kdco_mhz", "MHz"), ("hold_err_ps", "ps"))
LINE = re.compile(r"^([a-z][a-z0-9_]*) = (.*)$")


class SeedsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    offset: int
    seed: int
    figures: dict
    cpu_minutes: float
    log: Path


# -----------------------------------------------------------------------------
# Logs
# -----------------------------------------------------------------------------

def read_figures(text, label):
    """Every `name = number` line of a bench log, by name; a value that is not a finite number fails."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise SeedsError(f"{label}: {name} = {word!r} is not a number") from None
        if not math.isfinite(value):
            raise SeedsError(f"{label}: {name} = {word} is not finite")
        if name in values:
            raise SeedsError(f"{label}: {name} is printed twice")
        values[name] = value
    return values


def read_run(offset, path):
    path = Path(path)
    if not path.is_file():
        raise SeedsError(f"{path}: no such log")
    values = read_figures(path.read_text(errors="replace"), str(path))
    if "cpu_minutes" not in values:
        raise SeedsError(f"{path}: the bench did not finish (no cpu_minutes)")
    if "noise_seed" not in values:
        raise SeedsError(f"{path}: the bench printed no noise_seed, so its draw is not known")
    seed = values.pop("noise_seed")
    if seed != int(seed):
        raise SeedsError(f"{path}: noise_seed {seed} is not a whole number")
    return Run(offset, int(seed), values, values.pop("cpu_minutes"), path)


def parse_entry(text):
    offset, separator, path = text.partition("=")
    if not separator or not path:
        raise SeedsError(f"{text!r} is not OFFSET=LOG")
    try:
        return int(offset), Path(path)
    except ValueError:
        raise SeedsError(f"{text!r}: the offset {offset!r} is not a whole number") from None


def read_runs(entries):
    runs = [read_run(offset, path) for offset, path in entries]
    if len(runs) < 2:
        raise SeedsError("a spread needs two or more runs")
    offsets = [run.offset for run in runs]
    if len(set(offsets)) != len(offsets):
        raise SeedsError(f"the offsets {offsets} repeat")
    bases = {run.seed - run.offset for run in runs}
    if len(bases) != 1:
        raise SeedsError("the runs' noise seeds do not follow their offsets: "
                         + ", ".join(f"offset {run.offset} ran seed {run.seed}" for run in runs))
    return sorted(runs, key=lambda run: run.offset)


# -----------------------------------------------------------------------------
# Spread
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Spread:
    low: float
    high: float
    mean: float

    @property
    def width(self):
        return self.high - self.low

    @property
    def percent(self):
        return self.width / abs(self.mean) * 100 if self.mean != 0 else math.inf


def spread(values):
    """Spread of one figure over the runs, or None where a run did not measure it."""
    if any(value is None for value in values):
        return None
    if len(values) < 2:
        raise SeedsError("a spread needs two or more values")
    return Spread(min(values), max(values), sum(values) / len(values))


def figure_spreads(runs, names):
    return {name: spread([run.figures.get(name) for run in runs]) for name in names}


def misses(runs):
    """Figures of the specification's rows that a run did not print, as (offset, name)."""
    return [(run.offset, name) for run in runs for name, _ in ROWS if name not in run.figures]


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

def cell(value):
    return "not measured" if value is None else f"{value:.3f}"


def table(runs, rows, flag):
    head = "| Figure | Unit | " + " | ".join(f"Seed {run.seed}" for run in runs) + " | Spread | Of the mean (%) |"
    if flag:
        head += f" Within {TARGET_PCT:g} % |"
    lines = [head, "|" + "---|" * (len(runs) + 4 + flag)]
    for name, unit in rows:
        values = [run.figures.get(name) for run in runs]
        result = spread(values)
        line = f"| `{name}` | {unit} | " + " | ".join(cell(value) for value in values)
        if result is None:
            line += " | | |" + (" no |" if flag else "")
        else:
            line += f" | {result.width:.3f} | {result.percent:.1f} |"
            if flag:
                line += f" {'yes' if result.percent <= TARGET_PCT else 'no'} |"
        lines.append(line)
    return lines


def listing(items):
    items = [str(item) for item in items]
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def document(runs, corner, command, commit):
    seeds = listing(run.seed for run in runs)
    times = {2: "twice", 3: "three times", 4: "four times", 5: "five times"}.get(len(runs), f"{len(runs)} times")
    lines = ["<!-- Generated by model/seeds.py from the logs of make model-seeds; edit the generator, "
             "not this file -->", "", "# Model figures over noise seeds", "", "## 1. Runs", "",
             f"Every figure in this file comes from the loop model at {corner}, not from the schematic. The model "
             f"bench (`benches/model.py`) of commit {commit} was run {times} by `{command}`, each "
             "through `signoff sim` in its own folder, with `MODEL_NOISE_SEED` shifting every noise seed of its "
             f"runs. The `high` run's seeds were {seeds}, and the `low`, spur and `monitor` runs take the next "
             "four seeds of each. The block runs and the fit are the same in every run, so the spread is that of "
             "the noise draw alone.", "",
             "A figure's spread is its largest value less its smallest, also given as a share of the magnitude "
             f"of its mean. The target is a spread of {TARGET_PCT:g} % or less for every figure of the "
             "specification's rows, which are given in the next table.", ""]
    lines += table(runs, ROWS, True)
    lines += ["", "## 2. Figures behind the rows", "",
              "The next table gives the figures that the bandwidth, peaking and jitter are computed from, over "
              "the same runs.", ""]
    lines += table(runs, SUPPORT, False)
    lines += ["", "## 3. Cost", "", "The next table gives the CPU time of each run, its block runs and fit "
              "included.", "", "| Seed | Log | CPU minutes |", "|---|---|---|"]
    for run in runs:
        lines.append(f"| {run.seed} | `{run.log}` | {run.cpu_minutes:.2f} |")
    missed = misses(runs)
    if missed:
        lines += ["", "A row's figure was not printed by " + ", ".join(
            f"the run at offset {offset} (`{name}`)" for offset, name in missed) + "."]
    return "\n".join(lines) + "\n"


def summary_lines(runs):
    lines = []
    for name, _ in ROWS + SUPPORT:
        result = spread([run.figures.get(name) for run in runs])
        if result is None:
            lines.append(f"{name}: not measured in every run")
        else:
            lines.append(f"{name}: {result.low:.3f} to {result.high:.3f}, spread {result.width:.3f} "
                         f"({result.percent:.1f} %)")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--command", required=True, help="the command that made the logs, for the document")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--commit", required=True, help="the commit of the bench that ran")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("logs", nargs="+", help="OFFSET=LOG, one a run")
    args = parser.parse_args(argv)
    runs = read_runs([parse_entry(entry) for entry in args.logs])
    args.out.write_text(document(runs, args.corner, args.command, args.commit))
    for line in summary_lines(runs):
        print(line)
    print(f"seeds: wrote {args.out}")
    missed = misses(runs)
    if missed:
        print("seeds: not measured: " + ", ".join(f"{name} at offset {offset}" for offset, name in missed),
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SeedsError as error:
        print(f"seeds: {error}", file=sys.stderr)
        sys.exit(1)
