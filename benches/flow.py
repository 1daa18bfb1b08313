#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# flow.py  Figures of the routed pll_ctrl from the stock ORFS flow
# -----------------------------------------------------------------------------

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from workers import WorkerError, bench_workers  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Ratios of the dump, 6.4 and 4.8 GHz, and its window in track
RATIOS = ("25.6", "19.2")
TRACK_CYCLES = 4096
STATED_ACTIVITY = 0.5
MOST_THREADS = 4

# Registers and inputs are the only sources from which OpenSTA propagates
# activity through the gates. A register left out takes an activity
# propagated from its data input instead, so the power is read from a dump
# only where it reaches 95 % of the registers and every input.
LEAST_REGISTER_SHARE = 0.95

TOP_SCOPE = ("TOP", "pll_ctrl")
SAIF_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$\[\]\\.]*")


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
            if fields[1] in sections:
                raise ReportError(f"repeated section: {fields[1]}")
            current = sections.setdefault(fields[1], {})
            continue
        if current is None:
            raise ReportError(f"line outside a section: {line!r}")
        key = " ".join(fields[:-1])
        if not key or key in current:
            raise ReportError(f"unparsed or repeated line: {line!r}")
        current[key] = number(fields[-1], key)
    return sections


def read_slack(sections):
    """Setup and hold slack by corner (ps) from a slack section."""
    keys = [f"{kind} {corner}" for kind in ("setup", "hold") for corner in CORNERS]
    if "slack" not in sections:
        raise ReportError("the report has no slack section")
    for key in keys:
        if key not in sections["slack"]:
            raise ReportError(f"the report's slack section has no {key}")
    return {key: sections["slack"][key] for key in keys}


def read_report(text):
    """Slack by corner (ps), antenna violations, unrouted flag, die and cell area (um2) from report.txt."""
    sections = read_sections(text)
    wanted = {
        "routing": ["antenna", "unrouted"],
        "area": ["die_um2", "cells_um2"],
    }
    slack = read_slack(sections)
    for name, keys in wanted.items():
        if name not in sections:
            raise ReportError(f"the report has no {name} section")
        for key in keys:
            if key not in sections[name]:
                raise ReportError(f"the report's {name} section has no {key}")

    return {
        "slack": slack,
        "antenna": int(sections["routing"]["antenna"]),
        "unrouted": int(sections["routing"]["unrouted"]),
        "area_um2": sections["area"]["die_um2"],
        "cell_area_um2": sections["area"]["cells_um2"],
        "sections": sections,
    }


def read_stage(text):
    """Slack by corner (ps) from stage.tcl's report after the clock tree."""
    return read_slack(read_sections(text))


def failing_slack(slack):
    """Negative slacks of a stage, worst first, as (kind, corner, ps)."""
    failing = [(key.split()[0], key.split()[1], value) for key, value in slack.items() if value < 0]
    return sorted(failing, key=lambda item: item[2])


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


def read_annotation(sections, label):
    """Register outputs and inputs annotated from the dump of one ratio, checked against the bound."""
    name = f"activity_{label}"
    if name not in sections:
        raise ReportError(f"the report has no {name} section")
    section = sections[name]
    for key in ("registers", "registers_annotated", "inputs", "inputs_annotated"):
        if key not in section:
            raise ReportError(f"the report's {name} section has no {key}")
    counts = {key: int(value) for key, value in section.items()}
    if counts["registers"] < 1 or counts["inputs"] < 1:
        raise ReportError(f"the report's {name} section counts no registers or no inputs")
    share = counts["registers_annotated"] / counts["registers"]
    if share < LEAST_REGISTER_SHARE:
        raise ReportError(f"the dump at N={label} annotates {counts['registers_annotated']} of "
                          f"{counts['registers']} registers, under {LEAST_REGISTER_SHARE:.0%}")
    if counts["inputs_annotated"] != counts["inputs"]:
        raise ReportError(f"the dump at N={label} annotates {counts['inputs_annotated']} of "
                          f"{counts['inputs']} inputs")
    counts["share"] = share
    return counts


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


