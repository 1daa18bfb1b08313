#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# dtc_mc.py  DTC INL over 20 threshold-mismatch seeds
# -----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import dtc_measure  # noqa: E402
import workers  # noqa: E402

SEEDS = range(1, 21)
WORKERS = 4
SIGMA_V = 0.015
MAX_CODES = 12
SPAN_MARGIN = 1.2

# Held codes
# The reference rises at 0.1 ns and every 4 ns after. A held code is read at the
# second edge, which begins at HELD_START: the ramp has then charged and been
# reset once with the code's own load, as every cycle in the loop.
HELD_EDGE = 2
HELD_START = "4.1n"
HELD_STOP = "6.1n"

FAILED = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"no such (command|variable|vector)|unable to open|undefined parameter",
                    re.I | re.M)


class MonteCarloError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Netlist with offsets
# -----------------------------------------------------------------------------

def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device_names(netlist_text, cell="dtc"):
    names, inside = [], False
    for line in join_continuations(netlist_text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
        elif keyword == ".ends" and inside:
            return names
        elif inside and keyword.startswith("n"):
            names.append(words[0])
    raise MonteCarloError(f"no complete .subckt {cell} in the netlist")


def with_offsets(netlist_text, offsets, cell="dtc"):
    """Netlist text with delvtrand set on every device of the cell."""
    out, inside, seen = [], False, set()
    for line in join_continuations(netlist_text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("n"):
            name = words[0]
            if name not in offsets:
                raise MonteCarloError(f"no offset drawn for {name}")
            if "delvtrand" in line.lower():
                raise MonteCarloError(f"{name} already carries delvtrand")
            body = line.split("$", 1)[0].rstrip()
            line = f"{body} delvtrand={offsets[name]:.6e}"
            seen.add(name)
        out.append(line)
    if seen != set(offsets):
        raise MonteCarloError(f"offsets not applied to {sorted(set(offsets) - seen)}")
    return "\n".join(out) + "\n"


def draw_offsets(names, seed, sigma=SIGMA_V):
    rng = np.random.default_rng(seed)
    return {name: float(value) for name, value in zip(names, rng.normal(0.0, sigma, len(names)))}


# -----------------------------------------------------------------------------
# Codes
# -----------------------------------------------------------------------------

def sample_codes(last_code, max_codes=MAX_CODES):
    """Code 0, both sides of every carry at a power-of-two step, and last_code."""
    step = 2
    while True:
        codes = {0, last_code}
        for base in range(step, last_code + 1, step):
            codes |= {base - 1, base}
        if len(codes) <= max_codes or step > last_code:
            return sorted(codes)
        step *= 2


def last_needed_code(delay_first, delay_full, span_ps=dtc_measure.SPAN_PS):
    slope = (delay_full - delay_first) / dtc_measure.FULL_CODE
    if slope <= 0:
        raise MonteCarloError(f"delay does not rise with code ({delay_first:.1f} to {delay_full:.1f} ps)")
    return min(dtc_measure.FULL_CODE, int(math.ceil(SPAN_MARGIN * span_ps / slope)) + 8)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

FIXTURE = """\
.options method=trap
.csparam vsup = {vdd}
.param code = 0

* supplies
Vsup   vdd    0      {vdd}
Vdtc   vdtc   0      {vdd}

* reference, 100 ps edges through 200 ohm
Vref   src    0      pulse(0 {vdd} 100p 100p 100p 1.9n 4n)
Rsrc   src    refin  {200*kres}
Xrx    refin  ckref  ckr vdd 0 refrx
Cckr   ckr    0      {1e-15*kcap}

* code lines
""" + "".join(f"Vd{bit}    ds{bit}    0      {{vdd*(floor(code/{2 ** bit})%2)}}\n" for bit in range(10)) \
    + "".join(f"Rd{bit}    ds{bit}    d{bit}     {{200*kres}}\n" for bit in range(10)) + """
* device under test
Xdtc   ckref  d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 ckdtc vdtc 0 dtc

* detector clock pins, tail and precharge gates
Nlodn  0      ckdtc  0   0   nmos_lvt l=20n nfin=4
Nlodp  vdd    ckdtc  vdd vdd pmos_lvt l=20n nfin=4

* wire loads
Cwin   refin  0      {cwire}
Cwref  ckref  0      {cwire}
Cwckr  ckr    0      {cwire}
Cwout  ckdtc  0      {cwire}
""" + "".join(f"Cwd{bit}   d{bit}     0      {{cwire}}\n" for bit in range(10))


def code_sweep(codes, table, held=True):
    """Control lines that run each code and write its delay, as the dtc bench does.

    A held code is static from the start and read at the second reference edge, so
    the ramp starts from what the reset left of the cycle before. Otherwise the
    first edge from the DC operating point is read. Each run stops once ckdtc
    has risen at the edge read; a code with no edge within the reference's 2 ns
    high phase fails its measure and leaves an empty delay, which the table
    reader rejects. Needs half and edge set.
    """
    if held:
        edge, stop, tran = HELD_EDGE, f"stop when time > {HELD_START} when v(ckdtc) > $&edge", \
            f"tran 1p {HELD_STOP}"
    else:
        edge, stop, tran = 1, "stop when v(ckdtc) > $&edge", "tran 1p 2n"
    return [
        "foreach c " + " ".join(str(code) for code in codes),
        "  alterparam code = $c",
        "  reset",
        f"  {stop}",
        f"  {tran}",
        "  delete all",
        f"  meas tran tin when v(refin)=half rise={edge}",
        f"  meas tran tout when v(ckdtc)=half rise={edge}",
        "  let delay = 1e12*(tout-tin)",
        f'  echo "$c,$&delay" >> {table}',
        "  destroy all",
        "end",
    ]


def control(codes, table, held=True):
    lines = [".control", "let half = vsup/2", "let edge = 0.9*vsup", f'echo "code,delay_ps" > {table}',
             *code_sweep(codes, table, held), ".endc"]
    return "\n".join(lines) + "\n"


def write_deck(path, header, netlist, codes, table, held=True):
    text = ("dtc mismatch run: code-to-delay table with threshold offsets\n\n"
            f".include {header}\n.include {netlist}\n\n" + FIXTURE + "\n"
            + control(codes, table, held) + "\n.end\n")
    Path(path).write_text(text)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run_ngspice(deck, folder):
    log = Path(folder) / (Path(deck).stem + ".log")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0 or FAILED.search(result.stdout):
        raise MonteCarloError(f"ngspice failed on {deck}, see {log}")
    if "Simulation executed from .control section" not in result.stdout:
        raise MonteCarloError(f"ngspice stopped before the end of {deck}, see {log}")
    return result.stdout


def simulate(folder, header, netlist_text, name, codes, offsets=None, held=True):
    netlist = Path(folder) / f"{name}.cells.spice"
    if offsets is None:
        netlist.write_text(netlist_text)
    else:
        netlist.write_text(with_offsets(netlist_text, offsets))
    table = f"{name}.csv"
    deck = Path(folder) / f"{name}.sp"
    write_deck(deck, header, netlist, codes, table, held)
    run_ngspice(deck, folder)
    measured = dtc_measure.read_table(Path(folder) / table)
    if list(measured[0]) != list(codes):
        raise MonteCarloError(f"{table} holds other codes than were run")
    return measured


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except KeyError as missing:
        print(f"dtc_mc: {missing} is not set", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"dtc_mc: {error}", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    try:
        names = device_names(netlist_text)
        _, nominal = simulate(folder, header, netlist_text, "dtc_mc_nominal", [0, 511, dtc_measure.FULL_CODE])
        codes = sample_codes(last_needed_code(nominal[0], nominal[-1]))
        print(f"dtc_mc: {corner}, {len(names)} devices, {len(codes)} codes from 0 to {codes[-1]}, "
              f"sigma {1e3 * SIGMA_V:g} mV", file=sys.stderr)

        def one_seed(seed):
            offsets = draw_offsets(names, seed)
            seed_codes, delays = simulate(folder, header, netlist_text, f"dtc_mc_seed{seed}", codes, offsets)
            return dtc_measure.inl_ps(seed_codes, delays)

        # The seeds share nothing, so they run side by side; each keeps its own seeded draw.
        with ThreadPoolExecutor(workers.bench_workers(WORKERS)) as pool:
            inl = dict(zip(SEEDS, pool.map(one_seed, SEEDS)))
        for seed, value in inl.items():
            print(f"dtc_mc: seed {seed} inl {value:.3f} ps", file=sys.stderr)

        seed, value = dtc_measure.worst(inl)
    except (MonteCarloError, dtc_measure.TableError) as error:
        print(f"dtc_mc: {error}", file=sys.stderr)
        return 1

    print(f"dtc_mc: worst seed {seed} (dtc_mc_seed{seed}.csv)", file=sys.stderr)
    print(f"inl_ps = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
