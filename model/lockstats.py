#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# lockstats.py  Model lock times over noise seeds
# -----------------------------------------------------------------------------
"""Writes doc/lockstats.md from the lockstats records of the model bench.

    lockstats.py --command TEXT --out doc/lockstats.md RECORD [RECORD ...]

Each RECORD is the lockstats.json that benches/model.py writes in its lockstats
mode (MODEL_LOCKSTATS=1) for one corner, with a warming ramp of the ring where
MODEL_LOCKSTATS_RAMP gives one in ppm/us. Exits non-zero, and writes nothing,
when a record is missing, garbled or holds a run that did not finish.
"""

import argparse
import json
import math
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402

LIMIT_US = 20.0
CORNERS = ("tt", "ss", "ff")
SEEDS = (31, 32, 33, 34, 35, 36, 37, 38)
CYCLES = 8192
ENDS = (("low", 19, 0.2), ("high", 25, 0.6))
RATIO = {"low": "19.2", "high": "25.6"}

# Detector zero point moved at one corner, on the bench's own 6.4 GHz cold start
ZERO_CORNER = "ss"
ZERO_SHIFTS_PS = (-1.0, 1.0)
ZERO_CYCLES = 17408

STATES = ("IDLE", "SETTLE", "BAND", "FLL", "GAIN", "ACQUIRE", "LMS", "TRACK", "MONITOR", "HELD", "FAIL")
ACQUIRE, LMS, TRACK, FAIL = 5, 6, 7, 10
PARTS = ("flag", "ppm", "g")
PART_WORDS = {"flag": "flag", "ppm": "50 ppm", "g": "g"}


class LockstatsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Plan:
    name: str
    end: str
    n_int: int
    fraction: float
    seed: int
    cycles: int
    zero_shift_ps: float = 0.0
    tone: bool = False


# -----------------------------------------------------------------------------
# Plan
# -----------------------------------------------------------------------------

def plan(corner, seed_count, zero_seed):
    """Runs of one corner: each end over the first seed_count seeds, then the moved zero points.

    The moved zero points rerun the bench's own `high` cold start (zero_seed, with its tone),
    so they come first, being the longest.
    """
    if not 1 <= seed_count <= len(SEEDS):
        raise LockstatsError(f"the seed count must be 1 to {len(SEEDS)}, not {seed_count}")
    runs = []
    if corner == ZERO_CORNER:
        for shift in ZERO_SHIFTS_PS:
            runs.append(Plan(f"high_zero{shift:+.0f}ps", "high", 25, 0.6, zero_seed, ZERO_CYCLES, shift, True))
    for end, n_int, fraction in ENDS:
        for seed in SEEDS[:seed_count]:
            runs.append(Plan(f"{end}_seed{seed}", end, n_int, fraction, seed, CYCLES))
    return runs


def settings(environment):
    """Seed count and workers of the lockstats mode from MODEL_LOCKSTATS_SEEDS and MODEL_WORKERS."""
    values = {}
    for name, default in (("MODEL_LOCKSTATS_SEEDS", len(SEEDS)), ("MODEL_WORKERS", 2)):
        text = environment.get(name, str(default)).strip()
        if not text.isdigit() or int(text) < 1:
            raise LockstatsError(f"{name} must be a whole number of 1 or more, not {text!r}")
        values[name] = int(text)
    if values["MODEL_LOCKSTATS_SEEDS"] > len(SEEDS):
        raise LockstatsError(f"MODEL_LOCKSTATS_SEEDS is {values['MODEL_LOCKSTATS_SEEDS']}, but only "
                             f"{len(SEEDS)} seeds are listed")
    return values["MODEL_LOCKSTATS_SEEDS"], values["MODEL_WORKERS"]


def ramp_setting(environment):
    """Warming ramp of the ring in ppm/us from MODEL_LOCKSTATS_RAMP, 0 (off) when unset."""
    text = environment.get("MODEL_LOCKSTATS_RAMP", "0").strip()
    try:
        ramp = float(text)
    except ValueError:
        raise LockstatsError(f"MODEL_LOCKSTATS_RAMP must be a number in ppm/us, not {text!r}") from None
    if not math.isfinite(ramp):
        raise LockstatsError(f"MODEL_LOCKSTATS_RAMP must be finite, not {text!r}")
    return ramp


def record_ramp(record):
    """The record's warming ramp in ppm/us; records made before the ramp existed carry none."""
    return record.get("ramp_ppm_us", 0.0)


