#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# bist.py  Monitor self-test figures and their datasheet
# -----------------------------------------------------------------------------
"""Writes doc/bist.md from the bist records of the model bench.

    bist.py --command TEXT --out doc/bist.md RECORD [RECORD ...]

Each RECORD is the bist.json that benches/model.py writes in its self-test mode
(MODEL_BIST=1) for one corner. A corner whose self-test failed is written with
its reasons and makes the exit status non-zero. A record that is missing or
garbled stops the generator before anything is written.
"""

import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb" / "cosim"))
import pll_regs  # noqa: E402
sys.path.insert(0, str(ROOT / "model"))
import figures  # noqa: E402
import lockstats  # noqa: E402

F_REF = 250e6
CORNERS = ("tt", "ss", "ff")
TRACK, MONITOR = 7, 8
MONITOR_CODES = (256, 768)
LIMIT_PCT = 10.0
BEFORE_CYCLES = 1024
AFTER_CYCLES = 1024

CONTROL = pll_regs.CONTROL
REQUEST_BIT = 1 << pll_regs.FIELDS["monitor"].pieces[0][1]
MONITOR_MIN = pll_regs.FIELDS["monitor_min"]
MONITOR_MAX = pll_regs.FIELDS["monitor_max"]

FIGURES = ("step_khz", "error_pct", "monitor_fail", "relock_us", "g_change_pct")


class BistError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Register image
# -----------------------------------------------------------------------------

def image_writes(path):
    """(address, data, cycle) of every line of a pll_regs.mem image, in the order the logic takes them.

    A line may name, in a third number, the ckr edge from reset before which its
    write does not land. Writes land in order, one an edge at most, so the cycle
    of each is the later of its own edge and the edge after the write before it.
    """
    path = Path(path)
    if not path.is_file():
        raise BistError(f"{path} is missing")
    writes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) not in (2, 3) or any(len(word) > 4 for word in words[:2]) or len(words[-1]) > 7:
                raise ValueError
            address, data = int(words[0], 16), int(words[1], 16)
            edge = int(words[2], 16) if len(words) == 3 else 0
        except ValueError:
            raise BistError(f"{path}:{number}: unparsed register write {line!r}") from None
        if address > 63:
            raise BistError(f"{path}:{number}: address {address:#x} is outside the map")
        cycle = max(edge, writes[-1][2] + 1 if writes else 0)
        writes.append((address, data, cycle))
    if not writes:
        raise BistError(f"{path} holds no writes")
    return writes


def request_cycle(writes):
    """Trace cycle at which the logic takes the one monitor request of the image."""
    requests = [cycle for address, data, cycle in writes if address == CONTROL and data & REQUEST_BIT]
    if len(requests) != 1:
        raise BistError(f"the image holds {len(requests)} monitor requests, not one")
    return requests[0]


def monitor_window(writes, request):
    """monitor_min and monitor_max in force at the request, as written before it or at reset."""
    window = []
    for field in (MONITOR_MIN, MONITOR_MAX):
        address = field.pieces[0][0]
        written = [data for at, data, cycle in writes if at == address and cycle < request]
        window.append(written[-1] if written else field.reset)
    if window[0] > window[1]:
        raise BistError(f"the monitor window {window[0]} to {window[1]} is empty")
    return tuple(window)


# -----------------------------------------------------------------------------
# Trace
# -----------------------------------------------------------------------------

def _column(trace, name):
    if name not in trace:
        raise BistError(f"the trace has no {name} column")
    values = np.asarray(trace[name])
    if values.ndim != 1 or len(values) == 0:
        raise BistError(f"the trace's {name} column is empty")
    return values


def _checked(trace):
    cycles = _column(trace, "cycle")
    if np.any(np.diff(cycles) != 1):
        raise BistError("the trace's cycles do not count up by one")
    for name in ("state", "lock", "g", "mon_step"):
        if len(_column(trace, name)) != len(cycles):
            raise BistError(f"the trace's {name} column differs in length from its cycles")
    if not np.all((trace["lock"] == 0) | (trace["lock"] == 1)):
        raise BistError("the lock column holds a value other than 0 and 1")
    return cycles


