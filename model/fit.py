# -----------------------------------------------------------------------------
# fit.py  Block runs at one corner and the model's fit
# -----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dtc_mc  # noqa: E402
import dtc_measure  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

F_REF = 250e6
FULL_BAND = 127
FULL_FINE = 1023
LOOP_STEPS = 50
SETTLE_NS = 2.0
MONITOR_CODES = (256, 768)
MAX_KNOTS = 16
FINE_SHAPE_MIN = 4
FINE_SHAPE_CODES = (0, 256, 384, 512, 640, 768, 1023)


class FitError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Ring
# -----------------------------------------------------------------------------

def ring_deck(run, cb, fb, tstep, stop_ns):
    """DCO with the output buffer, the first divider cell and the 30 fF spine."""
    codes = {**spicerun.bits("cb", cb, 7), **spicerun.bits("fb", fb, 10)}
    pins = [f"cb{i}" for i in range(7)] + [f"fb{i}" for i in range(10)]
    sources = spicerun.static_sources(codes, pins)
    wires = "\n".join(f"cw_{net} {net} 0 {{cwire}}" for net in ["ring", "ckout", "ckd", "c1", "m1"] + pins)
    return f"""* ring fit point cb {cb} fb {fb}
.include "{run.header}"
.include "{run.netlist}"
.options method=trap

vsup vdd 0 {{vdd}}
{sources}

* ring and its loads as in the core
xdco {" ".join(pins)} ring vdd 0 dco
xbuf ring ckout ckd vdd 0 outbuf
xdiv0 ckd c1 m1 m0 p0 vdd 0 div23
cl_ckout ckout 0 {{30f*kcap}}
cl_c1 c1 0 {{1.5f*kcap}}
vm1 m1 0 {{vdd}}
vp0 p0 0 0
{wires}

.ic v(ring)=0 v(xdco.n2)={{vdd}} v(xdco.n3)=0
.ic {" ".join(f"v(xdco.{node})={{vdd}}" for node in
               ("p0", "p1", "p2", "p3", "p4a", "p4b", "p4c", "p5a", "p5b", "p5c", "p6a", "p6b", "p6c"))}
{spicerun.transient(tstep, f"{stop_ns}n", "v(ckout)")}.end
"""


