#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# budget.py  Noise budget of the bang-bang loop
# -----------------------------------------------------------------------------
"""Random jitter at 6.4 GHz from simulated device noise and sensitivities.

Every figure here is an estimate: ngspice has no periodic noise analysis and its
devices are silent in transient, so the ring is described by its impulse
sensitivity and by `.noise` at frozen points of its cycle, and the edge blocks by
`.noise` and their slope at the threshold. The device noise is BSIM-CMG's default
model, because the ASAP7 cards carry no noise parameters.
"""

import argparse
import json
import math
import os
import re
import shutil
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import spicerun  # noqa: E402

F_REF = 250e6
F_TARGET = 6.4e9
LATENCY = 2
BAND_LOW, BAND_HIGH = 10e3, 100e6

# Ring runs
SEARCH_NS, SEARCH_SETTLE_NS = 3.5, 1.5
KICK_PHASES = 16
KICK_SPACING = 5
KICK_SKIP = 2
KICK_SETTLE_NS = 6.0
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 2e-12
ISF_STEP = 1e-12
BIAS_POINTS = 24
NOISE_FREQS = (1e4, 1e5, 1e6, 1e7, 1e8, 1e9)
RING_NODES = ("ring", "xdco.n2", "xdco.n3")

# Edge blocks
DTC_FULL_CODE = 1023
FLICKER_SCALE = 10
STRETCH_RJ = 3.5e-12

SOURCES = ("dco", "bb", "dtc", "edges", "dtc_quant")
TRIM_BLOCK = 64
KEYS = ("ring_c_s", "ring_flicker_hz", "ring_l1m_dbc", "dtc_sigma_s", "refrx_sigma_s", "div_sigma_s",
        "det_sigma_s", "dtc_lsb_s", "f_dco_hz")


class BudgetError(ValueError):
    pass


class LoopCollapse(BudgetError):
    """The loop gain is too low for the ring: sigma_t runs away."""


# -----------------------------------------------------------------------------
# Ring decks
# -----------------------------------------------------------------------------

def _code_sources(cb, fb):
    codes = {**spicerun.bits("cb", cb, 7), **spicerun.bits("fb", fb, 10)}
    return "\n".join(f"v_{pin} {pin}_s 0 {{vdd*{level}}}\nr_{pin} {pin}_s {pin} {{1k*kres}}"
                     for pin, level in codes.items())


def ring_deck(run, title, cb, fb, body):
    """The ring with its buffer and the codes through 1 kOhm.

    The divider on ckd is its first cell's clock-gate load (1.5 fF), as in the DCO bench:
    the buffer isolates the ring from it, and the whole divider would double the CPU time
    of every ring run.
    """
    cb_pins = " ".join(f"cb{i}" for i in range(7))
    fb_pins = " ".join(f"fb{i}" for i in range(10))
    return f"""* {title}
.include "{run.header}"
.include "{run.netlist}"
.options method=trap

* supply and codes
vsup vdd 0 {{vdd}}
{_code_sources(cb, fb)}

* ring and its loads
xdco {cb_pins} {fb_pins} ring vdd 0 dco
xoutbuf ring ckout ckd vdd 0 outbuf
cl_ckd ckd 0 {{1.5f*kcap}}
cw_ring ring 0 {{cwire}}
cw_ckd ckd 0 {{cwire}}
cl_ckout ckout 0 {{30f*kcap}}
{body}
.end
"""


RING_START = """.ic v(ring)=0 v(xdco.n2)={vdd} v(xdco.n3)=0
.ic """ + " ".join(f"v(xdco.{node})={{vdd}}" for node in
                   ("p0", "p1", "p2", "p3", "p4a", "p4b", "p4c", "p5a", "p5b", "p5c", "p6a", "p6b", "p6c"))


def _transient(tstep, stop, vectors):
    return f"""{RING_START}
.tran {tstep:.4g} {stop:.6g} 0 {tstep:.4g} uic
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt {" ".join(vectors)}
.endc"""


def ring_frequency(run, cb, fb):
    folder = run.folder(f"ring_search/cb{cb}_fb{fb}")
    tstep = 1 / (spicerun.STEPS_PER_PERIOD * F_TARGET)
    deck = ring_deck(run, f"ring at cb {cb} fb {fb}", cb, fb, _transient(tstep, SEARCH_NS * 1e-9, ["v(ring)"]))
    wave = run.simulate(folder, deck, "ring")
    rises = measure.crossings(wave["time"], wave["v(ring)"], run.vdd / 2, "rise")
    rises = rises[rises > SEARCH_SETTLE_NS * 1e-9]
    if len(rises) < 3:
        raise spicerun.SimulationError(f"the ring at cb {cb} fb {fb} gave {len(rises)} edges; see {folder}")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def ring_search(run, f_target=F_TARGET):
    """Band from a secant search on the period at fine code 512, then the nearest whole fine code.

    The period of the ring falls close to linearly with the band code, so two runs and two
    corrections land on the band; a full bisection would take seven runs.
    """
    tried = {band: ring_frequency(run, band, 512) for band in (64, 120)}
    for _ in range(3):
        (band_a, f_a), (band_b, f_b) = sorted(tried.items(), key=lambda item: abs(1 / item[1] - 1 / f_target))[:2]
        slope = (1 / f_b - 1 / f_a) / (band_b - band_a)
        if slope >= 0:
            raise spicerun.SimulationError(f"the ring period does not fall with the band code near band {band_a}")
        guess = min(126, max(1, round(band_a + (1 / f_target - 1 / f_a) / slope)))
        if guess in tried:
            break
        tried[guess] = ring_frequency(run, guess, 512)
    cb = min(tried, key=lambda band: abs(tried[band] - f_target))

    f_384, f_640 = ring_frequency(run, cb, 384), ring_frequency(run, cb, 640)
    kdco = (f_640 - f_384) / 256
    if kdco <= 0:
        raise spicerun.SimulationError(f"the ring falls with the fine code in band {cb}")
    fb = round(384 + (f_target - f_384) / kdco)
    if not 8 <= fb <= 1015:
        raise spicerun.SimulationError(f"{f_target / 1e9:.2f} GHz lies outside band {cb}'s fine range (fb {fb})")
    return cb, fb, kdco


# -----------------------------------------------------------------------------
# Impulse sensitivity
# -----------------------------------------------------------------------------