def slack_lines(slack):
    setup, setup_corner = worst(slack, "setup")
    hold, hold_corner = worst(slack, "hold")
    lines = [
        f"setup_slack_ns = {setup / 1000:.5f}",
        f"hold_slack_ns = {hold / 1000:.5f}",
    ]
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            lines.append(f"{kind}_slack_{corner}_ns = {slack[f'{kind} {corner}'] / 1000:.5f}")
    return lines, f"worst setup at {setup_corner}, worst hold at {hold_corner}"


def figures(report, drc, powers, annotations=None):
    """Printed figures and notes. powers maps a ratio (or "stated") to watts."""
    lines, worst_note = slack_lines(report["slack"])
    lines = [
        f"violations = {drc + report['antenna'] + report['unrouted']}",
        f"drc_violations = {drc}",
        f"antenna_violations = {report['antenna']}",
    ] + lines
    notes = [f"flow: {worst_note}"]
    if annotations:
        label = max(powers, key=powers.get)
        lines.append(f"power_mw = {powers[label] * 1e3:.4f}")
        for ratio in RATIOS:
            counts = annotations[ratio]
            tag = ratio.replace(".", "_")
            lines += [
                f"power_n{tag}_mw = {powers[ratio] * 1e3:.4f}",
                f"registers_annotated_n{tag} = {counts['registers_annotated']}",
                f"inputs_annotated_n{tag} = {counts['inputs_annotated']}",
            ]
        counts = annotations[label]
        lines.append(f"registers = {counts['registers']}")
        lines.append(f"inputs = {counts['inputs']}")
        notes.append(f"flow: power from the dump of the locked loop, greater at N={label}, "
                     f"{counts['registers_annotated']} of {counts['registers']} registers and "
                     f"{counts['inputs_annotated']} of {counts['inputs']} inputs annotated")
    else:
        lines.append(f"power_mw = {powers['stated'] * 1e3:.4f}")
        notes.append(f"flow: no activity dump could be read, so the power is at a stated "
                     f"activity of {STATED_ACTIVITY}")
    lines += [
        f"power_from_dump = {1 if annotations else 0}",
        f"area_um2 = {report['area_um2']:.1f}",
        f"cell_area_um2 = {report['cell_area_um2']:.1f}",
    ]
    return lines, notes


# -----------------------------------------------------------------------------
# Activity dump reader
# -----------------------------------------------------------------------------

def vcd_bits(scope, name, width, bits):
    """Flat names of a VCD variable's bits below pll_ctrl, most significant first."""
    path = ".".join(list(scope[len(TOP_SCOPE):]) + [name])
    if bits is None:
        if width != 1:
            raise ReportError(f"VCD variable {path} of width {width} has no range")
        return [path]
    match = re.fullmatch(r"\[(\d+):(\d+)\]", bits)
    if not match:
        raise ReportError(f"unparsed VCD range of {path}: {bits!r}")
    high, low = int(match[1]), int(match[2])
    if abs(high - low) + 1 != width:
        raise ReportError(f"VCD range of {path} does not match its width {width}")
    step = -1 if high >= low else 1
    return [f"{path}[{bit}]" for bit in range(high, low + step, step)]


def add_bits(counts, value, amount):
    bit = 0
    while value >> bit:
        if value >> bit & 1:
            counts[bit] += amount
        bit += 1