def ring_frequency(run, cb, fb, f_guess, cycles=16):
    """ckout frequency at static codes; the step follows the loop's own at 6.4 GHz and below.

    The run's own steps a period are taken where it sets them (78 at ff), because the
    simulated ring moves by some 700 ppm between 2 ps and 3.1 ps steps.
    """
    tstep = min(1 / (getattr(run, "steps_per_period", LOOP_STEPS) * 6.4e9), 1 / (LOOP_STEPS * f_guess))
    stop_ns = SETTLE_NS + 1e9 * (cycles + 2) / f_guess
    folder = run.folder(f"ring_cb{cb}_fb{fb}")
    try:
        wave = run.simulate(folder, ring_deck(run, cb, fb, tstep, stop_ns), "ring")
    except spicerun.SimulationError as error:
        # The first divider cell can stop a run on "timestep too small" (fail-model-ring-step.md);
        # half the step passes, so the point is run once more at half the step.
        if "timestep too small" not in str(error).lower():
            raise
        folder = run.folder(f"ring_cb{cb}_fb{fb}_half")
        wave = run.simulate(folder, ring_deck(run, cb, fb, tstep / 2, stop_ns), "ring")
    rises = measure.crossings(wave["time"], wave["v(ckout)"], run.vdd / 2, "rise")
    rises = rises[rises > SETTLE_NS * 1e-9]
    if len(rises) < 6:
        raise FitError(f"the ring at cb {cb} fb {fb} gave {len(rises)} edges; see {folder}")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def fit_ring(points):
    """Period surface over the switched band and fine units, with a band correction.

    points holds (cb, fb, frequency). The period is a cubic in the switched
    band units (127 - cb) plus a fine term whose slope moves with the band.
    The fine term is a cubic in the switched fine units (1023 - fb), shaped
    by the band measured at four or more fine codes and scaled in every band
    by that band's slope. The mean residual of each measured band becomes a
    piecewise-linear correction over the band code, which takes up the
    uneven weights of the band bits.
    """
    data = np.array(points, dtype=float)
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 6:
        raise FitError("the ring fit needs six or more (cb, fb, frequency) points")
    if not np.all(np.isfinite(data)) or np.any(data[:, 2] <= 0):
        raise FitError("a ring point is not a finite positive frequency")
    if not any(len(np.unique(data[data[:, 0] == band, 1])) > 1 for band in np.unique(data[:, 0])):
        raise FitError("the ring fit needs two fine codes in one band")
    band_units = FULL_BAND - data[:, 0]
    period = 1 / data[:, 2]
    q2, q3 = fine_shape_terms(data)
    shaped = fine_shape(FULL_FINE - data[:, 1], q2, q3)

    # The fine slope comes from the changes inside each band alone, so that the band bits'
    # uneven weights at fine code 512 cannot lean on it.
    changes, slopes, fine_bands = [], [], 0
    for band in np.unique(data[:, 0]):
        rows = data[:, 0] == band
        if len(np.unique(data[rows, 1])) > 1:
            changes.append(period[rows] - np.mean(period[rows]))
            shift = shaped[rows] - np.mean(shaped[rows])
            slopes.append(np.column_stack([shift, band_units[rows] * shift]))
            fine_bands += 1
    slopes, changes = np.vstack(slopes), np.concatenate(changes)

    # One band with fine codes gives the slope but not its change with the band.
    if fine_bands > 1:
        fine, *_ = np.linalg.lstsq(slopes, changes, rcond=None)
    else:
        fine = np.array([np.linalg.lstsq(slopes[:, :1], changes, rcond=None)[0][0], 0.0])
    if fine[0] + fine[1] * np.min(band_units) <= 0 or fine[0] + fine[1] * np.max(band_units) <= 0:
        raise FitError("the period falls with the fine code's switched units")

    design = ring_design(band_units, shaped)
    rest = period - design[:, 4:] @ fine
    band, *_ = np.linalg.lstsq(design[:, :4], rest, rcond=None)
    coefficients = np.concatenate([band, fine])
    residual = period - design @ coefficients
    corr_bands = np.unique(data[:, 0])
    if len(corr_bands) < 2 or len(corr_bands) > MAX_KNOTS:
        raise FitError(f"the ring fit needs 2 to {MAX_KNOTS} bands, not {len(corr_bands)}")
    corr = np.array([np.mean(residual[data[:, 0] == band]) for band in corr_bands])
    return {"p0": coefficients[0], "pb": coefficients[1], "pb2": coefficients[2], "pb3": coefficients[3],
            "pf": coefficients[4], "pbf": coefficients[5], "q2": q2, "q3": q3,
            "corr_bands": corr_bands, "corr_s": corr}


def fine_shape_terms(data):
    """Quadratic and cubic terms of the fine shape, from the band with the most fine codes.

    The fine bank's step shrinks by some 40 % from one end of its range to the
    other, so a period that is straight in the fine code puts the middle of a
    band thousands of ppm off. Fewer than four fine codes in every band leave
    the shape straight.
    """
    bands = np.unique(data[:, 0])
    counts = [len(np.unique(data[data[:, 0] == band, 1])) for band in bands]
    band = bands[int(np.argmax(counts))]
    if max(counts) < FINE_SHAPE_MIN:
        return 0.0, 0.0
    rows = data[data[:, 0] == band]
    cubic = np.polyfit((FULL_FINE - rows[:, 1]) / FULL_FINE, 1 / rows[:, 2], 3)
    if cubic[2] <= 0:
        raise FitError(f"the period falls with the fine code's switched units in band {band:.0f}")
    return float(cubic[1] / cubic[2]), float(cubic[0] / cubic[2])


def fine_shape(fine_units, q2, q3):
    """Switched fine units bent by the fine shape: u (1 + q2 u / 1023 + q3 (u / 1023)^2)."""
    scaled = np.asarray(fine_units, dtype=float) / FULL_FINE
    return np.asarray(fine_units, dtype=float) * (1 + q2 * scaled + q3 * scaled ** 2)


def ring_design(band_units, fine_units):
    band_units, fine_units = np.broadcast_arrays(np.asarray(band_units, dtype=float),
                                                 np.asarray(fine_units, dtype=float))
    scaled = band_units / FULL_BAND
    return np.stack([np.ones(band_units.shape), band_units, band_units * scaled,
                     band_units * scaled ** 2, fine_units, band_units * fine_units], axis=-1)


