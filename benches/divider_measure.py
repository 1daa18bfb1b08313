#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# divider_measure.py  Divider figures from the testbench waveforms
# -----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

BASE_MODULUS = 16
WORDS = (0, 9, 10, 15)
SWEEP_WORD = 15
SETTLE_EDGES = 2
MIN_CYCLES = 2
MIN_TOGGLE_CYCLES = 6
CLOCK_TOLERANCE = 0.02
SWEEP_HEADER = "index,freq_hz"
COLUMNS = ("time", "v(ckd)", "v(div)", "v(divb)", "v(p0)", "v(p1)", "v(p2)", "v(p3)")


class WaveError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise WaveError(f"{path}: header must be {' '.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise WaveError(f"{path}:{number}: expected {len(COLUMNS)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveError(f"{path}:{number}: unreadable line") from None

    data = np.array(rows)
    if len(data) < 10 or not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: too short or not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: time does not rise")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def crossings(time, value, level, rising=True):
    above = value >= level
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def word_at(wave, instant, level):
    word = 0
    for bit in range(4):
        value = np.interp(instant, wave["time"], wave[f"v(p{bit})"])
        word |= int(value >= level) << bit
    return word


def clock_ghz(wave, level):
    edges = crossings(wave["time"], wave["v(ckd)"], level)
    if len(edges) < 3:
        raise WaveError("fewer than three ckd edges")
    return 1e-9 / float(np.median(np.diff(edges)))


# -----------------------------------------------------------------------------
# Division cycles
# -----------------------------------------------------------------------------

def cycles(wave, level):
    """Start time and ckd edge count of every whole cycle after the start-up."""
    clock = crossings(wave["time"], wave["v(ckd)"], level)
    starts = crossings(wave["time"], wave["v(div)"], level)[SETTLE_EDGES:]
    counts = [int(np.count_nonzero((clock > first) & (clock <= second)))
              for first, second in zip(starts[:-1], starts[1:])]
    return starts[:-1], counts


def phase_times(wave, level):
    """Least div high time after, and low time before, each rising edge (s)."""
    time, div = wave["time"], wave["v(div)"]
    rises = crossings(time, div, level)[SETTLE_EDGES:]
    falls = crossings(time, div, level, rising=False)
    highs, lows = [], []
    for rise in rises:
        after, before = falls[falls > rise], falls[falls < rise]
        if len(after):
            highs.append(after[0] - rise)
        if len(before):
            lows.append(rise - before[-1])
    if not highs or not lows:
        raise WaveError("no whole div phase")
    return min(highs), min(lows)


def skew(wave, level):
    """Mean divb fall minus div rise (s), positive when divb is late."""
    time = wave["time"]
    rises = crossings(time, wave["v(div)"], level)[SETTLE_EDGES:]
    falls = crossings(time, wave["v(divb)"], level, rising=False)
    gaps = []
    for rise in rises:
        nearest = falls[np.argmin(np.abs(falls - rise))] if len(falls) else None
        if nearest is not None:
            gaps.append(nearest - rise)
    if not gaps:
        raise WaveError("no divb edge")
    return float(np.mean(gaps))


def fixed_word(wave, level):
    starts, counts = cycles(wave, level)
    if len(counts) < MIN_CYCLES:
        raise WaveError("fewer than two whole division cycles")
    words = {word_at(wave, start, level) for start in starts}
    if len(words) != 1:
        raise WaveError(f"word changes in a fixed-word case: {sorted(words)}")
    word = words.pop()
    expected = BASE_MODULUS + word
    worst = max(counts, key=lambda count: abs(count - expected))
    return word, worst


def passes(wave, level, word):
    starts, counts = cycles(wave, level)
    if len(counts) < MIN_CYCLES:
        return False
    return all(count == BASE_MODULUS + word for count in counts)


def sweep_list(path):
    """Index and set frequency (GHz) of every speed-sweep point."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no sweep list")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != SWEEP_HEADER:
        raise WaveError(f"{path}: header must be {SWEEP_HEADER}")
    points = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            index, frequency = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise WaveError(f"{path}:{number}: unreadable line") from None
        if len(fields) != 2 or not np.isfinite(frequency) or frequency <= 0:
            raise WaveError(f"{path}:{number}: unreadable line")
        points.append((index, 1e-9 * frequency))
    if not points:
        raise WaveError(f"{path}: no sweep points")
    return points


def sweep(folder, level):
    """Set frequency (GHz) and pass of every sweep point.

    A point passes only when ckd runs within CLOCK_TOLERANCE of its set
    frequency and every cycle counts 31. A stand-in clock that cannot follow
    its source fails the point instead of moving it to another frequency.
    """
    results = []
    for index, frequency in sweep_list(Path(folder) / "divider_sweep.csv"):
        wave = read_wave(Path(folder) / f"divider_sweep_{index}")
        try:
            clock = clock_ghz(wave, level)
        except WaveError:
            clock = 0.0
        good = abs(clock - frequency) <= CLOCK_TOLERANCE * frequency
        results.append((frequency, good and passes(wave, level, SWEEP_WORD)))
    return results


def fmax(results):
    """Highest frequency below which every swept point passes, 0 if none."""
    best = 0.0
    for frequency, good in sorted(results):
        if not good:
            break
        best = frequency
    return best


def toggle(wave, level):
    """Sequence errors, cycles checked, least word-to-edge margin (s)."""
    starts, counts = cycles(wave, level)
    if len(starts) == 0:
        raise WaveError("no whole division cycle")
    changes = np.concatenate([
        crossings(wave["time"], wave[f"v(p{bit})"], level, rising=rising)
        for bit in range(4) for rising in (True, False)])
    changes = changes[changes > starts[0]]
    if len(changes) == 0:
        raise WaveError("the word never changes")
    checked = starts > changes.min()
    if np.count_nonzero(checked) < MIN_TOGGLE_CYCLES:
        raise WaveError("too few cycles after the first word change")

    errors = 0
    for start, count in zip(starts[checked], np.array(counts)[checked]):
        if count != BASE_MODULUS + word_at(wave, start, level):
            errors += 1
    rises = crossings(wave["time"], wave["v(div)"], level)[SETTLE_EDGES:]
    margin = float(np.min(np.abs(changes[:, None] - rises[None, :])))
    return errors, int(np.count_nonzero(checked)), margin


def edge_spread(wave, level):
    """Spread of the ckd-to-div delay over the measured cycles (s)."""
    clock = crossings(wave["time"], wave["v(ckd)"], level)
    rises = crossings(wave["time"], wave["v(div)"], level)[SETTLE_EDGES:]
    delays = [rise - clock[clock < rise][-1] for rise in rises if np.any(clock < rise)]
    if len(delays) < MIN_CYCLES:
        raise WaveError("too few div edges")
    return max(delays) - min(delays), float(np.mean(delays))


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def measure(folder, vdd):
    folder = Path(folder)
    level = vdd / 2
    figures = {}

    highs, lows, skews = [], [], []
    found = {}
    for path in sorted(folder.glob("divider_word_*")):
        wave = read_wave(path)
        word, count = fixed_word(wave, level)
        found[word] = count
        high, low = phase_times(wave, level)
        highs.append(high)
        lows.append(low)
        skews.append(skew(wave, level))
    if sorted(found) != sorted(WORDS):
        raise WaveError(f"fixed-word cases {sorted(found)}, expected {list(WORDS)}")
    for word in WORDS:
        figures[f"divider.mod_p{word}"] = found[word]
    figures["divider.high_ps"] = 1e12 * min(highs)
    figures["divider.low_ps"] = 1e12 * min(lows)
    figures["divider.skew_ps"] = 1e12 * float(np.mean(skews))

    results = sweep(folder, level)
    figures["divider.fmax_ghz"] = fmax(results)
    figures["divider.sweep_top_ghz"] = max(frequency for frequency, _ in results)

    wave = read_wave(folder / "divider_toggle")
    errors, checked, margin = toggle(wave, level)
    spread, delay = edge_spread(wave, level)
    figures["divider.seq_errors"] = errors
    figures["divider.seq_cycles"] = checked
    figures["divider.word_margin_ps"] = 1e12 * margin
    figures["divider.delay_ps"] = 1e12 * delay
    figures["divider.edge_spread_ps"] = 1e12 * spread
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        print("divider_measure: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    try:
        figures = measure(folder, float(vdd))
    except (WaveError, ValueError) as error:
        print(f"divider_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
