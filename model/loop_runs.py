# -----------------------------------------------------------------------------
# loop_runs.py  Fitted model runs: parameters, noise and records
# -----------------------------------------------------------------------------

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit as fitting  # noqa: E402
import run_model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF = 250e6
FIRST_EDGE = 2e-9
RESET = 5e-9
NOISE_PHASE = 0.5


@dataclass
class Corner:
    """Everything the model takes from one corner's block runs."""
    name: str
    vdd: float
    ring: dict
    dtc: dict
    zero_skew: float
    sources: dict
    divider_skew: float
    extra: dict = field(default_factory=dict)


@dataclass
class Record:
    folder: Path
    name: str
    params: dict
    wave: dict
    trace: dict
    ckdtc: np.ndarray
    skews: np.ndarray
    ring_edges: np.ndarray
    trace_times: np.ndarray
    noise: dict
    seconds: float
    divider_rises: np.ndarray = None
    end: float = None


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

# Parameters of dco_va that the fit sets, each given to the deck as ring_<name>
RING_MODEL_NAMES = (("p0", "pb", "pb2", "pb3", "pf", "pbf", "q2", "q3")
                    + tuple(f"k{index}" for index in range(fitting.MAX_KNOTS))
                    + tuple(f"c{index}" for index in range(fitting.MAX_KNOTS)))


def deck_params(corner, dtc, stop_s, tref0=FIRST_EDGE, reset=RESET):
    """Deck parameters from the corner's fit, with the DTC fit given."""
    ring = corner.ring
    knots = list(ring["corr_bands"]) + [ring["corr_bands"][-1]] * (fitting.MAX_KNOTS - len(ring["corr_bands"]))
    values_at = list(ring["corr_s"]) + [ring["corr_s"][-1]] * (fitting.MAX_KNOTS - len(ring["corr_s"]))
    values = {
        "vdd": corner.vdd, "trst": reset, "tref0": tref0, "tstop": stop_s,
        **{f"ring_{key}": ring[key] for key in ("p0", "pb", "pb2", "pb3", "pf", "pbf")},
        "ring_q2": ring.get("q2", 0.0), "ring_q3": ring.get("q3", 0.0),
        **{f"ring_k{index}": value for index, value in enumerate(knots)},
        **{f"ring_c{index}": value for index, value in enumerate(values_at)},
        "dtc_t0": dtc["t0"], **{f"dtc_w{bit}": dtc["weights"][bit] for bit in range(10)},
        "dtc_bow2": dtc["bow2"], "dtc_bow3": dtc["bow3"],
        "divb_delay": run_model.NOMINAL["div_delay"] + corner.divider_skew,
        "zero_skew": corner.zero_skew,
    }
    return run_model.deck_parameters(run_model.NOMINAL, **values)


def first_ckr_after_reset(tref0=FIRST_EDGE, reset=RESET):
    """Time of the ckr rising edge that the trace numbers cycle 0."""
    half = 0.5 / F_REF
    count = math.floor((reset - tref0 - half) * F_REF) + 1
    return tref0 + half + count / F_REF


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

def ring_sequence(sources, cycles, rng, f_ref=F_REF):
    """Held fractional frequency deviation per reference cycle, white and flicker FM.

    A white-FM constant c (variance c tau) held over intervals T needs an rms
    deviation of sqrt(c / T). Flicker FM is the same white sequence shaped by
    sqrt(1 + f_corner / f) in frequency.
    """
    c = sources["ring_c_s"]
    corner = sources.get("ring_flicker_hz", 0.0)
    if not c >= 0 or not corner >= 0:
        raise run_model.ModelError("ring noise constants must not be negative")
    white = rng.standard_normal(cycles) * math.sqrt(c * f_ref)
    if corner > 0:
        spectrum = np.fft.rfft(white)
        freqs = np.fft.rfftfreq(cycles, 1 / f_ref)
        freqs[0] = freqs[1]
        white = np.fft.irfft(spectrum * np.sqrt(1 + corner / freqs), cycles)
    return white


def warming_ramp(cycles, slope_ppm_us, f_ref=F_REF):
    """Held fractional frequency of a steady drift from the first reference cycle, slope in ppm/us."""
    return slope_ppm_us * np.arange(cycles) / f_ref


def seed_offset(environ, name="MODEL_NOISE_SEED"):
    """Whole offset added to every noise seed of a bench run, from the environment; 0 when unset."""
    text = environ.get(name)
    if text is None or text.strip() == "":
        return 0
    try:
        offset = int(text.strip())
    except ValueError:
        raise run_model.ModelError(f"{name}={text!r} is not a whole number") from None
    if offset < 0:
        raise run_model.ModelError(f"{name}={offset} is negative, and the seeds must stay at 0 or above")
    return offset