def kick_plan(period, phases=KICK_PHASES, nodes=len(RING_NODES)):
    """Kick times and nodes: each node in turn, phases spread over the cycle, KICK_SPACING cycles apart."""
    start = KICK_SETTLE_NS * 1e-9
    plan = []
    for index in range(phases * nodes):
        node = index % nodes
        phase = ((index // nodes) + 0.5 + node / nodes) / phases
        plan.append((start + (index * KICK_SPACING + phase) * period, node))
    return plan


def kick_source(times, charge=KICK_CHARGE, width=KICK_WIDTH):
    """PWL points of triangular current kicks of the given charge."""
    peak = 2 * charge / width
    points = ["0 0"]
    for t in times:
        points += [f"{t - width / 2:.6e} 0", f"{t:.6e} {peak:.6e}", f"{t + width / 2:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def kick_steps(edges, kick_times, skip=KICK_SKIP):
    """Edge-time step caused by each kick, from one least-squares fit of the whole edge record.

    The edges follow t0 + n*T plus one step per kick, with a small quadratic term for what
    is left of the band plates' start-up drift (time constant 1.15 ns). Edges within `skip`
    cycles after a kick are left out, because the ring's amplitude is still settling there,
    and every kick must keep two edges before the next, so that the period is seen in each.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kick_times, dtype=float)
    if len(edges) < 4 or len(kicks) == 0:
        raise BudgetError("too few edges or kicks for a fit")
    period = np.median(np.diff(edges))
    index = np.arange(len(edges))
    keep = np.ones(len(edges), bool)
    columns = [np.ones(len(edges)), index.astype(float), (index / len(edges)) ** 2]
    for kick in kicks:
        after = edges > kick
        if not np.any(after) or after.sum() <= skip:
            raise BudgetError(f"no settled edge after the kick at {kick:.4e} s")
        keep &= ~(after & (edges < kick + skip * period + period / 2))
        columns.append(after.astype(float))
    matrix = np.column_stack(columns)[keep]
    for number, kick in enumerate(kicks):
        window = edges[keep] > kick
        if number + 1 < len(kicks):
            window &= edges[keep] < kicks[number + 1]
        if window.sum() < 2:
            raise BudgetError(f"kick {number} keeps fewer than two settled edges before the next kick")
    solution, *_ = np.linalg.lstsq(matrix, edges[keep], rcond=None)
    return solution[3:], solution[1]


def ring_isf(run, cb, fb, period):
    """Edge shift per unit charge against cycle phase, per ring node, from one transient."""
    folder = run.folder("ring_isf")
    plan = kick_plan(period)
    stop = plan[-1][0] + (KICK_SPACING + 2) * period
    sources = "\n".join(f"ik{node} 0 {name} {kick_source([t for t, n in plan if n == node])}"
                        for node, name in enumerate(RING_NODES))
    vectors = [f"v({name})" for name in RING_NODES]
    deck = ring_deck(run, f"ring impulse sensitivity at cb {cb} fb {fb}", cb, fb,
                     sources + "\n" + _transient(ISF_STEP, stop, vectors))
    wave = run.simulate(folder, deck, "isf")
    rises = measure.crossings(wave["time"], wave["v(ring)"], run.vdd / 2, "rise")
    rises = rises[rises > (KICK_SETTLE_NS - 2.0) * 1e-9]
    kick_times = [t for t, _ in plan]
    steps, fitted_period = kick_steps(rises, kick_times)
    phases = np.array([((t - rises[rises < t][-1]) / fitted_period) % 1.0 for t in kick_times])
    nodes = np.array([n for _, n in plan])

    # bias points of one undisturbed cycle before the first kick
    first = rises[rises < kick_times[0] - fitted_period]
    if len(first) < 1:
        raise BudgetError("no undisturbed cycle before the first kick")
    sample_phases = np.arange(BIAS_POINTS) / BIAS_POINTS

    def bias_at(phases):
        times = first[-1] - fitted_period + phases * fitted_period
        return np.array([[np.interp(t, wave["time"], wave[vector]) for vector in vectors] for t in times])

    return {"phase": phases, "node": nodes, "h_s_per_c": steps / KICK_CHARGE, "period": fitted_period,
            "bias_phase": sample_phases, "bias": bias_at(sample_phases),
            "moved_phase": sample_phases + MOVE_STEP / BIAS_POINTS,
            "moved_bias": bias_at(sample_phases + MOVE_STEP / BIAS_POINTS)}


# -----------------------------------------------------------------------------
# Ring device noise at frozen points of the cycle
# -----------------------------------------------------------------------------

NOISE_PARTS = ("1overf", "corl", "id", "igb", "igbd", "igbs", "igd", "igs", "rd", "rg", "rs", "thermal")


def ring_noise_deck(run, cb, fb, bias):
    """The ring's nodes held at each bias point; the current noise into each held node.

    The holding sources are read through unit transresistances, because `.noise` takes a
    voltage as its output.
    """
    holds = "\n".join(f"vh{k} {name} 0 dc 0 ac 1\nhs{k} sense{k} 0 vh{k} 1" for k, name in enumerate(RING_NODES))
    start, stop = min(NOISE_FREQS), max(NOISE_FREQS)
    decades = round(math.log10(stop / start))
    lines = ["set filetype=ascii"]
    for point, levels in enumerate(bias):
        lines += [f"alter vh{k} dc = {level:.6f}" for k, level in enumerate(levels)]
        for k in range(len(RING_NODES)):
            lines += [f"noise v(sense{k}) vh{k} dec 1 {start:g} {stop:g} 1",
                      "setplot noise1", f"write noise_{point}_{k}.raw", "destroy all"]
    lines.append(f"echo ring noise points done {len(bias) * len(RING_NODES) * decades}")
    body = f"{holds}\n.control\n" + "\n".join(lines) + "\n.endc"
    return ring_deck(run, f"ring noise at frozen points, cb {cb} fb {fb}", cb, fb, body)


def read_ascii_raw(path):
    """Real vectors of an ngspice ASCII raw file, as {name: array}."""
    text = Path(path).read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in text if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in text if line.startswith("No. Points:")).split(":")[1])
        start = text.index("Variables:") + 1
        names = [text[start + i].split()[1] for i in range(count)]
        values = text.index("Values:") + 1
        numbers = " ".join(text[values:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise BudgetError(f"{path}: not an ngspice ASCII raw file ({error})") from None
    # every point is its index, then one value for each vector
    if len(numbers) != points * (count + 1):
        raise BudgetError(f"{path}: {len(numbers)} numbers for {points} points of {count} vectors")
    try:
        table = np.array([float(word.split(",")[0]) for word in numbers]).reshape(points, count + 1)
    except ValueError as error:
        raise BudgetError(f"{path}: {error}") from None
    return {name: table[:, column + 1] for column, name in enumerate(names)}


# The ring's devices give at most 2e-10 A/sqrt(Hz) from 10 kHz up in the budget and model runs
# at tt, ss and ff; BSIM-CMG has given a flat 6 A/sqrt(Hz) from one device at one frozen point.
DENSITY_REACH = 1e-8

# A frozen point where the noise model fails is moved a quarter of a step later in the cycle
MOVE_STEP = 0.25


def fit_white_flicker(freqs, density):
    """White level W and flicker coefficient F of W + F/f from a current-noise density in A/sqrt(Hz)."""
    freqs = np.asarray(freqs, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if np.any(~np.isfinite(power)):
        raise BudgetError("non-finite noise density")
    weight = 1 / np.maximum(power, 1e-60)
    matrix = np.column_stack([np.ones_like(freqs), 1 / freqs]) * weight[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, power * weight, rcond=None)
    return max(white, 0.0), max(flicker, 0.0)


def device_densities(folder, points, nodes=len(RING_NODES)):
    """Each device's current-noise density into each held node at each point.

    Yields (path, point, node, frequencies, device, density) from noise_<point>_<node>.raw,
    leaving out the total and each device's named parts.
    """
    for point in range(points):
        for k in range(nodes):
            path = folder / f"noise_{point}_{k}.raw"
            if not path.is_file():
                raise BudgetError(f"{path} is missing")
            vectors = read_ascii_raw(path)
            freqs = vectors.get("frequency")
            if freqs is None or "onoise_spectrum" not in vectors:
                raise BudgetError(f"{path} holds no noise spectrum")
            for name, density in vectors.items():
                if not name.startswith("onoise_") or name == "onoise_spectrum":
                    continue
                device = name[len("onoise_"):]
                if device.rsplit("_", 1)[-1] in NOISE_PARTS:
                    continue
                yield path, point, k, freqs, device, density


def failed_points(folder, points, nodes=len(RING_NODES)):
    """Bias points at which some device gives more than DENSITY_REACH into a held node."""
    return sorted({point for _, point, _, _, _, density in device_densities(folder, points, nodes)
                   if float(np.max(np.abs(density))) > DENSITY_REACH})


def moved_points(isf, failed):
    """The ISF record with each failed bias point replaced by its moved one."""
    moved = dict(isf)
    moved["bias"] = np.array(isf["bias"], dtype=float)
    moved["bias_phase"] = np.array(isf["bias_phase"], dtype=float)
    for point in failed:
        moved["bias"][point] = isf["moved_bias"][point]
        moved["bias_phase"][point] = isf["moved_phase"][point]
    return moved


def device_noise(folder, points, nodes=len(RING_NODES)):
    """White and flicker amplitudes of every device into every held node at every point.

    Returns {device: (white[points, nodes], flicker[points, nodes])} in A/sqrt(Hz) and
    A*sqrt(Hz/Hz) (the square root of the 1/f coefficient).
    """
    table = {}
    for path, point, k, freqs, device, density in device_densities(folder, points, nodes):
        peak = float(np.max(np.abs(density)))
        if peak > DENSITY_REACH:
            raise BudgetError(f"{path}: {device} gives {peak:.3g} A/sqrt(Hz) into the held node, beyond "
                              f"any device of the ring ({DENSITY_REACH:g}); the device noise model failed "
                              "at this bias point")
        white, flicker = fit_white_flicker(freqs, density)
        entry = table.setdefault(device, (np.zeros((points, nodes)), np.zeros((points, nodes))))
        entry[0][point, k] = math.sqrt(white)
        entry[1][point, k] = math.sqrt(flicker)
    if not table:
        raise BudgetError(f"no device noise in {folder}")
    return table


def ring_constants(isf, noise):
    """White-FM constant c (s) and flicker-FM coefficient K (1/f coefficient of dx/dt).

    Each device is one independent source, which reaches the three held nodes
    coherently; the sensitivity h_k of each node is interpolated onto the bias points.
    """
    phases = isf["bias_phase"]
    h = np.zeros((len(phases), len(RING_NODES)))
    for k in range(len(RING_NODES)):
        mine = isf["node"] == k
        if mine.sum() < 4:
            raise BudgetError(f"fewer than four kicks on node {RING_NODES[k]}")
        h[:, k] = np.interp(phases, isf["phase"][mine], isf["h_s_per_c"][mine], period=1.0)
    c = 0.0
    k_flicker = 0.0
    for white, flicker in noise.values():
        c += 0.5 * np.mean(np.sum(h * white, axis=1) ** 2)
        k_flicker += np.mean(np.sum(h * flicker, axis=1)) ** 2
    return c, k_flicker


def jitter_constant(edges, lags=(1, 2, 4, 8, 16)):
    """White-FM constant c (s) of an edge record: var(t[n+k] - t[n] - k*T) = c*k*T."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 4 * max(lags) or np.any(~np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise BudgetError("the edge record is too short, not finite or not increasing")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    spans = np.array([lag * period for lag in lags])
    variances = np.array([np.var(edges[lag:] - edges[:-lag] - lag * period) for lag in lags])
    return float(np.sum(spans * variances) / np.sum(spans ** 2))


def phase_noise_dbc(c, k_flicker, f_dco, offset):
    """L(offset) of a free-running oscillator with white-FM constant c and flicker-FM K."""
    return 10 * math.log10(f_dco ** 2 * (c / offset ** 2 + k_flicker / (2 * offset ** 3)))


def sparse_noise_log(log, folder):
    """A `.noise` run must use the default sparse solver, because KLU breaks it."""
    if "Using SPARSE" not in log or re.search(r"Using KLU", log):
        raise spicerun.SimulationError(f"the noise run in {folder} did not use the sparse solver")
    return log


def ring_sources(run):
    """Ring near 6.4 GHz at this corner: codes, frequency, c, flicker corner and L(1 MHz)."""
    cb, fb, kdco = ring_search(run)
    f_dco = ring_frequency(run, cb, fb)
    isf = ring_isf(run, cb, fb, 1 / f_dco)
    folder = run.folder("ring_noise")
    for stale in folder.glob("noise_*.raw"):
        stale.unlink()
    log = sparse_noise_log(run.ngspice(folder, ring_noise_deck(run, cb, fb, isf["bias"]), "noise"), folder)
    if "ring noise points done" not in log:
        raise spicerun.SimulationError(f"the ring noise run did not reach its end; see {folder}")

    # A point where BSIM-CMG's noise model fails is run once more a quarter step later
    failed = failed_points(folder, len(isf["bias"]))
    if failed:
        isf = moved_points(isf, failed)
        again = run.folder("ring_noise_moved")
        for stale in again.glob("noise_*.raw"):
            stale.unlink()
        log = sparse_noise_log(run.ngspice(again, ring_noise_deck(run, cb, fb, isf["bias"][failed]), "noise"),
                               again)
        if "ring noise points done" not in log:
            raise spicerun.SimulationError(f"the moved ring noise run did not reach its end; see {again}")
        for index, point in enumerate(failed):
            for k in range(len(RING_NODES)):
                shutil.copyfile(again / f"noise_{index}_{k}.raw", folder / f"noise_{point}_{k}.raw")
    noise = device_noise(folder, len(isf["bias"]))
    c, k_flicker = ring_constants(isf, noise)
    return {"cb": cb, "fb": fb, "kdco_hz": kdco, "f_dco_hz": f_dco, "ring_c_s": c,
            "ring_flicker_hz": k_flicker / (2 * c), "ring_l1m_dbc": phase_noise_dbc(c, k_flicker, f_dco, 1e6),
            "isf_peak_s_per_c": float(np.max(np.abs(isf["h_s_per_c"]))), "ring_moved_points": failed}


# -----------------------------------------------------------------------------
# Edge blocks: reference receiver, DTC, divider and detector
# -----------------------------------------------------------------------------
#
# One transient of the whole core at static codes (ring near 6.4 GHz, DTC at full
# code) gives the edge path of each block. Each path node is then frozen with every
# other path node at the instant it crosses vdd/2, and `.noise` gives the current noise
# W + F/f into it and the drive current I. A white current integrated over the edge's
# window tau = (vdd/2)/slope moves the crossing by sqrt(W*tau/2)/I rms, and its flicker
# moves every edge alike by (tau/I)^2*F/f.

EDGE_PATHS = {
    "refrx": ("refin", "xcore.xrefrx.mid", "xcore.ckref"),
    "dtc": ("xcore.ckref", "xcore.xdtc.ckb", "xcore.xdtc.ramp", "xcore.xdtc.mid", "xcore.ckdtc"),
    "div": ("xcore.ring", "xcore.xoutbuf.od1", "xcore.ckd",
            *[node for cell in range(3) for node in
              (f"xcore.xdivider.xcell{cell}.ya", f"xcore.xdivider.xcell{cell}.a", f"xcore.xdivider.xcell{cell}.ab",
               f"xcore.xdivider.ck{cell + 1}")],
            "xcore.xdivider.xcell3.yb", "xcore.xdivider.xcell3.b", "xcore.xdivider.xcell3.mb", "div",
            "xcore.divb"),
}
DETECTOR_NODES = ("xcore.xbbpd.setn", "xcore.xbbpd.rstn")
DETECTOR_FREE = ("xcore.xbbpd.xdiv", "xcore.xbbpd.xbar", "xcore.xbbpd.tail")
HELD_RING = ("xcore.ring", "xcore.xdco.n2", "xcore.xdco.n3")
STAGE_GAP = 60e-12
ADMITTANCE_HZ = 1e9
DETECTOR_WINDOW = 100e-12
# The DTC ramp crosses vdd/2 after the fast stage that it drives has tripped.
STAGE_OVERLAP = 60e-12
EDGE_STEP = 1e-12
EDGE_REF_NS = 1.0
CODE_SWITCH_NS = 4.0
DIVIDER_SETTLE_NS = 2.5
EDGE_STOP_NS = 7.0


def _core_codes(cb, fb, dtc_code, second_code=None, switch_ns=None):
    """Static code sources through 1 kOhm; the DTC code may step once at switch_ns."""
    codes = {**spicerun.bits("cb", cb, 7), **spicerun.bits("fb", fb, 10), **spicerun.bits("p", 9, 4),
             **spicerun.bits("d", dtc_code, 10)}
    later = spicerun.bits("d", second_code, 10) if second_code is not None else {}
    lines = []
    for pin in spicerun.CORE_PINS:
        if pin in later and later[pin] != codes[pin]:
            level = f"pwl(0 {{vdd*{codes[pin]}}} {switch_ns}n {{vdd*{codes[pin]}}} {switch_ns + 0.02}n {{vdd*{later[pin]}}})"
        else:
            level = f"{{vdd*{codes[pin]}}}"
        lines.append(f"v_{pin} {pin}_s 0 {level}\nr_{pin} {pin}_s {pin} {{1k*kres}}")
    return "\n".join(lines)


def edge_nodes():
    nodes = []
    for path in EDGE_PATHS.values():
        nodes += [node for node in path if node not in nodes]
    return nodes + [node for node in (*HELD_RING, *DETECTOR_NODES, "div", "ckr") if node not in nodes]


def _probe(node):
    return f"v({node})"


def edge_transient(run, cb, fb):
    folder = run.folder("edge_transient")
    vectors = [_probe(node) for node in edge_nodes()]
    codes = _core_codes(cb, fb, DTC_FULL_CODE, 0, CODE_SWITCH_NS)
    deck = run.core_deck(f"core at static codes for the edge noise, cb {cb} fb {fb}", EDGE_REF_NS, codes) + f"""{spicerun.DCO_START}
.tran {EDGE_STEP:.4g} {EDGE_STOP_NS}n 0 {EDGE_STEP:.4g} uic
.control
run
write all.raw
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt {" ".join(vectors)}
.endc
.end
"""
    wave = run.simulate(folder, deck, "edges")
    every = read_binary_raw(folder / "all.raw")
    if len(every.get("time", ())) != len(wave["time"]):
        raise BudgetError(f"{folder / 'all.raw'} and wave.txt disagree on their time points")
    return {node: wave[_probe(node)] for node in edge_nodes()} | {"time": wave["time"]}, every


def _crossings(time, values, level):
    both = [(t, "rise") for t in measure.crossings(time, values, level, "rise")]
    both += [(t, "fall") for t in measure.crossings(time, values, level, "fall")]
    return sorted(both)


def chain_after(wave, path, start, level):
    """First crossing of every node of an inverter chain after the edge that starts at `start`."""
    stages = []
    for node in path:
        found = [(t, edge) for t, edge in _crossings(wave["time"], wave[node], level) if t > start]
        if not found:
            raise BudgetError(f"{node} does not switch after {start * 1e9:.3f} ns")
        t, edge = found[0]
        stages.append({"node": node, "time": t, "edge": edge, "slope": _slope(wave, node, t)})
        start = t - STAGE_OVERLAP
    return stages


def _slope(wave, node, t):
    return abs(np.interp(t + 0.5e-12, wave["time"], wave[node]) - np.interp(t - 0.5e-12, wave["time"], wave[node])) / 1e-12


def walk_path(wave, path, last_time, level, gap=STAGE_GAP):
    """Crossing of every active node of a path, walking back from the last node's edge.

    A node with no crossing within `gap` of its downstream edge did not act on this edge
    (a TSPC stage that held its state) and is left out.
    """
    stages = []
    downstream = last_time
    for node in reversed(path):
        found = [(abs(t - downstream), t, edge) for t, edge in _crossings(wave["time"], wave[node], level)
                 if abs(t - downstream) < gap]
        if not found:
            continue
        _, t, edge = min(found)
        stages.append({"node": node, "time": t, "edge": edge, "slope": _slope(wave, node, t)})
        downstream = t
    if len(stages) < 2:
        raise BudgetError(f"the edge path ending at {path[-1]} has fewer than two active stages")
    return stages[::-1]


def read_binary_raw(path):
    """Real vectors of an ngspice binary raw file, as {name: array}."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BudgetError(f"{path}: not an ngspice binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:") + 1
        names = [header[start + i].split()[1] for i in range(count)]
    except (StopIteration, ValueError, IndexError) as error:
        raise BudgetError(f"{path}: unreadable header ({error})") from None
    if any("complex" in line for line in header if line.startswith("Flags:")):
        raise BudgetError(f"{path}: complex data")
    values = np.frombuffer(data, dtype=np.float64, offset=marker + len(b"Binary:\n"))
    if len(values) < points * count:
        raise BudgetError(f"{path}: {len(values)} values for {points} points of {count} vectors")
    table = values[:points * count].reshape(points, count)
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]
    return {name: table[:, column] for column, name in enumerate(names)}


def held_nodes(vectors):
    """Every node of the core that a noise deck holds: all but the supply and the driven source nodes."""
    nodes = []
    for name in vectors:
        if name == "time" or "#" in name or name.startswith("i(") or name in ("vdd", "refsrc", "0"):
            continue
        if name.endswith("_s") and name[:-2] in spicerun.CORE_PINS:
            continue
        nodes.append(name)
    return nodes


def frozen_deck(run, cb, fb, nodes, targets, snapshots, free=(), detector=None):
    """The core with every node held; for each snapshot the noise into one target holder.

    Holding every node makes the operating point trivial (the TSPC cells have none of their
    own), and the current noise into a held node is then exactly its short-circuit noise.
    """
    held = [node for node in nodes if node not in free]
    lines = [f"vh{k} {node} 0 dc 0" for k, node in enumerate(held)]
    lines += [f"hs{k} sense{k} 0 vh{k} 1" for k in sorted(set(targets))]
    if detector is not None:
        set_node, reset_node, _ = detector
        lines.append(f"hdiff detdiff 0 poly(2) vh{held.index(set_node)} vh{held.index(reset_node)} 0 1 -1")
    start, stop = min(NOISE_FREQS), max(NOISE_FREQS)
    control = ["set filetype=ascii"]
    for number, (target, snapshot) in enumerate(zip(targets, snapshots)):
        control += [f"alter vh{k} dc = {snapshot[node]:.6f}" for k, node in enumerate(held)]
        if detector is not None:
            source = held.index(detector[2])
            control += [f"alter vh{source} acmag = 1", f"noise v(detdiff) vh{source} dec 1 {start:g} {stop:g}",
                        "setplot noise1", f"write frozen_{number}.raw", "destroy all"]
            continue
        control += [f"alter vh{target} acmag = 1", "op", f"let drive = i(vh{target})", f"echo drive {number} $&drive",
                    f"ac lin 1 {ADMITTANCE_HZ:g} {ADMITTANCE_HZ:g}", f"let admittance_re = -real(i(vh{target}))",
                    f"let admittance_im = -imag(i(vh{target}))",
                    f"echo admittance {number} $&admittance_re $&admittance_im", "destroy all",
                    f"noise v(sense{target}) vh{target} dec 1 {start:g} {stop:g}",
                    "setplot noise1", f"write frozen_{number}.raw", "destroy all", f"alter vh{target} acmag = 0"]
    control.append("echo frozen points done")
    return (run.core_deck(f"core frozen at points of its edges, cb {cb} fb {fb}", EDGE_REF_NS,
                          _core_codes(cb, fb, DTC_FULL_CODE))
            + "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")


def stage_sigma(white, flicker, conductance, capacitance, slope, vdd):
    """rms edge shift (s) and flicker time coefficient (s^2) of one frozen stage.

    The node integrates its white current noise over the window tau = (vdd/2)/slope
    and leaks it through its own conductance g, so its voltage noise is that of an
    Ornstein-Uhlenbeck process after tau: W/(4gC) * (1 - exp(-2g*tau/C)). With g near
    zero (the DTC ramp) this is the plain random walk W*tau/(2C^2).
    """
    if capacitance <= 0 or slope <= 0:
        raise BudgetError(f"a frozen stage has no capacitance ({capacitance:.3g} F) or no slope")
    window = (vdd / 2) / slope
    rate = max(conductance, 0.0) / capacitance
    if rate * window < 1e-6:
        spread, shift = window / 2, window
    else:
        spread = (1 - math.exp(-2 * rate * window)) / (4 * rate)
        shift = (1 - math.exp(-rate * window)) / rate
    sigma_v = math.sqrt(white * spread) / capacitance
    return sigma_v / slope, (shift / capacitance / slope) ** 2 * flicker


def edge_sources(run, cb, fb):
    """rms time noise per edge of the receiver, the DTC at full code, the divider and the detector."""
    wave, every = edge_transient(run, cb, fb)
    half = run.vdd / 2
    time_points = wave["time"]

    # edges: the first reference edge at full code, the second at code 0, a divb fall
    ref_edge = EDGE_REF_NS * 1e-9
    refin = [t for t, edge in _crossings(time_points, wave["refin"], half) if edge == "rise"]
    ckdtc = [t for t, edge in _crossings(time_points, wave["xcore.ckdtc"], half) if edge == "rise"]
    divb = [t for t, edge in _crossings(time_points, wave["xcore.divb"], half)
            if edge == "fall" and t > DIVIDER_SETTLE_NS * 1e-9]
    if len(refin) < 2 or len(ckdtc) < 2:
        raise BudgetError("the core transient shows fewer than two reference edges through the DTC")
    if not divb:
        raise BudgetError(f"the core transient shows no divb fall after {DIVIDER_SETTLE_NS} ns")
    delays = [min(t for t in ckdtc if t > edge) - edge for edge in refin[:2]]
    # A DTC whose delay falls with its code is measured the same way, by the size of its
    # step, so that the loop figures of such a table are still printed and judged.
    lsb = abs(delays[0] - delays[1]) / DTC_FULL_CODE
    if not lsb > 0:
        raise BudgetError(f"the DTC delay does not move with its code ({delays[1] * 1e12:.1f} and {delays[0] * 1e12:.1f} ps)")

    chain = chain_after(wave, EDGE_PATHS["refrx"] + EDGE_PATHS["dtc"][1:], ref_edge - 0.2e-9, half)
    # the source's own resistor drives refin, so that stage is the reference's, not ours
    stages = {"refrx": chain[1:len(EDGE_PATHS["refrx"])], "dtc": chain[len(EDGE_PATHS["refrx"]):]}
    stages["div"] = [stage for stage in walk_path(wave, EDGE_PATHS["div"], divb[0], half) if stage["node"] != "xcore.ring"]

    # the same DTC path at code 0, on the second reference edge, bounds the codes in use from below
    second = chain_after(wave, EDGE_PATHS["refrx"] + EDGE_PATHS["dtc"][1:], refin[1] - 0.2e-9, half)
    stages["dtc_code0"] = second[len(EDGE_PATHS["refrx"]):]

    nodes = held_nodes(every)
    missing = [stage["node"] for chain in stages.values() for stage in chain if stage["node"] not in nodes]
    if missing:
        raise BudgetError(f"the core transient saved no {', '.join(missing)}")

    def snapshot(t):
        return {node: float(np.interp(t, time_points, every[node])) for node in nodes}

    owners = [(name, stage) for name, chain in stages.items() for stage in chain]
    targets = [nodes.index(stage["node"]) for _, stage in owners]
    folder = run.folder("edge_noise")
    for stale in folder.glob("*.raw"):
        stale.unlink()
    log = sparse_noise_log(run.ngspice(folder, frozen_deck(run, cb, fb, nodes, targets,
                                                       [snapshot(stage["time"]) for _, stage in owners]), "frozen"), folder)
    if "frozen points done" not in log:
        raise spicerun.SimulationError(f"the frozen edge run did not reach its end; see {folder}")
    drives = {int(number): float(value) for number, value in re.findall(r"^drive (\d+) (\S+)\s*$", log, re.M)}
    admittances = {int(number): (float(real), float(imag)) for number, real, imag
                   in re.findall(r"^admittance (\d+) (\S+) (\S+)\s*$", log, re.M)}

    result = {f"{name}_sigma_s": 0.0 for name in stages} | {f"{name}_flicker_s2": 0.0 for name in stages}
    table = []
    for number, (name, stage) in enumerate(owners):
        if number not in drives or number not in admittances:
            raise BudgetError(f"the frozen edge run printed no drive or admittance for {stage['node']}")
        conductance, susceptance = admittances[number]
        capacitance = susceptance / (2 * math.pi * ADMITTANCE_HZ)
        vectors = read_ascii_raw(folder / f"frozen_{number}.raw")
        if "onoise_spectrum" not in vectors or "frequency" not in vectors:
            raise BudgetError(f"frozen_{number}.raw holds no noise spectrum")
        white, flicker = fit_white_flicker(vectors["frequency"], vectors["onoise_spectrum"])
        sigma, flicker_s2 = stage_sigma(white, flicker, conductance, capacitance, stage["slope"], run.vdd)
        result[f"{name}_sigma_s"] = math.hypot(result[f"{name}_sigma_s"], sigma)
        result[f"{name}_flicker_s2"] += flicker_s2
        table.append({"block": name, "node": stage["node"], "edge": stage["edge"], "slope_v_per_s": stage["slope"],
                      "drive_a": drives[number], "conductance_s": conductance,
                      "capacitance_f": capacitance, "white_a2_hz": white, "flicker_a2": flicker, "sigma_s": sigma})

    # detector: its inputs balanced at vdd/2, halfway through the integration after ckdtc
    decide = [t for node in DETECTOR_NODES for t, edge in _crossings(time_points, wave[node], half)
              if edge == "fall" and t > ckdtc[0]]
    if not decide:
        raise BudgetError("the sense amplifier shows no decision after the ckdtc edge")
    # The transient's inputs are far from balance, so the amplifier decides slower or faster
    # than at lock; the bbpd bench resolves 1 mV within 80 ps, which bounds the window.
    integration = min(min(decide) - ckdtc[0], DETECTOR_WINDOW)
    levels = snapshot(ckdtc[0] + integration / 2)
    levels["div"] = levels["xcore.divb"] = half
    common = (levels[DETECTOR_NODES[0]] + levels[DETECTOR_NODES[1]]) / 2
    for node in DETECTOR_NODES:
        levels[node] = common
    folder = run.folder("detector_noise")
    for stale in folder.glob("*.raw"):
        stale.unlink()
    deck = frozen_deck(run, cb, fb, nodes, [0], [levels], free=DETECTOR_FREE, detector=(*DETECTOR_NODES, "div"))
    log = sparse_noise_log(run.ngspice(folder, deck, "detector"), folder)
    if "frozen points done" not in log:
        raise spicerun.SimulationError(f"the detector noise run did not reach its end; see {folder}")
    vectors = read_ascii_raw(folder / "frozen_0.raw")
    if "inoise_spectrum" not in vectors:
        raise BudgetError("the detector noise run holds no input-referred spectrum")
    white, flicker = fit_white_flicker(vectors["frequency"], vectors["inoise_spectrum"])
    slope = _slope(wave, "div", divb[0]) + _slope(wave, "xcore.divb", divb[0])
    result["det_sigma_s"] = math.sqrt(white / (2 * integration)) / slope
    result["det_flicker_s2"] = flicker / slope ** 2
    result["det_input_v"] = math.sqrt(white / (2 * integration))
    result["det_integration_s"] = integration
    result["dtc_lsb_s"] = lsb
    result["dtc_delays_s"] = delays
    result["stages"] = table
    return result


# -----------------------------------------------------------------------------
# Bang-bang loop in the phase domain
# -----------------------------------------------------------------------------
#
# Time error x at the detector (divider edge late is positive), decision
# bb = sign(x + n), and one decision moves the divider edge by
# s = alpha*K_DCO / (f_DCO * f_ref) in the proportional path and by beta_ratio*s
# per cycle for every decision held in the integral path. Linearised with
# bb = K_PD*(x + n) + q, K_PD = sqrt(2/pi)/sigma_t and var(q) = 1 - 2/pi.

FREQ_POINTS = 4000
F_FLOOR = 100.0


def frequency_grid(low=F_FLOOR, high=F_REF / 2, points=FREQ_POINTS):
    return np.geomspace(low, high * (1 - 1e-9), points)


def path_gain(freqs, step_s, beta_ratio, latency=LATENCY, f_ref=F_REF):
    """Divider-edge movement per decision, P(z), in s."""
    inverse = np.exp(-2j * np.pi * np.asarray(freqs) / f_ref)
    return step_s * (1 + beta_ratio / (1 - inverse)) * inverse ** latency / (1 - inverse)


def free_ring_psd(freqs, c, flicker_hz, sampled, f_ref=F_REF):
    """One-sided PSD of the free ring's time error (s^2/Hz).

    Sampled at the reference edges, the white-FM random walk is exact in its discrete
    form; the continuous form applies to the output clock.
    """
    freqs = np.asarray(freqs, dtype=float)
    if sampled:
        white = c / (2 * f_ref ** 2 * np.sin(np.pi * freqs / f_ref) ** 2)
    else:
        white = c / (2 * np.pi ** 2 * freqs ** 2)
    return white * (1 + flicker_hz / freqs)


def integrate_psd(freqs, psd, low, high):
    """Integral of a one-sided PSD from low to high, trapezoidal on the grid plus the ends."""
    freqs, psd = np.asarray(freqs, dtype=float), np.asarray(psd, dtype=float)
    if not (freqs[0] <= low < high <= freqs[-1]):
        raise BudgetError(f"integration band {low:g} to {high:g} Hz lies outside the grid")
    inside = (freqs > low) & (freqs < high)
    grid = np.concatenate([[low], freqs[inside], [high]])
    values = np.interp(np.log(grid), np.log(freqs), psd)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def detector_sigma2(sources):
    """Variance of the white time noise added at the detector input, by source group."""
    return {"dtc": sources["dtc_sigma_s"] ** 2,
            "edges": sources["refrx_sigma_s"] ** 2 + sources["div_sigma_s"] ** 2 + sources["det_sigma_s"] ** 2,
            "dtc_quant": sources["dtc_lsb_s"] ** 2 / 12}


def detector_psd(sources, freqs, flicker_scale=1.0):
    """One-sided PSD (s^2/Hz) of the time noise at the detector input, by source group.

    The edge blocks' flicker (optional keys NAME_flicker_s2, the 1/f coefficient of the
    edge time) is added to their white floor.
    """
    freqs = np.asarray(freqs, dtype=float)
    flicker = {"dtc": sources.get("dtc_flicker_s2", 0.0),
               "edges": sum(sources.get(f"{name}_flicker_s2", 0.0) for name in ("refrx", "div", "det")),
               "dtc_quant": 0.0}
    return {name: 2 * variance / F_REF + flicker_scale * flicker[name] / freqs
            for name, variance in detector_sigma2(sources).items()}


def check_sources(sources):
    missing = [key for key in KEYS if key not in sources]
    if missing:
        raise BudgetError(f"sources lack {', '.join(missing)}")
    for key in KEYS:
        value = sources[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BudgetError(f"source {key} = {value!r} is not a finite number")
        if key != "ring_l1m_dbc" and value < 0:
            raise BudgetError(f"source {key} = {value!r} is negative")
    if sources["ring_c_s"] <= 0 or sources["f_dco_hz"] <= 0:
        raise BudgetError("the ring needs a positive jitter constant and frequency")


def _error_variance(sigma_t, freqs, sources, step_s, beta_ratio, flicker_scale):
    kpd = math.sqrt(2 / math.pi) / sigma_t
    path = path_gain(freqs, step_s, beta_ratio)
    error = 1 / (1 + kpd * path)
    added = sum(detector_psd(sources, freqs, flicker_scale).values())
    ring = free_ring_psd(freqs, sources["ring_c_s"], flicker_scale * sources["ring_flicker_hz"], True)
    quantization = 2 * (1 - 2 / math.pi) / F_REF
    psd = (ring + added) * np.abs(error) ** 2 + quantization * np.abs(path * error) ** 2
    return integrate_psd(freqs, psd, freqs[0], freqs[-1])


def stable(kpd, step_s, beta_ratio, latency=LATENCY):
    """Whether every pole of the linearised loop lies inside the unit circle."""
    gain = kpd * step_s
    if beta_ratio == 0:
        # proportional alone: z^D - z^(D-1) + g, without the integrator's common factor
        characteristic = np.polyadd(np.polymul(np.eye(1, latency, 0)[0], [1.0, -1.0]), [gain])
    else:
        characteristic = np.polyadd(np.polymul(np.eye(1, latency + 1, 0)[0], [1.0, -2.0, 1.0]),
                                    [gain * (1 + beta_ratio), -gain, 0.0])
    return bool(np.all(np.abs(np.roots(characteristic)) < 1))


def solve_sigma(sources, step_s, beta_ratio, flicker_scale=1.0, freqs=None):
    """sigma_t with sigma_t^2 equal to the detector error variance that its own K_PD gives.

    The largest such sigma_t is taken, scanning down from 1 ns, because below it the
    linearised gain grows without bound and the loop would be unstable.
    """
    freqs = frequency_grid() if freqs is None else freqs

    def excess(log_sigma):
        sigma = math.exp(log_sigma)
        return math.log(_error_variance(sigma, freqs, sources, step_s, beta_ratio, flicker_scale)) / 2 - log_sigma

    scan = np.linspace(math.log(1e-9), math.log(1e-16), 57)
    if excess(scan[0]) > 0:
        raise LoopCollapse("sigma_t exceeds 1 ns")
    for high, low in zip(scan[:-1], scan[1:]):
        if excess(low) > 0:
            break
    else:
        raise BudgetError("sigma_t has no self-consistent solution above 0.1 fs")
    for _ in range(60):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    sigma = math.exp((low + high) / 2)
    if not stable(math.sqrt(2 / math.pi) / sigma, step_s, beta_ratio):
        raise BudgetError(f"the linearised loop is unstable at sigma_t = {sigma * 1e12:.3f} ps")
    return sigma


def jitter(sources, alpha_kdco_hz, beta_ratio, f_dco_hz, flicker_scale=1.0, sampled_output=False):
    """Output random jitter from 10 kHz to 100 MHz, by source, with the loop's figures.

    alpha_kdco_hz is the calibrated proportional gain alpha*K_DCO in Hz per decision and
    beta_ratio the integral step per decision as a share of the proportional step, so the
    integral zero lies near beta_ratio*f_ref/(2*pi).
    """
    check_sources(sources)
    if not (alpha_kdco_hz > 0 and beta_ratio >= 0 and f_dco_hz > 0):
        raise BudgetError("loop gains and frequency must be positive")
    freqs = frequency_grid()
    step = alpha_kdco_hz / (f_dco_hz * F_REF)
    sigma_t = solve_sigma(sources, step, beta_ratio, flicker_scale, freqs)
    kpd = math.sqrt(2 / math.pi) / sigma_t
    path = path_gain(freqs, step, beta_ratio)
    gain = kpd * path
    error = 1 / (1 + gain)
    closed = gain * error

    # output spectra by source
    ring = free_ring_psd(freqs, sources["ring_c_s"], flicker_scale * sources["ring_flicker_hz"], sampled_output)
    spectra = {"dco": ring * np.abs(error) ** 2,
               "bb": 2 * (1 - 2 / math.pi) / F_REF * np.abs(path * error) ** 2}
    for name, psd in detector_psd(sources, freqs, flicker_scale).items():
        spectra[name] = psd * np.abs(closed) ** 2
    rj = {name: math.sqrt(integrate_psd(freqs, psd, BAND_LOW, BAND_HIGH)) for name, psd in spectra.items()}
    total = math.sqrt(sum(value ** 2 for value in rj.values()))

    # loop figures
    magnitude = np.abs(closed)
    crossing = np.flatnonzero(np.abs(gain) < 1)
    below = np.flatnonzero(magnitude < 1 / math.sqrt(2))
    if len(crossing) == 0 or len(below) == 0:
        raise BudgetError("the loop gain never falls below one on the grid")
    return {"rj_s": total, "rj_by_source_s": rj, "f_c": float(freqs[crossing[0]]), "f_3db": float(freqs[below[0]]),
            "peaking_db": float(max(0.0, 20 * np.log10(magnitude.max()))), "sigma_t": sigma_t, "kpd": kpd,
            "step_s": step, "freqs": freqs, "spectra": spectra, "closed": closed}


def design_point(sources, f3db_target=4.5e6, zero_ratio=4.0, flicker_scale=1.0):
    """alpha*K_DCO that puts f_3dB on target, with the integral zero at f_c/zero_ratio."""
    f_dco = sources["f_dco_hz"]

    def with_zero(alpha_kdco):
        beta_ratio = 2 * math.pi * 1e6 / zero_ratio / F_REF
        for _ in range(12):
            result = jitter(sources, alpha_kdco, beta_ratio, f_dco, flicker_scale)
            updated = 2 * math.pi * result["f_c"] / zero_ratio / F_REF
            if abs(updated / beta_ratio - 1) < 1e-3:
                break
            beta_ratio = math.sqrt(updated * beta_ratio)
        result["beta_ratio"] = beta_ratio
        result["alpha_kdco_hz"] = alpha_kdco
        return result

    def bandwidth(alpha_kdco):
        # a gain too low for the ring's wander has no bandwidth at all
        try:
            return with_zero(alpha_kdco)["f_3db"]
        except LoopCollapse:
            return 0.0

    low, high = math.log(1e5), math.log(4e6)
    if bandwidth(math.exp(low)) > f3db_target or bandwidth(math.exp(high)) < f3db_target:
        raise BudgetError(f"no loop gain between 0.1 and 4 MHz per decision gives f_3dB = {f3db_target:g} Hz")
    # 24 halvings of the log span leave the gain within 2.2e-7 of its value
    for _ in range(24):
        middle = (low + high) / 2
        if bandwidth(math.exp(middle)) < f3db_target:
            low = middle
        else:
            high = middle
    return with_zero(math.exp(high))


def ring_scale_for(sources, target_rj, flicker_scale=1.0):
    """Factor by which the ring's noise power must fall (its power rise, at one figure of merit)
    for the jitter at the design point to meet target_rj; 1 when it already does."""
    def rj(scale):
        scaled = dict(sources, ring_c_s=sources["ring_c_s"] / scale)
        return design_point(scaled, flicker_scale=flicker_scale)["rj_s"]

    if rj(1.0) <= target_rj:
        return 1.0
    low, high = 0.0, math.log(64.0)
    if rj(math.exp(high)) > target_rj:
        raise BudgetError(f"a ring 64 times quieter still misses {target_rj * 1e12:.2f} ps")
    for _ in range(14):
        middle = (low + high) / 2
        if rj(math.exp(middle)) > target_rj:
            low = middle
        else:
            high = middle
    return math.exp(high)


# -----------------------------------------------------------------------------
# Time-domain check with the true sign
# -----------------------------------------------------------------------------

def flicker_sequence(count, k_flicker, rng, f_ref=F_REF):
    """Samples at f_ref of a process with one-sided PSD k_flicker/f."""
    white = rng.standard_normal(count)
    spectrum = np.fft.rfft(white)
    freqs = np.fft.rfftfreq(count, 1 / f_ref)
    shape = np.zeros_like(freqs)
    shape[1:] = np.sqrt(k_flicker / freqs[1:] / (2 / f_ref))
    return np.fft.irfft(spectrum * shape, count)


def welch_psd(values, f_ref=F_REF, segment=2 ** 15):
    """One-sided PSD by Hann-windowed, half-overlapped segments."""
    values = np.asarray(values, dtype=float)
    if len(values) < segment:
        raise BudgetError(f"record of {len(values)} samples is shorter than one segment")
    window = np.hanning(segment)
    scale = 2 / (f_ref * np.sum(window ** 2))
    starts = range(0, len(values) - segment + 1, segment // 2)
    power = np.mean([np.abs(np.fft.rfft(window * (values[s:s + segment] - values[s:s + segment].mean()))) ** 2
                     for s in starts], axis=0) * scale
    return np.fft.rfftfreq(segment, 1 / f_ref), power


def simulate(sources, alpha_kdco_hz, beta_ratio, f_dco_hz, cycles=2 ** 18, seed=1, flicker_scale=1.0,
             window=1024, settle=2 ** 14):
    """Seeded cycle-by-cycle run of the bang-bang loop; returns its statistics."""
    check_sources(sources)
    rng = np.random.default_rng(seed)
    period = 1 / F_REF
    step = alpha_kdco_hz / (f_dco_hz * F_REF)
    total = cycles + settle
    c = sources["ring_c_s"]
    k_flicker = 2 * c * flicker_scale * sources["ring_flicker_hz"]
    drift = math.sqrt(c * period) * rng.standard_normal(total)
    injected = jitter_constant(np.cumsum(period + drift))
    if k_flicker > 0:
        drift += flicker_sequence(total, k_flicker, rng) * period
    sigma_n = math.sqrt(sum(detector_sigma2(sources).values()))
    detector = sigma_n * rng.standard_normal(total)
    edge_flicker = flicker_scale * sum(sources.get(f"{name}_flicker_s2", 0.0) for name in ("dtc", "refrx", "div", "det"))
    if edge_flicker > 0:
        detector += flicker_sequence(total, edge_flicker, rng)

    error = np.zeros(total)
    decisions = np.zeros(total)
    x = integral = 0.0
    pending = [0.0] * (LATENCY - 1)
    for k in range(total):
        error[k] = x
        bb = 1.0 if x + detector[k] > 0 else -1.0
        decisions[k] = bb
        integral += bb
        pending.append(bb + beta_ratio * integral)
        x += drift[k] - step * pending.pop(0)

    x, bb, seen = error[settle:], decisions[settle:], error[settle:] + detector[settle:]
    freqs, psd = welch_psd(x)
    keep = freqs > 0
    sums = bb[:len(bb) // window * window].reshape(-1, window).sum(axis=1)
    blocks = bb[:len(bb) // TRIM_BLOCK * TRIM_BLOCK].reshape(-1, TRIM_BLOCK).sum(axis=1)
    centred = bb - bb.mean()
    return {"sigma_t": float(np.std(seen)),
            "rj_sampled_s": math.sqrt(integrate_psd(freqs[keep], psd[keep], BAND_LOW, BAND_HIGH)),
            "bb_lag1": float(np.mean(centred[1:] * centred[:-1]) / np.mean(centred ** 2)),
            "bb_mean": float(bb.mean()),
            "sum_rms": float(np.sqrt(np.mean(sums ** 2))),
            "sum_max": float(np.max(np.abs(sums))),
            "block_ms": float(np.mean(blocks ** 2)),
            "ring_c_injected_s": injected, "window": window, "cycles": cycles, "seed": seed}


# -----------------------------------------------------------------------------
# Corner runs
# -----------------------------------------------------------------------------

def measure_sources(run):
    """Every noise source of the budget at one corner, from transistor runs."""
    ring = ring_sources(run)
    edges = edge_sources(run, ring["cb"], ring["fb"])
    sources = {key: float(value) for key, value in ring.items() if key != "ring_moved_points"}
    sources["ring_moved_points"] = [int(point) for point in ring["ring_moved_points"]]
    sources.update({key: value for key, value in edges.items() if key not in ("stages", "dtc_code0_flicker_s2")})
    sources["dtc_delays_s"] = [float(value) for value in edges["dtc_delays_s"]]
    sources["stages"] = edges["stages"]
    check_sources(sources)
    return sources


def corner_budget(sources, flicker_scale=1.0):
    """Design point and the time-domain check at one corner's sources."""
    design = design_point(sources, flicker_scale=flicker_scale)
    check = simulate(sources, design["alpha_kdco_hz"], design["beta_ratio"], sources["f_dco_hz"],
                     flicker_scale=flicker_scale)
    sampled = jitter(sources, design["alpha_kdco_hz"], design["beta_ratio"], sources["f_dco_hz"],
                     flicker_scale, sampled_output=True)
    return design, check, sampled


def summary(design, check, sampled):
    keep = ("rj_s", "f_c", "f_3db", "peaking_db", "sigma_t", "alpha_kdco_hz", "beta_ratio")
    return {**{key: design[key] for key in keep}, "rj_by_source_s": design["rj_by_source_s"],
            "check": check, "model_rj_sampled_s": sampled["rj_s"]}


def figures(sources, nominal, flicker10, fixed10):
    """Printed figures of one corner, as name = number."""
    lines = {"f_dco_ghz": sources["f_dco_hz"] / 1e9, "ring_l1m_dbc": sources["ring_l1m_dbc"],
             "ring_moved_points": len(sources.get("ring_moved_points", ())),
             "ring_c_as": sources["ring_c_s"] * 1e18, "ring_flicker_khz": sources["ring_flicker_hz"] / 1e3,
             "dtc_sigma_fs": sources["dtc_sigma_s"] * 1e15, "refrx_sigma_fs": sources["refrx_sigma_s"] * 1e15,
             "div_sigma_fs": sources["div_sigma_s"] * 1e15, "det_sigma_fs": sources["det_sigma_s"] * 1e15,
             "dtc_lsb_fs": sources["dtc_lsb_s"] * 1e15, "dtc_code0_sigma_fs": sources["dtc_code0_sigma_s"] * 1e15,
             "alpha_kdco_khz": nominal["alpha_kdco_hz"] / 1e3, "beta_ratio": nominal["beta_ratio"],
             "fc_mhz": nominal["f_c"] / 1e6, "f3db_mhz": nominal["f_3db"] / 1e6, "peaking_db": nominal["peaking_db"],
             "sigma_t_ps": nominal["sigma_t"] * 1e12, "rj_ps": nominal["rj_s"] * 1e12}
    lines.update({f"rj_{name}_ps": value * 1e12 for name, value in nominal["rj_by_source_s"].items()})
    lines.update({"td_sigma_t_ps": nominal["check"]["sigma_t"] * 1e12,
                  "td_rj_sampled_ps": nominal["check"]["rj_sampled_s"] * 1e12,
                  "model_rj_sampled_ps": nominal["model_rj_sampled_s"] * 1e12,
                  "bb_lag1": nominal["check"]["bb_lag1"], "bb_sum1024_rms": nominal["check"]["sum_rms"],
                  "bb_sum64_ms": nominal["check"]["block_ms"],
                  "rj_flicker10_ps": fixed10["rj_s"] * 1e12, "peaking_flicker10_db": fixed10["peaking_db"],
                  "f3db_flicker10_mhz": fixed10["f_3db"] / 1e6,
                  "rj_flicker10_retrimmed_ps": flicker10["rj_s"] * 1e12,
                  "alpha_kdco_flicker10_khz": flicker10["alpha_kdco_hz"] / 1e3})
    return lines


def bench():
    """Command bench: sources at this corner, the design point and its check."""
    started = time.process_time()
    run = spicerun.Run.from_environment(ROOT)
    sources = measure_sources(run)
    nominal = summary(*corner_budget(sources))
    flicker10 = summary(*corner_budget(sources, FLICKER_SCALE))
    fixed10 = jitter(sources, nominal["alpha_kdco_hz"], nominal["beta_ratio"], sources["f_dco_hz"], FLICKER_SCALE)
    fixed10 = {key: value for key, value in fixed10.items() if key not in ("freqs", "spectra", "closed")}
    stretch = STRETCH_RJ
    factor = 1.0 if flicker10["rj_s"] <= stretch else ring_scale_for(sources, stretch, FLICKER_SCALE)
    record = {"corner": run.corner, "sources": sources, "nominal": nominal, "flicker10": flicker10,
              "flicker10_at_nominal_gain": fixed10, "ring_factor_stretch_flicker10": factor}
    (run.base / "budget.json").write_text(json.dumps(record, indent=1, default=float))
    for name, value in figures(sources, nominal, flicker10, fixed10).items():
        print(f"{name} = {value:.5g}")
    print(f"ring_noise_factor_stretch = {factor:.3g}")
    cpu = (time.process_time() - started + run.child_seconds()) / 60
    print(f"cpu_minutes = {cpu:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise budget of the bang-bang loop")
    sub = parser.add_subparsers(dest="command")
    sub.add_parser("bench", help="measure one corner (run by signoff sim)")
    report = sub.add_parser("report", help="print the corners' budgets from their budget.json files")
    report.add_argument("records", nargs="+", type=Path)
    arguments = parser.parse_args(argv)
    if arguments.command in (None, "bench"):
        bench()
    else:
        print_report([load_record(path) for path in arguments.records])


def worst_corner(records):
    """The record with the largest total jitter."""
    if not records:
        raise BudgetError("no corner records")
    return max(records, key=lambda record: record["nominal"]["rj_s"])


def print_report(records):
    print("Noise budget at 6.4 GHz, 10 kHz to 100 MHz. Every figure is an estimate from simulated")
    print("sensitivities and device noise (.noise at frozen points, impulse sensitivity from charge kicks),")
    print("with the kit's default BSIM-CMG noise model, because ngspice has no periodic noise analysis.")
    rows = [("f_DCO (GHz)", lambda r: r["sources"]["f_dco_hz"] / 1e9, "{:.4f}"),
            ("ring L(1 MHz) (dBc/Hz)", lambda r: r["sources"]["ring_l1m_dbc"], "{:.1f}"),
            ("ring c (as)", lambda r: r["sources"]["ring_c_s"] * 1e18, "{:.1f}"),
            ("ring 1/f^3 corner (kHz)", lambda r: r["sources"]["ring_flicker_hz"] / 1e3, "{:.0f}"),
            ("DTC at full code (ps/edge)", lambda r: r["sources"]["dtc_sigma_s"] * 1e12, "{:.3f}"),
            ("DTC at code 0 (ps/edge)", lambda r: r["sources"].get("dtc_code0_sigma_s", float("nan")) * 1e12, "{:.3f}"),
            ("refrx (ps/edge)", lambda r: r["sources"]["refrx_sigma_s"] * 1e12, "{:.3f}"),
            ("divider (ps/edge)", lambda r: r["sources"]["div_sigma_s"] * 1e12, "{:.3f}"),
            ("detector (ps/edge)", lambda r: r["sources"]["det_sigma_s"] * 1e12, "{:.4f}"),
            ("DTC LSB (ps)", lambda r: r["sources"]["dtc_lsb_s"] * 1e12, "{:.3f}"),
            ("alpha*K_DCO (kHz/decision)", lambda r: r["nominal"]["alpha_kdco_hz"] / 1e3, "{:.0f}"),
            ("beta/alpha", lambda r: r["nominal"]["beta_ratio"], "{:.4f}"),
            ("f_c (MHz)", lambda r: r["nominal"]["f_c"] / 1e6, "{:.2f}"),
            ("f_3dB (MHz)", lambda r: r["nominal"]["f_3db"] / 1e6, "{:.2f}"),
            ("peaking (dB)", lambda r: r["nominal"]["peaking_db"], "{:.2f}"),
            ("sigma_t (ps)", lambda r: r["nominal"]["sigma_t"] * 1e12, "{:.3f}")]
    rows += [(f"rj {name} (ps)", lambda r, name=name: r["nominal"]["rj_by_source_s"][name] * 1e12, "{:.3f}")
             for name in SOURCES]
    rows += [("rj total (ps)", lambda r: r["nominal"]["rj_s"] * 1e12, "{:.3f}"),
             ("rj, flicker x10, same gain (ps)", lambda r: r["flicker10_at_nominal_gain"]["rj_s"] * 1e12, "{:.3f}"),
             ("peaking, flicker x10, same gain (dB)", lambda r: r["flicker10_at_nominal_gain"]["peaking_db"], "{:.2f}"),
             ("rj, flicker x10, retrimmed (ps)", lambda r: r["flicker10"]["rj_s"] * 1e12, "{:.3f}"),
             ("ring noise to fall for 3.5 ps at x10 (factor)",
              lambda r: r.get("ring_factor_stretch_flicker10", float("nan")), "{:.2f}"),
             ("check: injected ring c (as)", lambda r: r["nominal"]["check"].get("ring_c_injected_s", float("nan")) * 1e18,
              "{:.1f}"),
             ("check: sigma_t, time domain (ps)", lambda r: r["nominal"]["check"]["sigma_t"] * 1e12, "{:.3f}"),
             ("check: rj sampled, time domain (ps)", lambda r: r["nominal"]["check"]["rj_sampled_s"] * 1e12, "{:.3f}"),
             ("check: rj sampled, linear (ps)", lambda r: r["nominal"]["model_rj_sampled_s"] * 1e12, "{:.3f}"),
             ("bb lag-1 autocorrelation", lambda r: r["nominal"]["check"]["bb_lag1"], "{:.3f}"),
             ("rms of sum(bb) over 1024 cycles", lambda r: r["nominal"]["check"]["sum_rms"], "{:.1f}"),
             ("mean square of sum(bb) over 64", lambda r: r["nominal"]["check"].get("block_ms", float("nan")), "{:.0f}")]
    names = [record["corner"] for record in records]
    print(f"{'':40s}" + "".join(f"{name:>10s}" for name in names))
    for label, value, form in rows:
        print(f"{label:40s}" + "".join(f"{form.format(value(record)):>10s}" for record in records))
    worst = worst_corner(records)
    print(f"worst corner {worst['corner']}: rj = {worst['nominal']['rj_s'] * 1e12:.3f} ps "
          f"(specification 5 ps, stretch 3.5 ps)")


def load_record(path):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BudgetError(f"{path}: {error}") from None
    for key in ("corner", "sources", "nominal", "flicker10", "flicker10_at_nominal_gain"):
        if key not in record:
            raise BudgetError(f"{path}: no {key}")
    check_sources(record["sources"])
    return record


if __name__ == "__main__":
    try:
        main()
    except (BudgetError, spicerun.SimulationError, measure.MeasureError) as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