# -----------------------------------------------------------------------------
# One run
# -----------------------------------------------------------------------------

def entry(run_plan, trace_times, states, flag, gains, window_starts, window_ppm, release):
    """Record of one run: lock times in us from release (None where a part fails, with its reason),
    and every change of state and of the flag."""
    times = {"flag_us": None, "ppm_us": None, "g_us": None, "soc_us": None}
    errors = {}
    try:
        times["flag_us"] = (figures.flag_rise(trace_times, flag) - release) * 1e6
    except figures.FigureError as error:
        errors["flag"] = str(error)
    try:
        t_frequency, t_gain = figures.settled_times(window_starts, window_ppm, trace_times, gains)
        times["ppm_us"], times["g_us"] = (t_frequency - release) * 1e6, (t_gain - release) * 1e6
    except figures.FigureError as error:
        errors["ppm"] = errors["g"] = str(error)
    if not errors:
        times["soc_us"] = max(times["flag_us"], times["ppm_us"], times["g_us"])
    relative = [time - release for time in trace_times]
    return {
        "name": run_plan.name, "end": run_plan.end, "n_int": run_plan.n_int, "fraction": run_plan.fraction,
        "seed": run_plan.seed, "cycles": run_plan.cycles, "zero_shift_ps": run_plan.zero_shift_ps,
        "tone": run_plan.tone, **times, "errors": errors,
        "states": [[time * 1e6, before, after] for time, before, after in figures.changes(relative, states)],
        "flags": [[time * 1e6, before, after] for time, before, after in figures.changes(relative, flag)],
        "final_state": int(states[-1]),
    }


def state_name(code):
    return STATES[code] if 0 <= code < len(STATES) else f"state {code}"


def latest_part(run):
    parts = {part: run[f"{part}_us"] for part in PARTS}
    return max(parts, key=parts.get)


def cause(run, limit_us=LIMIT_US, unit="us"):
    """Why a run missed the limit, read from its state and flag changes; empty where it met it."""
    soc = run["soc_us"]
    if soc is not None and soc <= limit_us:
        return ""
    reasons = []
    reentries = [time for time, before, after in run["states"] if after == ACQUIRE and before in (LMS, TRACK)]
    if reentries:
        reasons.append("re-entry of acquisition at " + ", ".join(f"{time:.2f}" for time in reentries) + f" {unit}")
    failed = [time for time, _, after in run["states"] if after == FAIL]
    if failed:
        reasons.append(f"calibration failed at {failed[0]:.2f} {unit}")
    falls = [time for time, _, after in run["flags"] if after == 0]
    if falls and not reentries:
        reasons.append("flag fell at " + ", ".join(f"{time:.2f}" for time in falls) + f" {unit}")
    if run["flag_us"] is None:
        reasons.append("flag low at the end of the run")
    if run["ppm_us"] is None:
        reasons.append("frequency or g not settled at the end of the run")
    if soc is not None:
        part = latest_part(run)
        reasons.append({"flag": f"flag late, rose at {run['flag_us']:.2f} {unit}",
                        "ppm": f"frequency outside 50 ppm until {run['ppm_us']:.2f} {unit}",
                        "g": f"g still training until {run['g_us']:.2f} {unit}"}[part])
    return "; ".join(reasons)


# -----------------------------------------------------------------------------
# Statistics
# -----------------------------------------------------------------------------

def ordered(value):
    """A missing lock time sorts after every measured one."""
    return math.inf if value is None else value


def worst(runs):
    """The run with the latest SoC lock time, a run with no figure counting as the latest."""
    if not runs:
        raise LockstatsError("no runs to pick the worst from")
    return max(runs, key=lambda run: (ordered(run["soc_us"]), run["seed"]))


def median(runs):
    """Median SoC lock time, None where a missing figure reaches it."""
    if not runs:
        raise LockstatsError("no runs for a median")
    value = statistics.median(ordered(run["soc_us"]) for run in runs)
    return None if math.isinf(value) else value


def seed_runs(record, end):
    return [run for run in record["runs"] if run["end"] == end and run["zero_shift_ps"] == 0]


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

RUN_KEYS = {"name": str, "end": str, "n_int": int, "fraction": float, "seed": int, "cycles": int,
            "zero_shift_ps": float, "tone": bool, "errors": dict, "states": list, "flags": list,
            "final_state": int}