def time_sigma(sources):
    return math.sqrt(sum(sources[key] ** 2 for key in ("dtc_sigma_s", "refrx_sigma_s", "div_sigma_s",
                                                        "det_sigma_s")))


def write_noise(folder, corner, cycles, seed, tref0=FIRST_EDGE, quiet=False, scale=1.0, tone=None, ramp=0.0):
    """Seeded ring and time noise records, changing half a reference cycle after each edge.

    tone, as (amplitude in s, period in reference cycles), adds a sine to the
    time noise that reference edge m sees as amplitude * sin(2 pi m / period).
    ramp adds a steady drift of the ring's frequency in ppm/us (negative as a
    die warms), which scale leaves alone.
    """
    folder = Path(folder)
    stop = tref0 + (cycles + 4) / F_REF
    if quiet and ramp:
        raise run_model.ModelError("a noise-free run takes no warming ramp")
    if quiet:
        run_model.write_quiet(folder, stop)
        return {"times": np.array([0.0]), "ring": np.zeros(1), "time": np.zeros(1), "seed": None}
    rng = np.random.default_rng(seed)
    times = tref0 + (np.arange(cycles + 4) + NOISE_PHASE) / F_REF
    ring = scale * ring_sequence(corner.sources, cycles + 4, rng) + warming_ramp(cycles + 4, ramp)
    time_noise = scale * rng.standard_normal(cycles + 4) * time_sigma(corner.sources)
    if tone is not None:
        amplitude, period = tone
        time_noise = time_noise + amplitude * np.sin(2 * np.pi * (np.arange(cycles + 4) + 1) / period)
    run_model.write_record(folder / "ring_noise.txt", times, ring * 1e6)
    run_model.write_record(folder / "time_noise.txt", times, time_noise * 1e12)
    return {"times": times, "ring": ring, "time": time_noise, "seed": seed}


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run(folder, name, corner, registers, cycles, dtc=None, seed=None, tref0=FIRST_EDGE,
        logic=None, scale=1.0, later=None, gap=0, tone=None, reset=RESET, ramp=0.0):
    """One model run from reset; seed None runs it noise-free."""
    folder = Path(folder) / name
    logic = Path(logic) if logic else ROOT / "build" / "cosim" / "pll_ctrl_cosim.so"
    run_model.prepare(folder, logic)
    stop = run_model.stop_time(tref0 + (cycles + 1) / F_REF)
    params = deck_params(corner, dtc or corner.dtc, stop, tref0, reset)
    noise = write_noise(folder, corner, cycles, seed, tref0, quiet=seed is None, scale=scale, tone=tone, ramp=ramp)
    run_model.write_registers(folder, registers, later, gap)
    wave, seconds = run_model.simulate(folder, name, params)
    trace = run_model.read_trace(folder / f"{name}.pll_trace.csv",
                                 ("cycle", "state", "a", "d", "cb", "fb", "g", "bb", "lock", "cal_fail",
                                  "alpha", "beta", "mon_step"))
    rises = run_model.read_rises(folder / f"{name}.div_events.txt")
    ckdtc, skews = run_model.edge_record(wave, params, rises)
    edges = run_model.ring_edges(wave["time"], wave["v(cyc)"])
    trace_times = first_ckr_after_reset(tref0, reset) + trace["cycle"] / F_REF
    return Record(folder, name, params, wave, trace, ckdtc, skews, edges, trace_times, noise, seconds, rises,
                  float(wave["time"][-1]))


def noise_free_run(corner, registers, tref0, cycles, folder, logic=None, reset=RESET):
    """Noise-free model run from the given register fields, reference start and reset release.

    Returns the reference edge times, the detector skews (transistor convention,
    even at the corner's zero skew, each paired with the divider's own edge) and
    the logic's trace by column. This is the model side of the transistor loop's
    agreement row.
    """
    record = run(folder, "agreement", corner, registers, cycles, tref0=tref0, logic=logic, reset=reset)
    return {"reference_edges": tref0 + np.arange(len(record.ckdtc)) / F_REF, "ckdtc": record.ckdtc,
            "skews": record.skews, "zero_skew": corner.zero_skew, "trace": record.trace,
            "trace_times": record.trace_times, "divider_rises": record.divider_rises}


# -----------------------------------------------------------------------------
# Corner fit
# -----------------------------------------------------------------------------

SWEEP_BANDS = (127, 112, 96, 80, 64, 48, 0)
TARGETS = ((6.4e9, fitting.FINE_SHAPE_CODES), (4.8e9, (0, fitting.FULL_FINE)))
BAND_REACH = 6


