# -----------------------------------------------------------------------------
# spicerun.py  ngspice runs of the command benches
# -----------------------------------------------------------------------------
"""Deck assembly, ngspice runs and bench reruns for the loop and model benches."""

import csv
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

import measure

FATAL = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"no such command|unable to open|undefined parameter|too (few|many) parameters|failed to load",
                   re.I | re.M)
FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$", re.M)
PARENTS = ("divider.sp", "pll_core.sp")
CORE_PINS = ([f"cb{i}" for i in range(7)] + [f"fb{i}" for i in range(10)]
             + [f"p{i}" for i in range(4)] + [f"d{i}" for i in range(10)])
SEARCH_NS, BAND_NS, SEARCH_SETTLE_NS = 9.0, 6.0, 3.0
STEPS_PER_PERIOD = 50

# The ring and the band switches' bottom plates start from these values (uic),
# because the operating point of a ring has no solution to start from.
DCO_START = "\n".join([
    ".ic v(xcore.ring)=0 v(xcore.xdco.n2)={vdd} v(xcore.xdco.n3)=0",
    ".ic " + " ".join(f"v(xcore.xdco.{node})={{vdd}}" for node in
                      ("p0", "p1", "p2", "p3", "p4a", "p4b", "p4c", "p5a", "p5b", "p5c", "p6a", "p6b", "p6c")),
])


class SimulationError(RuntimeError):
    pass


def static_sources(codes, pins):
    """Each pin held at its level (0 or 1) through 1 kOhm, as the logic's outputs drive it."""
    return "\n".join(f"v_{pin} {pin}_s 0 {{vdd*{codes[pin]}}}\nr_{pin} {pin}_s {pin} {{1k*kres}}" for pin in pins)


def transient(tstep, stop, vectors):
    """The .tran line and the control block writing the wave.txt that Run.simulate reads."""
    return f""".tran {tstep:.4g} {stop} 0 {tstep:.4g} uic
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt {vectors}
.endc
"""