RECORD_KEYS = {"corner": str, "logic": dict, "fit": dict, "runs": list, "seed_count": int, "workers": int,
               "cpu_minutes": float}
LOGIC_KEYS = ("head", "rtl_commit", "rtl_changed", "library_sha256")


def typed(value, kind):
    if kind is float:
        return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
    if kind is int:
        return isinstance(value, int) and not isinstance(value, bool)
    return isinstance(value, kind)


def require(mapping, keys, where, error=None):
    """Raises error (LockstatsError by default) unless each key is present with its type."""
    for key, kind in keys.items():
        if key not in mapping or not typed(mapping[key], kind):
            raise (error or LockstatsError)(f"{where}: {key} is missing or not a {kind.__name__}")


def check_run(run, where):
    if "failed" in run:
        raise LockstatsError(f"{where}: the run failed: {run['failed']}")
    require(run, RUN_KEYS, where)
    if run["end"] not in RATIO:
        raise LockstatsError(f"{where}: end {run['end']!r} is neither low nor high")
    for key in ("flag_us", "ppm_us", "g_us", "soc_us"):
        if key not in run or not (run[key] is None or typed(run[key], float)):
            raise LockstatsError(f"{where}: {key} is missing or not a number")
    measured = [run[f"{part}_us"] is not None for part in PARTS]
    if (run["soc_us"] is not None) != all(measured):
        raise LockstatsError(f"{where}: the SoC lock time and its parts disagree")
    if run["soc_us"] is not None and abs(run["soc_us"] - max(run[f"{part}_us"] for part in PARTS)) > 1e-9:
        raise LockstatsError(f"{where}: the SoC lock time is not the latest of its parts")
    for part, present in zip(PARTS, measured):
        if not present and not run["errors"].get(part):
            raise LockstatsError(f"{where}: no {part} time and no reason for it")
    for key in ("states", "flags"):
        for change in run[key]:
            if (not isinstance(change, list) or len(change) != 3 or not typed(change[0], float)
                    or not all(typed(value, int) for value in change[1:])):
                raise LockstatsError(f"{where}: a change in {key} is not [time, before, after]")


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise LockstatsError(f"{path} is missing")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise LockstatsError(f"{path}: {error}") from None
    if not isinstance(record, dict):
        raise LockstatsError(f"{path} holds no record")
    require(record, RECORD_KEYS, path)
    if record["corner"] not in CORNERS:
        raise LockstatsError(f"{path}: unknown corner {record['corner']!r}")
    if any(not isinstance(record["logic"].get(key), (str, bool)) for key in LOGIC_KEYS):
        raise LockstatsError(f"{path}: the logic's identity is incomplete")
    if not typed(record_ramp(record), float):
        raise LockstatsError(f"{path}: ramp_ppm_us is not a number")
    for index, run in enumerate(record["runs"]):
        if not isinstance(run, dict):
            raise LockstatsError(f"{path}: run {index} is not a record")
        check_run(run, f"{path}: run {run.get('name', index)}")
    expected = [one.name for one in plan(record["corner"], record["seed_count"], 0)]
    names = [run["name"] for run in record["runs"]]
    if sorted(names) != sorted(expected):
        lacking = sorted(set(expected) - set(names))
        raise LockstatsError(f"{path}: the runs are not those planned for {record['seed_count']} seeds"
                             + (f"; missing {', '.join(lacking)}" if lacking else ""))
    return record


def read_records(paths):
    records = [read_record(path) for path in paths]
    if not records:
        raise LockstatsError("no records given")
    corners = [record["corner"] for record in records]
    if len(set(corners)) != len(corners):
        raise LockstatsError(f"a corner appears twice: {', '.join(corners)}")
    identities = {json.dumps(record["logic"], sort_keys=True) for record in records}
    if len(identities) != 1:
        raise LockstatsError("the records were made with different logic")
    if len({record_ramp(record) for record in records}) != 1:
        raise LockstatsError("the records were made with different warming ramps")
    return sorted(records, key=lambda record: CORNERS.index(record["corner"]))


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def number(value, unit=""):
    return "no figure" if value is None else f"{value:.2f}" + (f" {unit}" if unit else "")


