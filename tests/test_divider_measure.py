# -----------------------------------------------------------------------------
# test_divider_measure.py  Known-answer tests of the divider figures
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import divider_measure as dm  # noqa: E402
from divider_measure import WaveError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

VDD = 0.7
LEVEL = VDD / 2
T_CK = 1 / 6.4e9
DELAY = 40e-12
RAMP = 10e-12


# -----------------------------------------------------------------------------
# Synthetic waveforms
# -----------------------------------------------------------------------------

def square(time, edges, start_high=False):
    """Rail-to-rail signal with linear ramps, toggling at every edge time."""
    value = np.full_like(time, VDD if start_high else 0.0)
    level = start_high
    for edge in edges:
        ramp = np.clip((time - edge) / RAMP + 0.5, 0.0, 1.0)
        value = value + (VDD * ramp if not level else -VDD * ramp)
        level = not level
    return value


def chain(moduli, high_periods):
    """Ideal divider: div rises after every modulus, high for high_periods."""
    rises, falls, start = [], [], 2.0
    for modulus, high in zip(moduli, high_periods):
        rises.append(start * T_CK + DELAY)
        falls.append((start + high) * T_CK + DELAY)
        start += modulus
    return np.array(rises), np.array(falls), start


def write(path, time, ckd, div, divb, words):
    bits = [[VDD * ((word >> bit) & 1) for word in words] for bit in range(4)]
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<15}" for name in dm.COLUMNS) + "\n")
        for index in range(len(time)):
            row = [time[index], ckd[index], div[index], divb[index]]
            row += [bits[bit][index] for bit in range(4)]
            handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")


def fixed_case(path, word, cycles=5, skew=5e-12):
    modulus = dm.BASE_MODULUS + word
    high = 8 + (word & 7)
    rises, falls, stop = chain([modulus] * cycles, [high] * cycles)
    time = np.arange(0.0, stop * T_CK, 1e-12)
    edges = np.sort(np.concatenate([np.arange(0.0, stop) * T_CK,
                                    (np.arange(0.0, stop) + 0.5) * T_CK]))
    ckd = square(time, edges[edges > 0], start_high=True)
    div = square(time, np.sort(np.concatenate([rises, falls])))
    divb = square(time, np.sort(np.concatenate([rises, falls])) + skew, start_high=True)
    write(path, time, ckd, div, divb, np.full(len(time), word))
    return high, modulus - high


def toggle_case(path, slip=False, cycles=12):
    words = [9 if index % 2 == 0 else 10 for index in range(cycles)]
    used = ([9] + words[:-1]) if slip else words
    moduli = [dm.BASE_MODULUS + word for word in used]
    rises, falls, stop = chain(moduli, [8] * cycles)
    time = np.arange(0.0, stop * T_CK, 1e-12)
    edges = np.sort(np.concatenate([np.arange(0.0, stop) * T_CK,
                                    (np.arange(0.0, stop) + 0.5) * T_CK]))
    ckd = square(time, edges[edges > 0], start_high=True)
    div = square(time, np.sort(np.concatenate([rises, falls])))
    divb = square(time, np.sort(np.concatenate([rises, falls])), start_high=True)

    # word changes 1.7 ns after each div edge, as placed by the testbench
    changes = rises + 1.7e-9
    word = np.full(len(time), words[0])
    for index, change in enumerate(changes[:-1]):
        word[time >= change] = words[index + 1]
    write(path, time, ckd, div, divb, word)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("word", [0, 9, 10, 15])
def test_fixed_word_modulus(tmp_path, word):
    path = tmp_path / "divider_word_0"
    fixed_case(path, word)
    assert dm.fixed_word(dm.read_wave(path), LEVEL) == (word, 16 + word)


def test_phase_times_not_swapped(tmp_path):
    path = tmp_path / "divider_word_0"
    high, low = fixed_case(path, 9)
    measured_high, measured_low = dm.phase_times(dm.read_wave(path), LEVEL)
    assert measured_high == pytest.approx(high * T_CK, abs=1e-12)
    assert measured_low == pytest.approx(low * T_CK, abs=1e-12)
    assert high != low


@pytest.mark.parametrize("skew", [5e-12, -5e-12])
def test_skew_sign(tmp_path, skew):
    path = tmp_path / "divider_word_0"
    fixed_case(path, 10, skew=skew)
    assert dm.skew(dm.read_wave(path), LEVEL) == pytest.approx(skew, abs=0.2e-12)


def test_clock_frequency(tmp_path):
    path = tmp_path / "divider_word_0"
    fixed_case(path, 0)
    assert dm.clock_ghz(dm.read_wave(path), LEVEL) == pytest.approx(6.4, rel=1e-3)


def test_edge_delay(tmp_path):
    path = tmp_path / "divider_toggle"
    toggle_case(path)
    spread, delay = dm.edge_spread(dm.read_wave(path), LEVEL)
    assert delay == pytest.approx(DELAY, abs=0.5e-12)
    assert spread == pytest.approx(0.0, abs=0.5e-12)


# -----------------------------------------------------------------------------
# Worst picks in both orders
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("results, expected", [
    ([(7.0, True), (8.0, False), (9.0, True)], 7.0),
    ([(9.0, True), (8.0, False), (7.0, True)], 7.0),
    ([(6.4, False), (7.0, True)], 0.0),
    ([(7.0, True), (6.4, True)], 7.0),
])
def test_fmax_stops_at_first_failure(results, expected):
    assert dm.fmax(results) == expected