def read_vcd(lines):
    """Window (ps), and transitions and high time (ps) of every bit below pll_ctrl, from a VCD."""
    scope = []
    names = {}
    widths = {}
    unit = None
    lines = iter(lines)
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "$timescale":
            unit = "".join(field for field in fields[1:] if field != "$end")
        elif fields[0] == "$scope":
            scope.append(fields[2])
        elif fields[0] == "$upscope":
            if not scope:
                raise ReportError("VCD scope closed twice")
            scope.pop()
        elif fields[0] == "$var":
            if fields[-1] != "$end" or len(fields) not in (6, 7):
                raise ReportError(f"unparsed VCD variable: {line.strip()!r}")
            width, ident = int(fields[2]), fields[3]
            if widths.setdefault(ident, width) != width:
                raise ReportError(f"VCD identifier {ident} has two widths")
            if tuple(scope[:len(TOP_SCOPE)]) == TOP_SCOPE:
                bits = fields[5] if len(fields) == 7 else None
                names.setdefault(ident, []).append(vcd_bits(scope, fields[4], width, bits))
        elif fields[0] == "$enddefinitions":
            break
    else:
        raise ReportError("the VCD has no end of definitions")
    if unit != "1ps":
        raise ReportError(f"the VCD's time unit is {unit!r}, not 1ps")
    if not names:
        raise ReportError("the VCD has no variable below pll_ctrl")

    value, since = {}, {}
    transitions = {ident: [0] * width for ident, width in widths.items()}
    high = {ident: [0] * width for ident, width in widths.items()}
    start = now = None
    for line in lines:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            time_ps = int(number(line[1:], "VCD time"))
            if now is not None and time_ps < now:
                raise ReportError(f"VCD time goes back to {time_ps}")
            now = time_ps
            start = now if start is None else start
            continue
        if now is None:
            raise ReportError(f"VCD value before the first time: {line!r}")
        if line[0] in "bB":
            parts = line[1:].split()
            if len(parts) != 2:
                raise ReportError(f"unparsed VCD line: {line!r}")
            text, ident = parts
        else:
            text, ident = line[0], line[1:]
        if ident not in widths:
            raise ReportError(f"VCD value of an undeclared identifier: {line!r}")
        if not re.fullmatch(r"[01]+", text):
            raise ReportError(f"VCD value that is not 0 or 1: {line!r}")
        new = int(text, 2)
        if now != start:
            if ident not in value:
                raise ReportError(f"VCD identifier {ident} has no value at the window's start")
            add_bits(high[ident], value[ident], now - since[ident])
            add_bits(transitions[ident], value[ident] ^ new, 1)
        value[ident] = new
        since[ident] = now
    if start is None or now == start:
        raise ReportError("the VCD holds no window")
    if set(value) != set(widths):
        raise ReportError("some VCD identifiers have no value at the window's start")
    for ident, bits in value.items():
        add_bits(high[ident], bits, now - since[ident])

    activity = {}
    for ident, declared in names.items():
        width = widths[ident]
        for bits in declared:
            for index, name in enumerate(bits):
                activity[name] = (transitions[ident][width - 1 - index], high[ident][width - 1 - index])
    return now - start, activity


# -----------------------------------------------------------------------------
# Synthesised netlist and SAIF
# -----------------------------------------------------------------------------

def verilog_name(text):
    return text[1:] if text.startswith("\\") else text


def read_netlist(text):
    """Register instances with their output pin, and input bits, of Yosys's flat netlist."""
    registers = []
    inputs = []
    for match in re.finditer(r"^\s*input\s+(?:\[(\d+):(\d+)\]\s+)?(\S+)\s*;", text, re.M):
        name = verilog_name(match[3])
        if match[1] is None:
            inputs.append(name)
        else:
            high, low = int(match[1]), int(match[2])
            inputs += [f"{name}[{bit}]" for bit in range(min(high, low), max(high, low) + 1)]
    for match in re.finditer(r"^\s*(DFF\w*)\s+(\S+)\s*\((.*?)\);", text, re.M | re.S):
        pins = re.findall(r"\.(\w+)\s*\(", match[3])
        outputs = [pin for pin in pins if pin in ("Q", "QN")]
        if len(outputs) != 1:
            raise ReportError(f"register {match[2]} of cell {match[1]} has outputs {outputs}")
        registers.append((verilog_name(match[2]), outputs[0]))
    if not registers or not inputs:
        raise ReportError("the netlist has no registers or no inputs")
    return registers, inputs