def summary_lines(records):
    """Printed summary: each run's times, then the worst and median per corner and end."""
    lines = []
    for record in records:
        for run in record["runs"]:
            times = ", ".join(f"{PART_WORDS[part]} {number(run[f'{part}_us'], 'us')}" for part in PARTS)
            label = f"zero {run['zero_shift_ps']:+.0f} ps" if run["zero_shift_ps"] else f"seed {run['seed']}"
            why = cause(run)
            lines.append(f"lockstats: {record['corner']} N = {RATIO[run['end']]} {label}: {times}, "
                         f"SoC {number(run['soc_us'], 'us')}" + (f" ({why})" if why else ""))
    for record in records:
        for end, _, _ in ENDS:
            runs = seed_runs(record, end)
            last = worst(runs)
            lines.append(f"lockstats: {record['corner']} N = {RATIO[end]}: median {number(median(runs), 'us')}, "
                         f"worst {number(last['soc_us'], 'us')} (seed {last['seed']}) over {len(runs)} seeds")
    return lines


def seed_words(seeds):
    seeds = list(seeds)
    if len(seeds) > 2 and seeds == list(range(seeds[0], seeds[-1] + 1)):
        return f"{seeds[0]} to {seeds[-1]}"
    return ", ".join(str(seed) for seed in seeds)


def shift_words(shift_ps):
    return f"{shift_ps:+.0f} ps".replace("-", "−")


def logic_words(logic):
    words = f"commit {logic['rtl_commit'][:7]}"
    if logic["rtl_changed"]:
        words += ", with uncommitted changes"
    return words