def ring_period(fit, cb, fb):
    shaped = fine_shape(FULL_FINE - np.asarray(fb), fit.get("q2", 0.0), fit.get("q3", 0.0))
    terms = ring_design(FULL_BAND - np.asarray(cb), shaped)
    base = terms @ np.array([fit[key] for key in ("p0", "pb", "pb2", "pb3", "pf", "pbf")])
    return base + np.interp(cb, fit["corr_bands"], fit["corr_s"])


def ring_frequency_model(fit, cb, fb):
    return 1 / ring_period(fit, cb, fb)


def band_for(fit, f_target):
    """Band whose fine code for f_target lies nearest mid-range."""
    best = None
    for cb in range(FULL_BAND + 1):
        low, high = ring_frequency_model(fit, cb, 0), ring_frequency_model(fit, cb, FULL_FINE)
        if low <= f_target <= high:
            fb = fine_for(fit, cb, f_target)
            if best is None or abs(fb - 512) < abs(best[1] - 512):
                best = (cb, fb)
    if best is None:
        raise FitError(f"no band of the fit reaches {f_target / 1e9:.3f} GHz")
    return best


def fine_for(fit, cb, f_target):
    codes = np.arange(FULL_FINE + 1)
    freq = ring_frequency_model(fit, cb, codes)
    return float(np.interp(f_target, freq, codes))


# -----------------------------------------------------------------------------
# DTC
# -----------------------------------------------------------------------------

def fit_dtc(codes, delays_ps):
    """Binary bit weights and a cubic bow over the code, least squares, in seconds.

    Returns t0, ten bit weights and the bow terms, and the fit residual.
    """
    codes = np.asarray(codes, dtype=int)
    delays = np.asarray(delays_ps, dtype=float) * 1e-12
    if codes.ndim != 1 or len(codes) != len(delays) or len(codes) < 16:
        raise FitError("the DTC table needs 16 or more codes")
    if not np.all(np.isfinite(delays)) or np.any(codes < 0) or np.any(codes > FULL_FINE):
        raise FitError("the DTC table holds a code or delay out of range")
    x = codes / FULL_FINE
    bits = np.column_stack([(codes >> bit) & 1 for bit in range(10)]).astype(float)
    design = np.column_stack([np.ones(len(codes)), bits, x ** 2, x ** 3])
    solution, *_ = np.linalg.lstsq(design, delays, rcond=None)
    residual = delays - design @ solution
    return {"t0": solution[0], "weights": solution[1:11], "bow2": solution[11], "bow3": solution[12],
            "residual_s": float(np.max(np.abs(residual)))}


def fit_dtc_with_prior(codes, delays_ps, prior, ridge=1e-2):
    """A seed's table as the nominal fit plus a small least-squares change.

    The seed's short table does not reach every bit, so each term's change is
    pulled toward zero by a ridge, and a bit that the table never sets keeps
    its nominal weight.
    """
    codes = np.asarray(codes, dtype=int)
    delays = np.asarray(delays_ps, dtype=float) * 1e-12
    if codes.ndim != 1 or len(codes) != len(delays) or len(codes) < 4:
        raise FitError("a seed table needs four or more codes")
    if not np.all(np.isfinite(delays)) or np.any(codes < 0) or np.any(codes > FULL_FINE):
        raise FitError("a seed table holds a code or delay out of range")
    change = delays - dtc_delay(prior, codes)
    x = codes / FULL_FINE
    bits = np.column_stack([(codes >> bit) & 1 for bit in range(10)]).astype(float)
    design = np.column_stack([np.ones(len(codes)), bits, x ** 2, x ** 3])
    penalty = math.sqrt(ridge) * np.eye(design.shape[1])
    penalty[0, 0] = 0.0
    solution, *_ = np.linalg.lstsq(np.vstack([design, penalty]),
                                   np.concatenate([change, np.zeros(design.shape[1])]), rcond=None)
    residual = change - design @ solution
    return {"t0": prior["t0"] + solution[0], "weights": prior["weights"] + solution[1:11],
            "bow2": prior["bow2"] + solution[11], "bow3": prior["bow3"] + solution[12],
            "residual_s": float(np.max(np.abs(residual)))}


def dtc_delay(fit, codes):
    codes = np.asarray(codes, dtype=int)
    x = codes / FULL_FINE
    bits = np.stack([(codes >> bit) & 1 for bit in range(10)], axis=-1)
    return fit["t0"] + bits @ fit["weights"] + fit["bow2"] * x ** 2 + fit["bow3"] * x ** 3