def sweep_case(folder, frequencies, period_scale=None):
    """Speed-sweep files with a fixed word of 15 and ckd at each frequency."""
    lines = ["index,freq_hz"]
    for index, frequency in enumerate(frequencies):
        scale = 1.0 if period_scale is None else period_scale[index]
        period = scale / frequency
        rises = (2 + 31 * np.arange(5)) * period + DELAY
        falls = rises + 8 * period
        stop = 2 + 31 * 5
        time = np.arange(0.0, stop * period, 0.5e-12)
        edges = np.concatenate([np.arange(0.0, stop), np.arange(0.0, stop) + 0.5]) * period
        ckd = square(time, np.sort(edges[edges > 0]), start_high=True)
        div = square(time, np.sort(np.concatenate([rises, falls])))
        write(folder / f"divider_sweep_{index}", time, ckd, div, VDD - div,
              np.full(len(time), 15))
        lines.append(f"{index},{frequency:g}")
    (folder / "divider_sweep.csv").write_text("\n".join(lines) + "\n")


def test_sweep_reads_set_frequencies(tmp_path):
    sweep_case(tmp_path, [6.4e9, 12e9])
    assert dm.sweep(tmp_path, LEVEL) == [(6.4, True), (12.0, True)]


@pytest.mark.parametrize("scale", [[1.0, 1.06], [1.06, 1.0]])
def test_sweep_fails_a_clock_off_its_setting(tmp_path, scale):
    sweep_case(tmp_path, [6.4e9, 12e9], period_scale=scale)
    results = dm.sweep(tmp_path, LEVEL)
    assert [good for _, good in results] == [value == 1.0 for value in scale]


def test_sweep_without_list_fails(tmp_path):
    sweep_case(tmp_path, [6.4e9])
    (tmp_path / "divider_sweep.csv").unlink()
    with pytest.raises(WaveError):
        dm.sweep(tmp_path, LEVEL)


@pytest.mark.parametrize("text", ["", "index,freq\n0,6.4e9\n", "index,freq_hz\n",
                                  "index,freq_hz\n0,6.4e9,1\n", "index,freq_hz\n0,abc\n",
                                  "index,freq_hz\n0,-6.4e9\n"])
def test_garbled_sweep_list_fails(tmp_path, text):
    path = tmp_path / "divider_sweep.csv"
    path.write_text(text)
    with pytest.raises(WaveError):
        dm.sweep_list(path)


def test_sweep_point_without_wave_fails(tmp_path):
    sweep_case(tmp_path, [6.4e9, 12e9])
    (tmp_path / "divider_sweep_1").unlink()
    with pytest.raises(WaveError):
        dm.sweep(tmp_path, LEVEL)


@pytest.mark.parametrize("counts", [[25, 25, 24, 25], [24, 25, 25, 25]])
def test_fixed_word_reports_the_deviation(tmp_path, monkeypatch, counts):
    path = tmp_path / "divider_word_0"
    fixed_case(path, 9)
    wave = dm.read_wave(path)
    starts, _ = dm.cycles(wave, LEVEL)
    monkeypatch.setattr(dm, "cycles", lambda wave, level: (starts[:len(counts)], counts))
    assert dm.fixed_word(wave, LEVEL) == (9, 24)


# -----------------------------------------------------------------------------
# Word sequence
# -----------------------------------------------------------------------------

def test_toggle_follows_word(tmp_path):
    path = tmp_path / "divider_toggle"
    toggle_case(path)
    errors, checked, margin = dm.toggle(dm.read_wave(path), LEVEL)
    assert errors == 0
    assert checked >= dm.MIN_TOGGLE_CYCLES
    assert margin == pytest.approx(1.7e-9, abs=2e-12)


def test_toggle_catches_a_slip(tmp_path):
    path = tmp_path / "divider_toggle"
    toggle_case(path, slip=True)
    errors, checked, _ = dm.toggle(dm.read_wave(path), LEVEL)
    assert errors == checked


# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(WaveError):
        dm.read_wave(tmp_path / "divider_toggle")


def test_garbled_line():
    with pytest.raises(WaveError):
        dm.read_wave(CASES / "divider_garbled_wave")


def test_wrong_header(tmp_path):
    path = tmp_path / "divider_word_0"
    path.write_text("time v(div)\n0 0\n1e-12 0.7\n")
    with pytest.raises(WaveError):
        dm.read_wave(path)


def test_missing_word_case(tmp_path):
    fixed_case(tmp_path / "divider_word_0", 9)
    with pytest.raises(WaveError):
        dm.measure(tmp_path, VDD)


def test_dead_divider_fails_fixed_word(tmp_path):
    path = tmp_path / "divider_word_0"
    fixed_case(path, 9, cycles=2)
    with pytest.raises(WaveError):
        dm.fixed_word(dm.read_wave(path), LEVEL)


def test_main_needs_supply(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert dm.main(["divider_measure.py", str(tmp_path)]) != 0


def test_main_fails_on_empty_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    assert dm.main(["divider_measure.py", str(tmp_path)]) != 0