def register_bit(instance):
    """RTL bit of a register that synthesis named after it, such as counter.gray[7]$_DFF_PP0_."""
    match = re.fullmatch(r"(.+)\$_(?:S?DFFE?|ALDFFE?|DFFSRE?)_\w+_", instance)
    return match[1] if match else None


def base_name(bit):
    return re.sub(r"\[\d+\]$", "", bit)


def saif_entry(name, duration, transitions, high):
    return f"({name} (T0 {duration - high}) (T1 {high}) (TX 0) (TC {transitions}))"


def saif_text(duration, activity, registers, inputs):
    """SAIF of the register outputs and inputs found in a dump, with the counts it holds.

    A register whose name has a bit that the dump lacks was re-encoded by
    synthesis (a state machine made one-hot), so none of its bits is taken.
    The kit's flip-flops have only an inverted output, with the inverter to
    the RTL net after it, so the time high at QN is the RTL bit's time low.
    """
    bits = {instance: register_bit(instance) for instance, _ in registers}
    recoded = {base_name(bit) for bit in bits.values() if bit is not None and bit not in activity}
    entries = []
    for instance, pin in registers:
        bit = bits[instance]
        if bit is None or bit not in activity or base_name(bit) in recoded or not SAIF_NAME.fullmatch(instance):
            continue
        transitions, high = activity[bit]
        if pin == "QN":
            high = duration - high
        entries.append(f"  (INSTANCE {instance}\n    (NET {saif_entry(pin, duration, transitions, high)}))")
    ports = [saif_entry(name, duration, *activity[name]) for name in inputs if name in activity]
    text = "\n".join([
        "(SAIFILE",
        '(SAIFVERSION "2.0")',
        '(DIRECTION "backward")',
        '(DESIGN "pll_ctrl")',
        "(DIVIDER / )",
        "(TIMESCALE 1 ps)",
        f"(DURATION {duration})",
        "(INSTANCE pll_ctrl",
        "  (NET",
    ] + [f"    {entry}" for entry in ports] + ["  )"] + entries + [")", ")", ""])
    return text, len(entries), len(ports)


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

class Clock:
    def __init__(self):
        self.start = time.monotonic()
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)

    def minutes(self):
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - self.before.ru_utime) + (after.ru_stime - self.before.ru_stime)
        return (time.monotonic() - self.start) / 60, cpu / 60


def run_step(work, step, log, environ):
    with open(log, "a") as handle:
        handle.write(f"==== {step}\n")
        handle.flush()
        status = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work), step],
                                stdout=handle, stderr=subprocess.STDOUT, env=environ).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise ReportError("the flow's {} step failed (exit {}); see {}\n{}".format(step, status, log, "\n".join(tail)))


def make_dump(work):
    """VCD of the locked loop at each ratio, or the reason that none was made."""
    folder = work / "activity"
    log = work / "activity.log"
    shutil.rmtree(folder, ignore_errors=True)
    with open(log, "w") as handle:
        status = subprocess.run(["bash", str(ROOT / "tb" / "run_logic.sh"), "activity", str(folder),
                                 str(TRACK_CYCLES)], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=ROOT).returncode
    if status != 0:
        return None, f"the activity dump failed (exit {status}); see {log}"
    paths = {ratio: folder / f"activity_{ratio}.vcd" for ratio in RATIOS}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        return None, f"the activity dump wrote no {', '.join(missing)}"
    return paths, None