def dtc_slope(fit):
    """Mean delay per code over the whole table, signed."""
    return float((dtc_delay(fit, FULL_FINE) - dtc_delay(fit, 0)) / FULL_FINE)


def visited_codes(gain_codes, steps=64):
    """DTC codes d = round(g (1 - a)) that a fraction of 1/steps visits."""
    a = np.arange(steps) / steps
    return np.clip(np.round(gain_codes * (1 - a)), 0, FULL_FINE).astype(int)


def tone_component(codes, delays_s, gain_codes, steps=64):
    """Amplitude of the 1/steps tone in the delay error over the visited codes, in seconds.

    The delay is read from the table by linear interpolation at the codes
    that the accumulator visits in one pattern. The least-squares line over
    the pattern is taken out, because the LMS trims the gain to it, so only
    the INL left after calibration shows.
    """
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays_s, dtype=float)
    if codes.ndim != 1 or len(codes) != len(delays) or len(codes) < 4:
        raise FitError("the tone component needs a table of four or more codes")
    if np.any(np.diff(codes) <= 0) or not np.all(np.isfinite(delays)):
        raise FitError("the table's codes must rise and its delays be finite")
    visited = visited_codes(gain_codes, steps)
    if visited.min() < codes[0] or visited.max() > codes[-1]:
        raise FitError(f"the table covers codes {codes[0]:.0f} to {codes[-1]:.0f}, "
                       f"not {visited.min()} to {visited.max()}")
    sequence = np.interp(visited, codes, delays)
    a = np.arange(steps) / steps
    line = np.polyfit(a, sequence, 1)
    error = sequence - np.polyval(line, a)
    spectrum = np.fft.rfft(error) / steps
    return float(2 * np.abs(spectrum[1]))


def worst_by_tone(tables, gain_codes):
    """Seed whose table carries the largest 1/64 tone, with that amplitude."""
    if not tables:
        raise FitError("no seed tables to pick from")
    tones = {seed: tone_component(codes, delays, gain_codes) for seed, (codes, delays) in tables.items()}
    seed = max(tones, key=lambda key: (tones[key], -key))
    return seed, tones[seed], tones