def target_band(spice_run, target, points, log=print):
    """Band at fine code 512 nearest the target, chosen as the transistor loop's search chooses it.

    The bands on either side of the target are run at fine code 512, both of them kept
    as points, so that the loop's band and its neighbour each carry their own correction.
    """
    known = {cb: frequency for cb, fb, frequency in points if fb == 512}

    def at_mid(cb):
        if cb not in known:
            known[cb] = fitting.ring_frequency(spice_run, cb, 512, target)
            points.append((cb, 512, known[cb]))
            log(f"model: ring cb {cb:3d} fb  512 {known[cb] / 1e9:.4f} GHz")
        return known[cb]

    # first guess from a cubic of the period over the bands run so far
    bands = np.array(sorted(known), dtype=float)
    periods = np.array([1 / known[cb] for cb in sorted(known)])
    every = np.arange(fitting.FULL_BAND + 1)
    guess = 1 / np.polyval(np.polyfit(bands, periods, min(3, len(bands) - 1)), every)
    below = every[guess <= target]
    low = int(below.max()) if len(below) else 0
    low = min(max(low, 0), fitting.FULL_BAND - 1)
    for _ in range(BAND_REACH):
        if at_mid(low) > target and low > 0:
            low -= 1
        elif at_mid(low + 1) < target and low + 1 < fitting.FULL_BAND:
            low += 1
        else:
            break
    f_low, f_high = at_mid(low), at_mid(low + 1)
    if not f_low <= target <= f_high:
        raise fitting.FitError(f"bands {low} and {low + 1} do not straddle {target / 1e9:.3f} GHz")
    return low if target - f_low <= f_high - target else low + 1


def ring_points(spice_run, log=print):
    """Transistor ring points: the sweep bands at fine code 512, then the bands about each target.

    At 6.4 GHz the loop's band is run at the fine codes that give the fine shape, at
    4.8 GHz at the ends of its fine range.
    """
    points, f_guess = [], 12e9
    for cb in SWEEP_BANDS:
        frequency = fitting.ring_frequency(spice_run, cb, 512, f_guess)
        points.append((cb, 512, frequency))
        log(f"model: ring cb {cb:3d} fb  512 {frequency / 1e9:.4f} GHz")
        f_guess = frequency * 0.8
    for target, codes in TARGETS:
        cb = target_band(spice_run, target, points, log)
        for fb in codes:
            if any(point[:2] == (cb, fb) for point in points):
                continue
            frequency = fitting.ring_frequency(spice_run, cb, fb, target)
            points.append((cb, fb, frequency))
            log(f"model: ring cb {cb:3d} fb {fb:4d} {frequency / 1e9:.4f} GHz")
    return points


class CornerFit:
    """Block runs of the corner fit, side by side.

    The detector and DTC runs go to the pool at once; the ring points run in the
    caller's thread meanwhile, because each point's guess follows the one before.
    ring, dtc and extra are ready on return; the detector's zero point is waited for
    only where it is read.
    """

    def __init__(self, spice_run, pool, log=print):
        self.run, self.log = spice_run, log
        self.detector_job = pool.submit(fitting.detector_figures, spice_run)
        dtc_job = pool.submit(fitting.short_dtc_table, spice_run)
        self.points = ring_points(spice_run, log)
        self.ring = fitting.fit_ring(self.points)
        worst = max(abs(fitting.ring_frequency_model(self.ring, cb, fb) / f - 1) for cb, fb, f in self.points)
        log(f"model: ring fit worst error {worst * 1e6:.0f} ppm over {len(self.points)} points")
        codes, delays = dtc_job.result()
        self.dtc = fitting.fit_dtc(codes, delays)
        log(f"model: DTC fit over {len(codes)} codes, slope {fitting.dtc_slope(self.dtc) * 1e12:.4f} ps a code, "
            f"worst residual {self.dtc['residual_s'] * 1e12:.3f} ps")
        self.extra = {"ring_points": self.points, "dtc_table": (codes, delays)}
        self._zero = None

    def zero_skew(self):
        """Detector zero skew and divb lead in seconds, once the detector run has ended."""
        if self._zero is None:
            self._zero = self.detector_job.result()
            self.log(f"model: detector zero skew {self._zero[0] * 1e12:.2f} ps, "
                     f"divb leads div by {self._zero[1] * 1e12:.2f} ps")
        return self._zero

    def corner(self, sources=None):
        """The corner, once the detector run has ended; a noise-free use may leave sources out."""
        if sources is None:
            sources = fitting.placeholder_sources(self.run.corner)
        zero, divb_lead = self.zero_skew()
        return Corner(self.run.corner, self.run.vdd, self.ring, self.dtc, zero, sources,
                      divider_skew=-divb_lead, extra=self.extra)


def fit_corner(spice_run, sources=None, log=print, workers=2):
    """Block runs at the corner and the nominal fit: ring, DTC and detector zero point."""
    with ThreadPoolExecutor(workers) as pool:
        return CornerFit(spice_run, pool, log).corner(sources)