def _row(cycles, cycle):
    row = int(cycle - cycles[0])
    if not 0 <= row < len(cycles):
        raise BistError(f"cycle {cycle} lies outside the trace (cycles {cycles[0]} to {cycles[-1]})")
    return row


def lock_before_request(trace, request):
    """Cycle at which lock last rose before the request, which must find it high.

    The SoC writes the request on the edge of cycle `request`, so it sees the
    flag of the cycle before.
    """
    cycles = _checked(trace)
    seen = _row(cycles, request) - 1
    if seen < 0:
        raise BistError(f"the request at cycle {request} comes before the trace's first cycle")
    lock = trace["lock"][:seen + 1]
    if lock[-1] != 1:
        falls = np.flatnonzero(np.diff(lock) < 0)
        history = (f"it fell at cycle {cycles[falls[-1] + 1]}" if len(falls)
                   else "it had not risen since reset")
        raise BistError(f"the request was written at cycle {request} while lock was low ({history})")
    low = np.flatnonzero(lock == 0)
    return int(cycles[0] if len(low) == 0 else cycles[low[-1] + 1])


def monitor_span(trace, request):
    """First and last cycle of the monitor state that the request started."""
    cycles = _checked(trace)
    start = _row(cycles, request) + 1
    states = trace["state"]
    if start >= len(cycles) or states[start] != MONITOR:
        found = int(states[start]) if start < len(cycles) else None
        raise BistError(f"the request at cycle {request} started no monitor run "
                        f"(state {found} in the next cycle, state {int(states[start - 1])} at the request)")
    after = np.flatnonzero(states[start:] != MONITOR)
    if len(after) == 0:
        raise BistError(f"the monitor run started at cycle {cycles[start]} had not ended at cycle {cycles[-1]}")
    return int(cycles[start]), int(cycles[start + after[0] - 1])


def monitor_count(trace, last):
    """mon_step in the cycle after the monitor's last, where the logic has stored it."""
    cycles = _checked(trace)
    row = _row(cycles, last) + 1
    if row >= len(cycles):
        raise BistError("the trace ends with the monitor run")
    count = int(trace["mon_step"][row])
    if count <= 0:
        raise BistError(f"the monitor stored a step of {count}")
    return count


def step_hz(count):
    """Mean fine step in Hz a code from the monitor's count difference."""
    if not isinstance(count, (int, np.integer)) or count <= 0:
        raise BistError(f"the monitor count {count!r} is not a positive whole number")
    return count * pll_regs.MONITOR_STEP_HZ


def step_error_pct(monitor_hz, f_low, f_high, codes=MONITOR_CODES):
    """Signed error of the monitor's step against the transistor ring's mean step over the same codes."""
    values = (monitor_hz, f_low, f_high)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise BistError("a monitor step or reference frequency is not a finite number")
    try:
        return figures.monitor_step_error_pct(monitor_hz, f_low, f_high, codes)
    except figures.FigureError as error:
        raise BistError(str(error)) from None


def window_flag(count, window):
    """monitor_fail as the logic sets it from its count and window."""
    low, high = window
    return count < low or count > high


def relock(trace, request):
    """Cycle from which lock stays high after the request, and the time to it in seconds.

    The monitor holds lock low, so a flag that never falls after the request
    gives no relock time.
    """
    cycles = _checked(trace)
    row = _row(cycles, request)
    lock = trace["lock"][row:]
    low = np.flatnonzero(lock == 0)
    if len(low) == 0:
        raise BistError(f"lock never fell after the request at cycle {request}")
    if lock[-1] != 1:
        raise BistError(f"lock is low at the end of the trace (cycle {cycles[-1]})")
    rise = int(cycles[row + low[-1] + 1])
    return rise, (rise - request) / F_REF