def write_saifs(work, dumps):
    netlist = work / "results" / "asap7" / "pll_ctrl" / "base" / "1_2_yosys.v"
    if not netlist.is_file():
        raise ReportError(f"no synthesised netlist at {netlist}")
    registers, inputs = read_netlist(netlist.read_text())
    saifs = []
    for ratio, path in dumps.items():
        with open(path) as handle:
            duration, activity = read_vcd(handle)
        windows = duration / 4000
        if abs(windows - TRACK_CYCLES) > 1:
            raise ReportError(f"the dump at N={ratio} spans {windows:.1f} reference cycles, "
                              f"not {TRACK_CYCLES}")
        text, count, ports = saif_text(duration, activity, registers, inputs)
        saif = path.with_suffix(".saif")
        saif.write_text(text)
        print(f"flow: dump at N={ratio} holds {count} of {len(registers)} registers and "
              f"{ports} of {len(inputs)} inputs")
        saifs += [ratio, str(saif)]
    return " ".join(saifs)


def threads():
    text = os.environ.get("FLOW_CORES")
    if text is not None:
        if not text.isdigit() or int(text) < 1:
            raise ReportError(f"FLOW_CORES={text!r} is not a whole number of one or more")
        return int(text)
    try:
        return bench_workers(MOST_THREADS)
    except WorkerError as error:
        raise ReportError(str(error)) from None


def run(work, read_only):
    """Dump, flow and reports; returns the printed lines and notes."""
    clock = Clock()
    count = threads()
    environ = dict(os.environ, FLOW_CORES=str(count))
    notes = []
    lines = []
    dumps = None
    if not read_only:
        work.mkdir(parents=True, exist_ok=True)
        log = work / "flow.log"
        log.write_text("")
        dumps, reason = make_dump(work)
        if reason:
            notes.append(f"flow: {reason}")
        run_step(work, "cts", log, environ)

        # Early end at the clock tree, on a failing slack only
        stage = work / "stage_cts.txt"
        if not stage.is_file():
            raise ReportError(f"no stage report at {stage}")
        slack = read_stage(stage.read_text())
        failing = failing_slack(slack)
        if failing:
            kind, corner, value = failing[0]
            notes.append(f"flow: {kind} slack {value / 1000:.5f} ns at the {corner} corner after the "
                         f"clock tree, so the flow ends there and routing is not run")
            lines, worst_note = slack_lines(slack)
            notes.append(f"flow: after the clock tree, {worst_note}")
            lines.append("ended_after_cts = 1")
            return lines + minutes_lines(clock, count), notes

        if dumps:
            environ["FLOW_SAIF"] = write_saifs(work, dumps)
        run_step(work, "route", log, environ)
        run_step(work, "report", log, environ)
    else:
        saifs = [(ratio, work / "activity" / f"activity_{ratio}.saif") for ratio in RATIOS]
        if all(path.is_file() for _, path in saifs):
            dumps = dict(saifs)

    report, drc, powers, annotations = read_results(work, dumps is not None)
    lines, more = figures(report, drc, powers, annotations)
    if not read_only:
        lines += minutes_lines(clock, count)
    return lines, notes + more


def minutes_lines(clock, count):
    wall, cpu = clock.minutes()
    return [f"wall_minutes = {wall:.2f}", f"cpu_minutes = {cpu:.2f}", f"threads = {count}"]


def read_results(work, from_dump):
    paths = {
        "report": work / "report.txt",
        "drc": work / "reports" / "asap7" / "pll_ctrl" / "base" / "5_route_drc.rpt",
    }
    labels = RATIOS if from_dump else ("stated",)
    for label in labels:
        paths[f"power {label}"] = work / f"power_{label}.txt"
    for name, path in paths.items():
        if not path.is_file():
            raise ReportError(f"no {name} file at {path}")
    report = read_report(paths["report"].read_text())
    powers = {label: read_power(paths[f"power {label}"].read_text()) for label in labels}
    annotations = None
    if from_dump:
        annotations = {ratio: read_annotation(report["sections"], ratio) for ratio in RATIOS}
    return report, count_drc(paths["drc"].read_text()), powers, annotations


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the routed pll_ctrl from the stock ORFS flow")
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
        lines, notes = run(work, args.read_only)
    except (ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(note)
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