class Run:
    """One corner's run folder with the header and cell netlist from signoff."""

    integration = "method=trap"
    steps_per_period = STEPS_PER_PERIOD

    def __init__(self, root, header, netlist, folder, corner, vdd):
        self.root, self.header, self.netlist = Path(root), Path(header), Path(netlist)
        self.base, self.corner, self.vdd = Path(folder), corner, vdd
        self._figures = {}

    @classmethod
    def from_environment(cls, root):
        try:
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
            folder, corner = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"]
            vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SystemExit(f"spicerun: {missing} is not set; run through 'signoff sim'") from None
        for path in (header, netlist):
            if not Path(path).is_file():
                raise SystemExit(f"spicerun: {path} is missing")
        return cls(root, header, netlist, folder, corner, vdd)

    def folder(self, name):
        path = self.base / name
        path.mkdir(parents=True, exist_ok=True)
        return path

    def ngspice(self, folder, deck, name):
        """Runs one deck; returns its log text; raises on any sign of a failed run."""
        (folder / f"{name}.sp").write_text(deck)
        with open(folder / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, check=False)
        return self._checked(folder, name, done.returncode)

    @staticmethod
    def _checked(folder, name, returncode):
        text = (folder / f"{name}.log").read_text(errors="replace")
        bad = [match.group(0).strip() for match in FATAL.finditer(text)]
        if returncode != 0 or bad:
            raise SimulationError(f"ngspice {folder / name}.sp failed (exit {returncode}): "
                                  f"{'; '.join(bad[:3])}")
        return text

    def simulate(self, folder, deck, name, stop_s=None):
        """Runs a transient deck that writes wave.txt and reads it back, checking it reached its end."""
        wave_file = folder / "wave.txt"
        if wave_file.exists():
            wave_file.unlink()
        self.ngspice(folder, deck, name)
        written = re.search(r"^\s*wrdata\s+wave\.txt\s+(.+)$", deck, re.M)
        if not written:
            raise SimulationError("the deck writes no wave.txt")
        wave = measure.read_wrdata(wave_file, written.group(1).split())
        stop = stop_s if stop_s is not None else _stop_time(deck)
        if wave["time"][-1] < stop * (1 - 1e-6):
            raise SimulationError(f"{folder / name}.sp stopped at {wave['time'][-1]:.4g} s of {stop:.4g} s")
        return wave

    def bench_deck(self, bench):
        """A deck bench of benches/, with this corner's header and netlist in place of its includes."""
        lines = (self.root / "benches" / f"{bench}.sp").read_text().splitlines()
        body = [line for line in lines[1:]
                if not re.match(r"\s*\.(include|inc|lib)\b", line, re.I) and not re.match(r"\s*\.end\s*$", line, re.I)]
        parents = [f'.include "{self.root / "spice" / name}"' for name in PARENTS if name != "pll_core.sp"]
        return "\n".join([f"* {bench} bench rerun at {self.corner}", f'.include "{self.header}"',
                          f'.include "{self.netlist}"', *parents, *body, ".end", ""])

    def rerun(self, bench):
        """Reruns a deck bench at this corner once; returns its folder and printed figures."""
        if bench not in self._figures:
            folder = self.folder(f"bench_{bench}")
            text = self.ngspice(folder, self.bench_deck(bench), bench)
            figures = {}
            for name, value in FIGURE.findall(text):
                try:
                    figures[name] = float(value)
                except ValueError:
                    continue
            self._figures[bench] = (folder, figures)
        return self._figures[bench]

    def bench_figure(self, bench, name):
        folder, figures = self.rerun(bench)
        if name not in figures:
            raise SimulationError(f"bench {bench} printed no {name}; see {folder}")
        return figures[name]

    def bench_table(self, bench, file_name):
        folder, _ = self.rerun(bench)
        path = folder / file_name
        if not path.is_file():
            raise SimulationError(f"bench {bench} wrote no {file_name} in {folder}")
        return read_table(path)

    def core_deck(self, title, tref0_ns, drive="", reference=None):
        """Title, models, cells, supply, reference and the loaded core; drive goes ahead of the core.

        reference, when given, is the source line that replaces the 250 MHz pulse on refsrc.
        """
        if reference is None:
            reference = f"vref refsrc 0 pulse(0 {{vdd}} {tref0_ns:.6f}n 100p 100p 1.9n 4n)"
        return f"""* {title}
.include "{self.header}"
.include "{self.netlist}"
.include "{self.root / 'spice' / 'divider.sp'}"
.include "{self.root / 'spice' / 'pll_core.sp'}"
.options {self.integration}

* supply and reference
vsup vdd 0 {{vdd}}
{reference}
rref refsrc refin {{200*kres}}
{drive}
* analog core
xcore refin {" ".join(CORE_PINS)} ckout ckr div bb vdd 0 pll_core
cl_ckout ckout 0 {{30f*kcap}}
cl_ckr ckr 0 {{1f*kcap}}
cl_bb bb 0 {{0.5f*kcap}}
cl_div div 0 {{0.5f*kcap}}
"""

    def open_loop_frequency(self, cb, fb, name, tstep, stop_ns=SEARCH_NS):
        """ckout frequency of the core at static codes, with the loop's own loading."""
        folder = self.folder(f"search_{name}")
        codes = {**bits("cb", cb, 7), **bits("fb", fb, 10), **bits("p", 9, 4), **bits("d", 512, 10)}
        sources = static_sources(codes, CORE_PINS)
        deck = self.core_deck(f"open-loop core at cb {cb} fb {fb}", 1.0, sources) + f"""{DCO_START}
{transient(tstep, f"{stop_ns}n", "v(ckout)")}.end
"""
        wave = self.simulate(folder, deck, "search")
        rises = measure.crossings(wave["time"], wave["v(ckout)"], self.vdd / 2, "rise")
        rises = rises[rises > SEARCH_SETTLE_NS * 1e-9]
        if len(rises) < 5:
            raise SimulationError(f"the core at cb {cb} fb {fb} gave {len(rises)} edges; see {folder}")
        return (len(rises) - 1) / (rises[-1] - rises[0])

    def dco_search(self, f_target):
        """Band by bisection at mid fine code, then the fine code, on the core with its own loading.

        The runs take the loop's own time step: the ring's simulated frequency moves by some
        700 ppm between 2 ps and 3.1 ps steps, far more than the loop can pull in.
        """
        tstep = 1 / (self.steps_per_period * f_target)

        def at_mid(band):
            return self.open_loop_frequency(band, 512, f"band{band}", tstep, BAND_NS)

        # The end bands are not run: at ff band 127 is near 16 GHz, past what the time step
        # and the divider follow, and the dco bench's rows hold the target inside them.
        low, high = 0, 127
        f_low = f_high = None
        while high - low > 1:
            middle = (low + high) // 2
            f_middle = at_mid(middle)
            if f_middle <= f_target:
                low, f_low = middle, f_middle
            else:
                high, f_high = middle, f_middle
        if f_low is None or f_high is None:
            raise SimulationError(f"the target {f_target / 1e9:.3f} GHz lies beyond band {low if f_low is None else high}")
        cb = low if f_target - f_low <= f_high - f_target else high
        print(f"loop: band {low} {f_low / 1e9:.4f} GHz, band {high} {f_high / 1e9:.4f} GHz at fine code 512")

        fine = (384, 640)
        f_fine = [self.open_loop_frequency(cb, code, f"fine{code}", tstep) for code in fine]
        kdco = (f_fine[1] - f_fine[0]) / (fine[1] - fine[0])
        if kdco <= 0:
            raise SimulationError(f"the DCO falls with the fine code in band {cb}")
        fb = fine[0] + (f_target - f_fine[0]) / kdco
        check = min(1023, max(0, round(fb)))
        f_check = self.open_loop_frequency(cb, check, f"fine{check}", tstep)
        fb = check + (f_target - f_check) / kdco
        if not 8 <= fb <= 1015:
            raise SimulationError(f"the target lies outside band {cb}'s fine range (fb {fb:.1f})")
        print(f"loop: band {cb}: {f_fine[0] / 1e9:.5f} GHz at fb {fine[0]}, {f_fine[1] / 1e9:.5f} GHz at fb "
              f"{fine[1]}, {f_check / 1e9:.5f} GHz at fb {check}")
        return cb, fb, kdco

    def dtc_delays(self, codes, name):
        """Delay from the reference pin to ckdtc at each code, in s, from the dtc bench's circuit.

        The dtc bench's deck runs with its own sweep replaced by the given codes, so the loop
        pays for a few codes instead of the bench's 262.
        """
        codes = [int(code) for code in codes]
        if not codes or any(not 0 <= code <= 1023 for code in codes):
            raise SimulationError(f"DTC codes out of range: {codes}")
        folder = self.folder(f"dtc_{name}")
        deck = self.bench_deck("dtc")
        body = deck[:deck.index(".control")]
        deck = body + f""".control
let half = vsup/2
echo "code,delay_ps" > dtc_codes.csv
foreach code {" ".join(str(code) for code in codes)}
  alterparam code = $code
  reset
  tran 1p 1.8n
  meas tran tin when v(refin)=half rise=1
  meas tran tout when v(ckdtc)=half rise=1
  let delay = 1e12*(tout-tin)
  echo "$code,$&delay" >> dtc_codes.csv
  destroy all
end
.endc
.end
"""
        self.ngspice(folder, deck, "dtc_codes")
        table = read_table(folder / "dtc_codes.csv")
        measured = dict(zip(table["code"].astype(int).tolist(), table["delay_ps"] * 1e-12))
        if sorted(measured) != sorted(set(codes)) or len(table["code"]) != len(codes):
            raise SimulationError(f"the DTC run in {folder} did not give every code")
        return measured

    @staticmethod
    def child_seconds():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime


def _stop_time(deck):
    match = re.search(r"^\.tran\s+\S+\s+(\S+)", deck, re.M)
    if not match:
        raise SimulationError("the deck has no .tran line")
    return spice_number(match.group(1))


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def read_table(path):
    """A CSV table with a header line, as a dict of float columns."""
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3:
        raise SimulationError(f"{path} holds fewer than two rows")
    names = [name.strip() for name in rows[0]]
    try:
        data = np.array([[float(cell) for cell in row] for row in rows[1:] if row], dtype=float)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} has ragged or non-finite rows")
    return {name: data[:, index] for index, name in enumerate(names)}


def dtc_gain(table, period):
    """DTC codes per DCO period from the benched code-to-delay line."""
    codes, delays = table["code"], table["delay_ps"] * 1e-12
    slope = np.polyfit(codes, delays, 1)[0]
    if slope <= 0:
        raise SimulationError(f"the DTC delay falls with code ({slope * 1e12:.4f} ps per code)")
    return period / slope


def bits(name, value, width):
    return {f"{name}{index}": (value >> index) & 1 for index in range(width)}


def write_record(path, ref_edges, skews, zero_skew):
    with open(path, "w") as handle:
        handle.write("cycle,t_ref_ns,skew_ps,error_ps\n")
        for cycle, (edge, skew) in enumerate(zip(ref_edges, skews)):
            handle.write(f"{cycle},{edge * 1e9:.6f},{skew * 1e12:.4f},{(skew - zero_skew) * 1e12:.4f}\n")