def document(records, command):
    logic = records[0]["logic"]
    corners = [record["corner"] for record in records]
    seed_counts = sorted({record["seed_count"] for record in records})
    lines = [
        "<!-- Generated by model/lockstats.py from the records of make lockstats; edit the generator, not this file -->",
        "",
        "# Lock times of the loop model over noise seeds",
        "",
        "## 1. Runs",
        "",
        "Every figure in this file comes from the loop model, not from the schematic: the behavioural ring, "
        "divider, DTC and detector fitted at the corner to short schematic runs of the blocks, with the real "
        f"logic in `d_cosim`. The logic that ran is the RTL of {logic_words(logic)} (library SHA-256 "
        f"{logic['library_sha256'][:12]}). The records were made by "
        f"`{command}`, which runs the `model` bench in its lockstats mode through `signoff sim`.",
        "",
        "Each run is a cold start from reset with the noise budget's seeded sources"
        + (f", the ring's white and flicker FM with a warming ramp of its frequency of "
           f"{record_ramp(records[0]):+.1f} ppm/µs from reset (`MODEL_LOCKSTATS_RAMP`)".replace("-", "−")
           if record_ramp(records[0]) else "")
        + ". The SoC lock time is the "
        "latest of three times from reset release: the last rise of `lock` after which it stays high to the "
        "end of the run, the start of the first 260-cycle window after which the ring frequency stays within "
        "50 ppm, and the first trace sample after which `g` stays within 2 % of its value at the end of the "
        f"run. The specification's limit is {LIMIT_US:.0f} µs. A run whose flag is low at its end has no lock "
        "time. The runs are listed in the next table.",
        "",
        "| Corner | Ratio | Seeds | Reference cycles | Run length (µs) |",
        "|---|---|---|---|---|",
    ]
    for record in records:
        seeds = seed_words(SEEDS[:record["seed_count"]])
        for end, _, _ in ENDS:
            lines.append(f"| {record['corner']} | {RATIO[end]} | {seeds} | {CYCLES} | {CYCLES / 250:.2f} |")
    left_out = [corner for corner in CORNERS if corner not in corners]
    unused = SEEDS[min(seed_counts):]
    if left_out or unused:
        parts = ([f"the corner{'s' * (len(left_out) > 1)} {' and '.join(left_out)}"] if left_out else []) \
            + ([f"the seed{'s' * (len(unused) > 1)} {seed_words(unused)}"] if unused else [])
        lines += ["", f"This is a reduced run. The full plan covers tt, ss and ff with the seeds "
                  f"{seed_words(SEEDS)}, and {' and '.join(parts)} "
                  f"{'was' if len(left_out) + len(unused) == 1 else 'were'} not run."]

    lines += ["", "## 2. Summary", "",
              "The next table gives the median and the worst SoC lock time of each corner and end over its seeds, "
              "in µs, and the runs that missed the limit.", "",
              "| Corner | Ratio | Seeds | Median | Worst | Worst seed | Over 20 µs |", "|---|---|---|---|---|---|---|"]
    for record in records:
        for end, _, _ in ENDS:
            runs = seed_runs(record, end)
            last = worst(runs)
            over = sum(1 for run in runs if cause(run))
            lines.append(f"| {record['corner']} | {RATIO[end]} | {len(runs)} | {number(median(runs))} | "
                         f"{number(last['soc_us'])} | {last['seed']} | {over} |")

    lines += ["", "## 3. Every run", "",
              "The next table gives each run's three times and its SoC lock time, in µs from reset release, and "
              "the part that set it. A run over the limit keeps its row, with the cause read from its state "
              "and flag trace.", "",
              "| Corner | Ratio | Seed | Flag | 50 ppm | g | SoC lock | Set by | Cause of a miss |",
              "|---|---|---|---|---|---|---|---|---|"]
    for record in records:
        for end, _, _ in ENDS:
            for run in seed_runs(record, end):
                setter = PART_WORDS[latest_part(run)] if run["soc_us"] is not None else ""
                lines.append(f"| {record['corner']} | {RATIO[end]} | {run['seed']} | {number(run['flag_us'])} | "
                             f"{number(run['ppm_us'])} | {number(run['g_us'])} | {number(run['soc_us'])} | "
                             f"{setter} | {cause(run, unit='µs')} |")

    moved = [(record, run) for record in records for run in record["runs"] if run["zero_shift_ps"]]
    lines += ["", "## 4. Detector zero point moved", ""]
    if not moved:
        lines.append(f"The runs with the detector's zero point moved belong to {ZERO_CORNER}, which was not run.")
    else:
        record = moved[0][0]
        zero = record["fit"]["zero_skew_ps"]
        lines += [f"The bench's own 6.4 GHz cold start at {record['corner']} ({ZERO_CYCLES} cycles, seed "
                  f"{moved[0][1]['seed']}, with its 0.5 ps reference tone) was run again with the detector's zero "
                  f"point moved from its fitted {zero:.2f} ps to "
                  + " and ".join(f"{zero + run['zero_shift_ps']:.2f} ps" for _, run in moved)
                  + ". The next table gives its lock times in µs.", "",
                  "| Zero point moved by | Flag | 50 ppm | g | SoC lock | Final state | Cause of a miss |",
                  "|---|---|---|---|---|---|---|"]
        for _, run in moved:
            lines.append(f"| {shift_words(run['zero_shift_ps'])} | {number(run['flag_us'])} | "
                         f"{number(run['ppm_us'])} | "
                         f"{number(run['g_us'])} | {number(run['soc_us'])} | {state_name(run['final_state'])} | "
                         f"{cause(run, unit='µs')} |")
        for _, run in moved:
            lines += ["", f"Every change of state and of `lock` in the run with the zero point moved by "
                      f"{shift_words(run['zero_shift_ps'])} is given in the next table.", "",
                      "| Time (µs) | Signal | From | To |", "|---|---|---|---|"]
            changes = ([(time, "state", state_name(before), state_name(after)) for time, before, after in run["states"]]
                       + [(time, "lock", str(before), str(after)) for time, before, after in run["flags"]])
            for time, signal, before, after in sorted(changes, key=lambda change: change[0]):
                lines.append(f"| {time:.3f} | {signal} | {before} | {after} |")

    lines += ["", "## 5. Cost", ""] + cost_lines(records)
    return "\n".join(lines) + "\n"


def cost_lines(records, note=""):
    """The table of each corner's CPU time, with its sentence."""
    lines = ["The next table gives the CPU time of each corner's bench, its block runs and fit included."
             + (f" {note}" if note else ""), "", "| Corner | Workers | CPU minutes |", "|---|---|---|"]
    for record in records:
        lines.append(f"| {record['corner']} | {record['workers']} | {record['cpu_minutes']:.1f} |")
    return lines


def write_document(argv, description, name, read, write, summary):
    """Reads the records named on the command line, writes the document and prints its summary."""
    parser = argparse.ArgumentParser(description=description, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--command", required=True, help="the command that made the records, for the document")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("records", nargs="+", type=Path)
    args = parser.parse_args(argv)
    records = read(args.records)
    text = write(records, args.command)
    for line in summary(records):
        print(line)
    args.out.write_text(text)
    print(f"{name}: wrote {args.out}")
    return records


def main(argv=None):
    write_document(argv, __doc__, "lockstats", read_records, document, summary_lines)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LockstatsError as error:
        print(f"lockstats: {error}", file=sys.stderr)
        sys.exit(1)
