# -----------------------------------------------------------------------------
# measure.py  Loop figures from ngspice waveforms and edge times
# -----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def _finite(values, label):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasureError(f"{label}: expected a 1-D record")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{label}: NaN or infinite value")
    return array


def _edge_times(values, label):
    edges = _finite(values, label)
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{label}: edge times not increasing")
    return edges


def _waveform(t, v, label):
    t = _finite(t, "time")
    v = _finite(v, label)
    if len(t) != len(v):
        raise MeasureError(f"{label}: {len(v)} samples against {len(t)} times")
    if len(t) < 2:
        raise MeasureError(f"{label}: fewer than two samples")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def _nearest(edges, time, reach, label):
    if len(edges) == 0:
        raise MeasureError(f"{label}: no edges")
    index = int(np.argmin(np.abs(edges - time)))
    if abs(edges[index] - time) > reach:
        raise MeasureError(f"{label}: no edge within {reach:.3e} s of {time:.6e} s")
    return index


# -----------------------------------------------------------------------------
# Waveform files
# -----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Read an ngspice wrdata file into {"time": t, name: values, ...}.

    Both layouts are read: a time column before every vector (the default) and
    one shared time column (wr_singlescale). A wr_vecnames header must list the
    vectors exactly as given in names, in the same order.
    """
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    lines = Path(path).read_text().split("\n")
    if lines[-1] == "":
        lines.pop()

    # optional header
    header = None
    first = 1
    if lines and lines[0].split()[:1] == ["time"]:
        header = lines.pop(0).lower().split()
        first = 2

    # numbers
    rows = []
    for number, line in enumerate(lines, start=first):
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")

    # layout
    width = len(rows[0])
    paired = width == 2 * len(names)
    if not paired and width != len(names) + 1:
        raise MeasureError(f"{path}: {width} columns for {len(names)} vectors")
    for number, row in enumerate(rows, start=first):
        if len(row) != width:
            raise MeasureError(f"{path}:{number}: {len(row)} columns, expected {width}")
    lowered = [name.lower() for name in names]
    if paired:
        expected = [word for name in lowered for word in ("time", name)]
    else:
        expected = ["time"] + lowered
    if header is not None and header != expected:
        raise MeasureError(f"{path}: header {header} does not match {expected}")

    data = np.array(rows)
    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if len(bad):
        raise MeasureError(f"{path}:{bad[0] + first}: NaN or infinite value")
    if paired:
        times, values = data[:, 0::2], data[:, 1::2]
        if np.any(times != times[:, :1]):
            raise MeasureError(f"{path}: time columns disagree")
    else:
        times, values = data[:, :1], data[:, 1:]
        if np.any(np.all(values == times, axis=0)):
            raise MeasureError(f"{path}: a vector repeats the time column, so the "
                               "file is paired and the names do not fit it")
    time = times[:, 0].copy()
    backwards = np.flatnonzero(np.diff(time) < 0)
    if len(backwards):
        raise MeasureError(f"{path}:{backwards[0] + first + 1}: time runs backwards")
    if time[-1] <= time[0]:
        raise MeasureError(f"{path}: record spans no time")

    record = {"time": time}
    for column, name in enumerate(names):
        record[name] = values[:, column].copy()
    return record


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def crossings(t, v, level, edge):
    """Times where v crosses level, interpolated linearly between samples."""
    t, v = _waveform(t, v, "signal")
    if edge == "rise":
        index = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    elif edge == "fall":
        index = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# -----------------------------------------------------------------------------
# Loop figures
# -----------------------------------------------------------------------------

def freq_error_ppm(ckout_rise_times, t_start, t_end, f_target,
                   pattern_cycles_ref, f_ref):
    """Mean ckout frequency error over whole modulator patterns, in ppm.

    The window ends at t_end and spans the most whole patterns that fit after
    t_start, so the modulator's phase pattern cancels between its ends.
    """
    edges = _edge_times(ckout_rise_times, "ckout")
    if not (f_target > 0 and f_ref > 0 and pattern_cycles_ref >= 1):
        raise MeasureError("frequencies and pattern length must be positive")
    pattern = pattern_cycles_ref / f_ref

    # rounding guard so that an exact multiple is not lost to float error
    patterns = math.floor((t_end - t_start) / pattern * (1 + 1e-9))
    if patterns < 1:
        raise MeasureError("window holds no whole modulator pattern")
    window_start = t_end - patterns * pattern

    period = 1 / f_target
    first = _nearest(edges, window_start, period, "ckout")
    last = _nearest(edges, t_end, period, "ckout")
    periods = last - first
    if periods < 2:
        raise MeasureError("too few ckout edges in the window")
    frequency = periods / (edges[last] - edges[first])
    return (frequency - f_target) / f_target * 1e6


def pair_edges(rising, falling, reach):
    """Edge times of a complementary pair: midway between each rise and its nearest fall.

    A detector that compares a signal with its complement sees the pair switch where the two
    cross; with the halves off by some picoseconds this is the mean of their own crossings.
    """
    rising = _edge_times(rising, "rising half")
    falling = _edge_times(falling, "falling half")
    if len(rising) == 0:
        raise MeasureError("rising half: no edges")
    partners = np.array([falling[_nearest(falling, edge, reach, "falling half")] for edge in rising])
    return (rising + partners) / 2


def detector_skews(ckdtc_rise, div_rise, t_ref_edges, follow=False):
    """Skew t(div) - t(ckdtc) at the detector for every reference cycle, in s.

    Each t_ref_edges entry opens a cycle that must hold exactly one ckdtc edge,
    so pass only the reference edges whose whole cycle is in the record. Each
    ckdtc edge takes the nearest div edge. With follow, the cycles take
    consecutive div edges from the one before or the one after the first ckdtc
    edge, whichever gives the flatter skews (of two as flat, the nearer), which
    holds a skew near half a period, and the skews must stay within a quarter
    period of each other.
    """
    ckdtc = _edge_times(ckdtc_rise, "ckdtc")
    div = _edge_times(div_rise, "div")
    reference = _edge_times(t_ref_edges, "reference")
    if len(reference) < 2:
        raise MeasureError("fewer than two reference edges")
    period = float(np.median(np.diff(reference)))
    ends = np.append(reference[1:], reference[-1] + period)

    fired = []
    for cycle, (start, end) in enumerate(zip(reference, ends)):
        inside = ckdtc[(ckdtc >= start) & (ckdtc < end)]
        if len(inside) != 1:
            raise MeasureError(f"reference cycle {cycle}: {len(inside)} ckdtc edges")
        fired.append(inside[0])
    fired = np.array(fired)

    if follow:
        before = int(np.searchsorted(div, fired[0], side="right")) - 1
        runs = [div[first:first + len(fired)] - fired for first in (before, before + 1)
                if first >= 0 and first + len(fired) <= len(div)]
        if not runs:
            raise MeasureError("div: too few edges to follow the reference")
        # of two equally flat runs, the nearer one
        flattest = min(np.ptp(run) for run in runs)
        skews = min((run for run in runs if np.ptp(run) <= flattest + 1e-12), key=lambda run: abs(np.mean(run)))
        if np.ptp(skews) > period / 4 or np.max(np.abs(skews)) > period / 2 + period / 4:
            raise MeasureError("div edges do not follow the reference")
        return skews

    skews = []
    used = set()
    for cycle, edge in enumerate(fired):
        index = _nearest(div, edge, period / 2, f"div, reference cycle {cycle}")
        if index in used:
            raise MeasureError(f"reference cycle {cycle}: div edge already paired")
        used.add(index)
        skews.append(div[index] - edge)
    return np.array(skews)


def hold_error_ps(skews_s, zero_skew_s, last_n=32):
    """Largest |skew - zero_skew| over the last last_n cycles, in ps."""
    skews = _finite(skews_s, "skew")
    zero = float(_finite([zero_skew_s], "zero skew")[0])
    if last_n < 1 or len(skews) < last_n:
        raise MeasureError(f"{len(skews)} cycles, {last_n} needed")
    return float(np.max(np.abs(skews[-last_n:] - zero))) * 1e12


def settle_cycle(skews_s, zero_skew_s, tol_s, hold_n=32):
    """First cycle from which |skew - zero_skew| stays within tol_s to the end.

    Returns None when that tail is shorter than hold_n cycles.
    """
    skews = _finite(skews_s, "skew")
    zero = float(_finite([zero_skew_s], "zero skew")[0])
    if hold_n < 1 or len(skews) < hold_n:
        raise MeasureError(f"{len(skews)} cycles, {hold_n} needed")
    outside = np.flatnonzero(np.abs(skews - zero) > tol_s)
    first = 0 if len(outside) == 0 else int(outside[-1]) + 1
    return first if len(skews) - first >= hold_n else None


def average_power_mw(t, i_supply, vdd, t_start, t_end):
    """Mean power delivered by a supply over [t_start, t_end], in mW.

    ngspice gives i(vsource) as the current into the source's positive
    terminal, so a supply that delivers current reads negative. The sign is
    turned here so that delivered power is positive.
    """
    t, current = _waveform(t, i_supply, "supply current")
    if not t[0] <= t_start < t_end <= t[-1]:
        raise MeasureError("power window outside the record")

    # trapezoid over the window
    inside = (t > t_start) & (t < t_end)
    grid = np.concatenate(([t_start], t[inside], [t_end]))
    samples = np.concatenate((np.interp([t_start], t, current),
                              current[inside],
                              np.interp([t_end], t, current)))
    charge = np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid))
    return -vdd * charge / (t_end - t_start) * 1e3


# -----------------------------------------------------------------------------
# Lock in the hold window
# -----------------------------------------------------------------------------

def sample_bits(t, v, times, vdd):
    """Logic levels of v at the given times, as 0 and 1.

    A sample between 20 % and 80 % of vdd is no decision and raises, as do times outside
    the record.
    """
    t, v = _waveform(t, v, "bit signal")
    times = _finite(times, "sample times")
    if not vdd > 0:
        raise MeasureError("vdd must be positive")
    if len(times) == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError("sample times outside the record")
    levels = np.interp(times, t, v)
    undecided = np.flatnonzero((levels > 0.2 * vdd) & (levels < 0.8 * vdd))
    if len(undecided):
        index = undecided[0]
        raise MeasureError(f"sample at {times[index]:.6e} s reads {levels[index]:.3f} V, no logic level")
    return (levels >= 0.5 * vdd).astype(int)


def _bits(values, label):
    bits = np.asarray(values)
    if bits.ndim != 1 or len(bits) == 0:
        raise MeasureError(f"{label}: expected a non-empty 1-D record")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError(f"{label}: values other than 0 and 1")
    return bits.astype(int)


def ones_pct(bits):
    """Share of ones in a record of decisions, in percent."""
    bits = _bits(bits, "bb")
    return 100.0 * np.count_nonzero(bits) / len(bits)


def both_signs(bits):
    bits = _bits(bits, "bb")
    return bool(bits.min() == 0 and bits.max() == 1)


def _hold_errors(skews_s, zero_skew_s, last_n):
    skews = _finite(skews_s, "skew")
    zero = float(_finite([zero_skew_s], "zero skew")[0])
    if last_n < 1 or len(skews) < last_n:
        raise MeasureError(f"{len(skews)} cycles, {last_n} needed")
    return skews[-last_n:] - zero


def hold_mean_ps(skews_s, zero_skew_s, last_n=32):
    """Mean of skew - zero_skew over the last last_n cycles, in ps."""
    return float(np.mean(_hold_errors(skews_s, zero_skew_s, last_n))) * 1e12


def pattern_amplitude_ps(skews_s, zero_skew_s, last_n, pattern):
    """Half the spread of the per-phase means of skew - zero_skew over the last last_n cycles.

    Phases are counted back from the last cycle, so the result does not depend on how
    many cycles came before the window. Every phase needs at least two cycles.
    """
    errors = _hold_errors(skews_s, zero_skew_s, last_n)
    if pattern < 2 or last_n < 2 * pattern:
        raise MeasureError(f"a pattern of {pattern} needs at least {2 * pattern} cycles")
    phases = (np.arange(last_n) - last_n) % pattern
    means = [errors[phases == phase].mean() for phase in range(pattern)]
    return float(max(means) - min(means)) / 2 * 1e12


def sign_disagreements(skews_s, zero_skew_s, bits, margin_s):
    """Cycles whose decision disagrees with the sign of skew - zero_skew by more than margin_s.

    bb is 1 when the divider edge comes first, that is for a skew below the zero point.
    """
    skews = _finite(skews_s, "skew")
    bits = _bits(bits, "bb")
    if len(bits) != len(skews):
        raise MeasureError(f"{len(bits)} decisions against {len(skews)} skews")
    errors = skews - float(_finite([zero_skew_s], "zero skew")[0])
    wrong = ((errors < -margin_s) & (bits == 0)) | ((errors > margin_s) & (bits == 1))
    return int(np.count_nonzero(wrong))


# -----------------------------------------------------------------------------
# DTC gain at the loop's codes
# -----------------------------------------------------------------------------

def pattern_gain(codes, delays_s, period_s, residues, g_low, g_high, step=0.01):
    """DTC gain g (codes a DCO period) that keeps the detector skew flat over the pattern.

    The phase with residue a meets the code round(g(1 - a)) and a divider edge a periods
    early, so its skew is delay(code) + a·T up to a constant. The delay between measured
    codes is interpolated linearly. g is chosen on the unrounded codes g(1 - a), because the
    rounded spread is flat over steps of g. Returns g and half the spread of the skews at
    the rounded codes of that g; among equal spreads the lower g is kept.
    """
    codes = _finite(codes, "codes")
    delays = _finite(delays_s, "delays")
    residues = _finite(residues, "residues")
    if len(codes) != len(delays) or len(codes) < 2:
        raise MeasureError("codes and delays must pair up, two at least")
    if np.any(np.diff(codes) <= 0):
        raise MeasureError("codes not increasing")
    if not (period_s > 0 and 0 < g_low <= g_high and step > 0):
        raise MeasureError("period, gain range and step must be positive")
    if len(residues) < 2 or np.any((residues < 0) | (residues >= 1)):
        raise MeasureError("residues must lie in [0, 1), two at least")

    def spread(used):
        if used.min() < codes[0] or used.max() > codes[-1]:
            raise MeasureError(f"codes {used.min():.1f} to {used.max():.1f} lie outside the "
                               f"measured {codes[0]:.0f} to {codes[-1]:.0f}")
        skews = np.interp(used, codes, delays) + residues * period_s
        return (skews.max() - skews.min()) / 2

    best = None
    for g in np.arange(g_low, g_high + step / 2, step):
        unrounded = spread(g * (1 - residues))
        if best is None or unrounded < best[1] - 1e-18:
            best = (float(g), unrounded)
    g = best[0]
    return g, float(spread(np.floor(g * (1 - residues) + 0.5)))