def mc_codes(gain_codes, steps=64):
    """Codes of the short mismatch run over the span that the 1/64 pattern visits.

    The lowest visited code with each bit flipped in turn sets every bit weight
    apart, and the span's ends, middle and quarter points give the bow. Evenly
    spaced codes can leave a bit set only where a higher one is, and the fit
    then trades their weights.
    """
    visited = visited_codes(gain_codes, steps)
    low, high = int(visited.min()), int(visited.max())
    width = high - low
    codes = {0, low, high, (low + high) // 2, low + width // 4, low + 3 * width // 4}
    codes |= {low ^ (1 << bit) for bit in range(10) if (1 << bit) <= width}
    # dtc_mc's table reader wants code 0 first
    return sorted(codes)


SCREENED_SEEDS = 3


def seed_table(run, netlist_text, names, codes, seed, held):
    folder = run.folder("dtc_mc")
    offsets = dtc_mc.draw_offsets(names, seed)
    name = f"seed{seed}" if held else f"seed{seed}_first"
    seed_codes, delays = dtc_mc.simulate(folder, run.header, netlist_text, name, codes, offsets, held)
    return np.asarray(seed_codes, dtype=float), np.asarray(delays, dtype=float) * 1e-12


def seed_jobs(run, gain_codes, submit, seeds=dtc_mc.SEEDS):
    """First-edge dtc_mc runs at the codes the 1/64 pattern visits, one job a seed through submit.

    These screen the seeds only; held_worst_seed reruns the likeliest with the code held.
    """
    netlist_text = Path(run.netlist).read_text()
    names = dtc_mc.device_names(netlist_text)
    codes = mc_codes(gain_codes)
    return {seed: submit(seed_table, run, netlist_text, names, codes, seed, False) for seed in seeds}


def held_worst_seed(run, screened, gain_codes, submit, count=SCREENED_SEEDS):
    """Worst seed by the 1/64 tone of its held table, among the seeds whose first-edge tone is largest.

    A held run costs several first-edge runs, so only the `count` seeds with the
    largest first-edge tones are rerun with the code held. Returns the seed, its
    tone, the held tones, the first-edge tones and the seed's held table.
    """
    first_tones = worst_by_tone(screened, gain_codes)[2]
    ranked = sorted(first_tones, key=lambda seed: (-first_tones[seed], seed))[:count]
    netlist_text = Path(run.netlist).read_text()
    names = dtc_mc.device_names(netlist_text)
    codes = mc_codes(gain_codes)
    jobs = {seed: submit(seed_table, run, netlist_text, names, codes, seed, True) for seed in ranked}
    held = {seed: job.result() for seed, job in jobs.items()}
    seed, tone, tones = worst_by_tone(held, gain_codes)
    return seed, tone, tones, first_tones, held[seed]


BISECTIONS = re.compile(r"^let nbisect\s*=\s*\d+\s*$", re.M)
PLAN_END = re.compile(r"^while run le pwrrun\s*$", re.M)


def short_bbpd_deck(deck, bisections):
    """The bbpd bench deck cut to its zero-skew runs: the bracket and fewer bisection steps."""
    if len(BISECTIONS.findall(deck)) != 1 or len(PLAN_END.findall(deck)) != 1:
        raise FitError("the bbpd bench deck has no single bisection count and run loop to shorten")
    deck = BISECTIONS.sub(f"let nbisect = {bisections}", deck)
    return PLAN_END.sub("while run lt polrun", deck)


def printed_figure(text, name, folder, reach=100.0):
    values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise FitError(f"the run printed {len(values)} {name} lines; see {folder}")
    try:
        value = float(values[0])
    except ValueError:
        raise FitError(f"unparsed {name} {values[0]!r}; see {folder}") from None
    if not math.isfinite(value) or abs(value) > reach:
        raise FitError(f"{name} {value} is out of reach; see {folder}")
    return value


def detector_figures(run, bisections=5):
    """zero_skew_ps and divb_lead_ps of the bbpd bench at this corner, in seconds.

    Only the bench's bracket and bisection runs are made, with fewer steps.
    """
    folder = run.folder("bench_bbpd_short")
    text = run.ngspice(folder, short_bbpd_deck(run.bench_deck("bbpd"), bisections), "bbpd")
    return (printed_figure(text, "zero_skew_ps", folder) * 1e-12,
            printed_figure(text, "divb_lead_ps", folder) * 1e-12)


def short_codes():
    """Codes 0, 1, 2 and 4, both sides of every carry from bit 3 up, and 1023."""
    codes = {0, 1, 2, 4, FULL_FINE}
    for bit in range(3, 10):
        codes |= {2 ** bit - 1, 2 ** bit}
    return sorted(codes)


SWEEP = re.compile(r"^\* codes 0 to \d+.*?^end\s*$", re.M | re.S)
EDGE_LEVEL = re.compile(r"^let edge\s*=", re.M)


def short_dtc_deck(deck, codes):
    """The dtc bench deck with its code sweep cut to the given codes.

    Each run stops at the code's own edge, as in the bench.
    """
    if len(SWEEP.findall(deck)) != 1 or len(EDGE_LEVEL.findall(deck)) != 1:
        raise FitError("the dtc bench deck has no single code sweep and edge level to shorten")
    sweep = "\n".join(["* codes of the model's fit", *dtc_mc.code_sweep(codes, "dtc_table.csv")])
    return SWEEP.sub(lambda _: sweep, deck)


def short_dtc_table(run, codes=None):
    """The dtc bench at this corner, at the codes the fit needs; codes and delays in ps."""
    codes = short_codes() if codes is None else codes
    folder = run.folder("bench_dtc_short")
    run.ngspice(folder, short_dtc_deck(run.bench_deck("dtc"), codes), "dtc")
    measured, delays = dtc_measure.read_table(folder / "dtc_table.csv")
    if list(measured) != list(codes):
        raise FitError(f"the short dtc run wrote other codes than it ran; see {folder}")
    return np.asarray(measured, dtype=int), np.asarray(delays, dtype=float)


def placeholder_sources(corner):
    """Noise sources until the budget's own measurement is in place."""
    level = -82.0 if corner == "ss" else -84.0
    f_dco = 6.4e9
    return {"ring_c_s": 10 ** (level / 10) * 1e12 / f_dco ** 2, "ring_flicker_hz": 0.0, "ring_l1m_dbc": level,
            "dtc_sigma_s": 0.3e-12, "refrx_sigma_s": 0.15e-12, "div_sigma_s": 0.1e-12,
            "det_sigma_s": 0.2e-12, "f_dco_hz": f_dco}