def gain_change(trace, request, relocked, before=BEFORE_CYCLES, after=AFTER_CYCLES):
    """Change of the mean of g in percent, from a window before the request to one from the relock.

    The window before the request must find lock high throughout, so that both
    means are taken from lock. Returns the change and the two windows as
    [first, last] cycles.
    """
    cycles = _checked(trace)
    if before < 1 or after < 1:
        raise BistError("the g windows need one cycle or more")
    if request - before < cycles[0]:
        raise BistError(f"the trace holds {request - cycles[0]} cycles before the request, "
                        f"fewer than the {before} of the window")
    if relocked + after - 1 > cycles[-1]:
        raise BistError(f"the trace holds {cycles[-1] - relocked + 1} cycles from the relock, "
                        f"fewer than the {after} of the window")
    first = _row(cycles, request - before)
    second = _row(cycles, relocked)
    low = np.flatnonzero(trace["lock"][first:first + before] == 0)
    if len(low):
        raise BistError(f"lock was low at cycle {cycles[first + low[-1]]}, inside the window "
                        f"{request - before} to {request - 1} before the request")
    gains = np.asarray(trace["g"], dtype=float)
    mean_before = float(np.mean(gains[first:first + before]))
    mean_after = float(np.mean(gains[second:second + after]))
    if not mean_before > 0:
        raise BistError(f"the mean of g before the request is {mean_before}")
    return ((mean_after / mean_before - 1) * 100,
            [[request - before, request - 1], [relocked, relocked + after - 1]])


# -----------------------------------------------------------------------------
# One run
# -----------------------------------------------------------------------------

EXTRA_KEYS = ("request_cycle", "lock_rise_cycle", "monitor_cycles", "count", "window", "band", "reference_hz",
              "relock_cycle", "g_windows")


def workers(environment):
    """Workers of the self-test mode from MODEL_WORKERS, two where it is not set."""
    text = environment.get("MODEL_WORKERS", "2").strip()
    if not text.isdigit() or int(text) < 1:
        raise BistError(f"MODEL_WORKERS must be a whole number of 1 or more, not {text!r}")
    return int(text)


def empty_extra():
    return {key: None for key in EXTRA_KEYS}

def measure(trace, writes, reference):
    """Self-test figures of one run, each None where it cannot be read, with the reasons.

    reference gives the transistor ring's frequencies at the monitor's two codes
    in the monitor's band, as a callable of the band, or None where there is none.
    """
    figures = {name: None for name in FIGURES}
    extra = empty_extra()
    reasons = []

    def attempt(label, compute):
        try:
            return compute()
        except BistError as error:
            reasons.append(f"{label}: {error}")
            return None

    request = attempt("request", lambda: request_cycle(writes))
    if request is None:
        return figures, extra, reasons
    extra["request_cycle"] = request
    extra["window"] = attempt("window", lambda: list(monitor_window(writes, request)))
    extra["lock_rise_cycle"] = attempt("lock before the request", lambda: lock_before_request(trace, request))

    span = attempt("monitor", lambda: monitor_span(trace, request))
    if span is not None:
        extra["monitor_cycles"] = list(span)
        count = attempt("monitor step", lambda: monitor_count(trace, span[1]))
        if count is not None:
            extra["count"] = count
            figures["step_khz"] = step_hz(count) / 1e3
            if extra["window"] is not None:
                figures["monitor_fail"] = window_flag(count, extra["window"])
            band = int(trace["cb"][_row(trace["cycle"], span[0])]) if "cb" in trace else None
            extra["band"] = band
            if band is None:
                reasons.append("reference: the trace has no cb column")
            else:
                frequencies = attempt("reference", lambda: reference(band))
                if frequencies is not None:
                    extra["reference_hz"] = list(frequencies)
                    figures["error_pct"] = attempt("error", lambda: step_error_pct(step_hz(count), *frequencies))

    timing = attempt("relock", lambda: relock(trace, request))
    if timing is not None:
        extra["relock_cycle"] = timing[0]
        figures["relock_us"] = timing[1] * 1e6
        change = attempt("g", lambda: gain_change(trace, request, timing[0]))
        if change is not None:
            figures["g_change_pct"], extra["g_windows"] = change
    unread = [name for name in FIGURES if figures[name] is None]
    if unread and not reasons:
        reasons.append(f"not read: {', '.join(unread)}")
    return figures, extra, reasons


def verdict(figures, reasons, limit_pct=LIMIT_PCT):
    """Reasons why a corner's self-test failed, the run's own and its results'; empty where it passed."""
    failures = list(reasons)
    if figures["monitor_fail"]:
        failures.append("window flag: the step lies outside the monitor's window")
    if figures["error_pct"] is not None and abs(figures["error_pct"]) > limit_pct:
        failures.append(f"error: {figures['error_pct']:+.2f} % lies outside the specification's "
                        f"{limit_pct:.0f} %")
    return failures


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

RECORD_KEYS = {"corner": str, "logic": dict, "run": dict, "figures": dict, "extra": dict, "failures": list,
               "workers": int, "cpu_minutes": float}
RUN_KEYS = {"name": str, "cycles": int, "seed": int, "n_int": int, "fraction": float, "band_preset": int,
            "fine_preset": float, "writes": int, "later_edge": int}
LOGIC_KEYS = ("head", "rtl_commit", "rtl_changed", "library_sha256")


def _require(mapping, keys, where):
    lockstats.require(mapping, keys, where, BistError)


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise BistError(f"{path} is missing")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BistError(f"{path}: {error}") from None
    if not isinstance(record, dict):
        raise BistError(f"{path} holds no record")
    _require(record, RECORD_KEYS, path)
    _require(record["run"], RUN_KEYS, f"{path}: run")
    if record["corner"] not in CORNERS:
        raise BistError(f"{path}: unknown corner {record['corner']!r}")
    if any(not isinstance(record["logic"].get(key), (str, bool)) for key in LOGIC_KEYS):
        raise BistError(f"{path}: the logic's identity is incomplete")
    missing_keys = [key for key in EXTRA_KEYS if key not in record["extra"]]
    if missing_keys:
        raise BistError(f"{path}: the run's details lack {', '.join(missing_keys)}")
    figures = record["figures"]
    for name in FIGURES:
        if name not in figures:
            raise BistError(f"{path}: no entry for {name}")
        kind = bool if name == "monitor_fail" else float
        if figures[name] is not None and not lockstats.typed(figures[name], kind):
            raise BistError(f"{path}: {name} is not a {kind.__name__}")
    if not all(isinstance(reason, str) and reason for reason in record["failures"]):
        raise BistError(f"{path}: a failure has no reason")
    missing = [name for name in FIGURES if figures[name] is None]
    if missing and not record["failures"]:
        raise BistError(f"{path}: no figure for {', '.join(missing)} and no failure recorded")
    return record


def read_records(paths):
    records = [read_record(path) for path in paths]
    if not records:
        raise BistError("no records given")
    corners = [record["corner"] for record in records]
    if len(set(corners)) != len(corners):
        raise BistError(f"a corner appears twice: {', '.join(corners)}")
    identities = {json.dumps({key: record["logic"][key] for key in LOGIC_KEYS if key != "head"}, sort_keys=True)
                  for record in records}
    if len(identities) != 1:
        raise BistError("the records were made with different logic")
    return sorted(records, key=lambda record: CORNERS.index(record["corner"]))


# -----------------------------------------------------------------------------
# Datasheet
# -----------------------------------------------------------------------------

def number(value, digits=2, signed=False):
    if value is None:
        return "no figure"
    text = f"{value:+.{digits}f}" if signed else f"{value:.{digits}f}"
    return text.replace("-", "−")


def flag_words(value):
    return "no figure" if value is None else ("1 (outside)" if value else "0")


def window_words(window):
    if window is None:
        return "no figure"
    low, high = (code * pll_regs.MONITOR_STEP_HZ / 1e3 for code in window)
    return f"{window[0]} to {window[1]} ({low:.1f} to {high:.1f})"


def reference_words(extra):
    if extra["reference_hz"] is None:
        return "no figure"
    f_low, f_high = extra["reference_hz"]
    return f"{(f_high - f_low) / (MONITOR_CODES[1] - MONITOR_CODES[0]) / 1e3:.2f}"


def corner_words(corners):
    return corners[0] if len(corners) == 1 else ", ".join(corners[:-1]) + f" and {corners[-1]}"


def logic_words(logic):
    words = f"commit {logic['rtl_commit'][:7]}"
    if logic["rtl_changed"]:
        words += ", with uncommitted changes"
    return words


def summary_lines(records):
    lines = []
    for record in records:
        figures = record["figures"]
        lines.append(f"bist: {record['corner']}: step {number(figures['step_khz'])} kHz a code, error "
                     f"{number(figures['error_pct'], signed=True)} %, monitor_fail "
                     f"{flag_words(figures['monitor_fail'])}, relock {number(figures['relock_us'], 3)} us, "
                     f"g {number(figures['g_change_pct'], 3, signed=True)} %, "
                     + ("passed" if not record["failures"] else "failed: " + "; ".join(record["failures"])))
    return lines


def document(records, command):
    logic = records[0]["logic"]
    first = records[0]
    run = first["run"]
    lines = [
        "<!-- Generated by model/bist.py from the records of make bist; edit the generator, not this file -->",
        "",
        "# Monitor self-test on the loop model",
        "",
        "## 1. Test",
        "",
        "The monitor runs on a request written in tracking. It holds the filter, freezes the LMS and the lock "
        "detector, fixes the modulus at 16 and counts `div` over 4096 reference cycles at fine codes 256 and 768. "
        "The difference of the two counts is the mean fine step (one count is "
        f"{pll_regs.MONITOR_STEP_HZ / 1e3:.4f} kHz a code), which is stored as `monitor_step`, and `monitor_fail` "
        "is asserted when it lies outside `monitor_min` to `monitor_max`. The loop then returns through the "
        "acquire gears, and `lock` stays low until the lock detector judges it again.",
        "",
        "Every figure in this file comes from the loop model, not from the schematic. The behavioural ring, "
        "divider, DTC and detector are fitted at each corner to short schematic runs of the blocks, with the "
        f"real logic in `d_cosim`. The logic that ran is the RTL of {logic_words(logic)} (library SHA-256 "
        f"{logic['library_sha256'][:12]}). The records were made by `{command}`, which runs the `model` bench "
        "in its self-test mode through `signoff sim`.",
        "",
        f"Each run is a preset start at N = {run['n_int'] + run['fraction']:.1f} "
        f"({(run['n_int'] + run['fraction']) * F_REF / 1e9:.1f} GHz) with the noise budget's seeded sources "
        f"(seed {run['seed']}). As in the model's spur runs, the band search, the FLL and the gain counts are "
        "skipped, `kdco_preset`, `alpha` and `beta` are set to what the gain counts would give from the fitted "
        "ring, and the acquire and LMS gears run from their reset fields. The request is held back to `ckr` edge "
        f"{run['later_edge']:,} by a third number on its line of `pll_regs.mem`, well after the first rise of "
        "`lock`. It must find `lock` high, or the corner fails. The settings of each run are given in the next "
        "table.",
        "",
        "| Corner | Band | Preset fine code | Request cycle | Run length (cycles) |",
        "|---|---|---|---|---|",
    ]
    for record in records:
        lines.append(f"| {record['corner']} | {record['run']['band_preset']} | {record['run']['fine_preset']:.2f} | "
                     f"{number(record['extra']['request_cycle'], 0)} | {record['run']['cycles']} |")

    lines += [
        "",
        "The error is taken against the transistor DCO's mean step over fine codes 256 to 768 in the band "
        "that the monitor ran in, from the short transistor ring runs of the bench's fit at the same corner "
        "(`fit.ring_frequency`, the reference of `monitor_err_pct`). A positive error means that the model's "
        "monitor reads a larger step than the transistor ring. The relock time runs from the cycle in which "
        "the request is taken to the rise of `lock` after which it stays high to the end of the run. The "
        f"change of g compares the mean of `g` over the {BEFORE_CYCLES:,} cycles before the request with its mean "
        f"over the {AFTER_CYCLES:,} cycles from that rise. `lock` must be high in every cycle of the first window, "
        "so both means are taken in lock. The change is the monitor's effect on `g` together with the LMS's own "
        "wander between the two windows. The relock time and the change of g are reported and not judged "
        f"against a limit. The specification's limit on the error is {LIMIT_PCT:.0f} %.",
        "",
        "## 2. Results",
        "",
        "The next table gives the self-test figures of each corner. Steps are in kHz a code, and the window "
        "is in monitor counts with kHz a code in parentheses.",
        "",
        "| Corner | Monitor step | Transistor step | Error (%) | Window | `monitor_fail` | Relock (µs) | "
        "Change of g (%) | Result |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for record in records:
        figures, extra = record["figures"], record["extra"]
        lines.append(f"| {record['corner']} | {number(figures['step_khz'])} | {reference_words(extra)} | "
                     f"{number(figures['error_pct'], signed=True)} | {window_words(extra['window'])} | "
                     f"{flag_words(figures['monitor_fail'])} | {number(figures['relock_us'], 3)} | "
                     f"{number(figures['g_change_pct'], 3, signed=True)} | "
                     f"{'passed' if not record['failures'] else 'failed'} |")

    lines += ["", "The next table gives the cycles behind these figures.", "",
              "| Corner | Band | Monitor count | Monitor cycles | Lock high before the request | Relock cycle | "
              "g windows (cycles) |",
              "|---|---|---|---|---|---|---|"]
    for record in records:
        extra = record["extra"]
        span = "no figure" if extra["monitor_cycles"] is None else "{} to {}".format(*extra["monitor_cycles"])
        rise = "never" if extra["lock_rise_cycle"] is None else f"from {extra['lock_rise_cycle']}"
        windows = ("no figure" if extra["g_windows"] is None
                   else "{} to {} and {} to {}".format(*extra["g_windows"][0], *extra["g_windows"][1]))
        lines.append(f"| {record['corner']} | {number(extra['band'], 0)} | {number(extra['count'], 0)} | {span} | "
                     f"{rise} | {number(extra['relock_cycle'], 0)} | {windows} |")

    failed = [record for record in records if record["failures"]]
    lines += ["", "## 3. Failures", ""]
    if not failed:
        lines.append("Every corner that ran passed its self-test.")
    else:
        lines.append("A corner fails when a figure cannot be read, when the request does not find `lock` high, "
                     "when `lock` is low in the window of `g` before the request, when `monitor_fail` is asserted "
                     "or when the error lies outside the specification's limit. "
                     "The reasons of each failed corner are listed in the next table.")
        lines += ["", "| Corner | Reason |", "|---|---|"]
        for record in failed:
            for reason in record["failures"]:
                lines.append(f"| {record['corner']} | {reason} |")
        early = [record for record in failed if record["extra"]["lock_rise_cycle"] is None
                 and record["extra"]["request_cycle"] is not None]
        if early:
            lines += ["", f"At {corner_words([record['corner'] for record in early])} the request found `lock` low, "
                      "so the figures there are not taken from lock."]
    left_out = [corner for corner in CORNERS if corner not in [record["corner"] for record in records]]
    if left_out:
        lines += ["", f"The corner{'s' * (len(left_out) > 1)} {corner_words(left_out)} "
                  f"{'were' if len(left_out) > 1 else 'was'} not run."]

    lines += ["", "## 4. Cost", ""] + lockstats.cost_lines(
        records, "Each corner's bench makes every block and fit run that it reads.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    records = lockstats.write_document(argv, __doc__, "bist", read_records, document, summary_lines)
    failed = [record["corner"] for record in records if record["failures"]]
    if failed:
        print(f"bist: the self-test failed at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BistError as error:
        print(f"bist: {error}", file=sys.stderr)
        sys.exit(1)
