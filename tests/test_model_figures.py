# -----------------------------------------------------------------------------
# test_model_figures.py  Known-answer tests of the model's loop figures
# -----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import figures  # noqa: E402
from figures import FigureError  # noqa: E402

F_REF = 250e6
F_OUT = 25.6 * F_REF


# -----------------------------------------------------------------------------
# Frequency windows and lock
# -----------------------------------------------------------------------------

def test_window_cycles_whole_patterns():
    assert figures.window_cycles(0.6) == 260
    assert figures.window_cycles(0.2) == 260
    assert figures.window_cycles(1 / 64) == 256
    assert figures.window_cycles(0.6 + 6.1e-6) == 256


def test_window_frequency_reads_30_ppm():
    # ring edges 30 ppm fast
    period = 1 / (F_OUT * (1 + 30e-6))
    edges = np.arange(200000) * period
    starts, freqs = figures.window_frequencies(edges, 0.0, edges[-1], 260 / F_REF)
    np.testing.assert_allclose((freqs / F_OUT - 1) * 1e6, 30.0, atol=0.05)
    assert len(starts) == int(edges[-1] // (260 / F_REF))


def test_window_frequency_rejects():
    with pytest.raises(FigureError):
        figures.window_frequencies([0.0, 1e-10, 2e-10], 0.0, 1e-6, 1e-6 / 2)
    with pytest.raises(FigureError):
        figures.window_frequencies([0.0, 2e-10, 1e-10, 3e-10], 0.0, 3e-10, 1e-10)
    with pytest.raises(FigureError):
        figures.window_frequencies(np.arange(10) * 1e-10, 0.0, 1e-9, 0.0)


@pytest.mark.parametrize("ppm, gain, expected_us", [
    ([900, 400, 80, 30, -20, 10, 5], [300] * 10 + [330] * 10, (3.0, 2.5)),
    ([900, 400, 30, -20, 10, 5, 5], [300] * 14 + [331] * 6, (2.0, 3.5)),
    ([10, 10, 10, 10], [332] * 8, (0.0, 0.0)),
], ids=["frequency-last", "gain-last", "at-once"])
def test_settled_times(ppm, gain, expected_us):
    starts = np.arange(len(ppm)) * 1e-6
    times = np.arange(len(gain)) * 0.25e-6
    settled = figures.settled_times(starts, ppm, times, gain)
    assert np.array(settled) * 1e6 == pytest.approx(expected_us)


@pytest.mark.parametrize("ppm, gain", [
    ([10, 10, 10, 80], [330] * 4),
    ([10, 10, 10, float("nan")], [330] * 4),
    ([10, 10, 10, 10], [330, 330, 330, 0]),
    ([10, 10], [330]),
], ids=["unlocked-end", "nan", "zero-gain", "short-gain"])
def test_settled_times_rejects(ppm, gain):
    with pytest.raises(FigureError):
        figures.settled_times(np.arange(len(ppm)) * 1e-6, ppm, np.arange(len(gain)) * 1e-6, gain)


# Lock flag of a trace sampled every 0.5 us from 1 us
FLAG_TIMES = 1e-6 + np.arange(12) * 0.5e-6


@pytest.mark.parametrize("flag, expected_us", [
    ([0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1], 3.5),
    ([0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1, 1], 5.0),
    ([0, 1, 0, 1, 1, 1, 1, 0, 1, 1, 1, 1], 5.0),
    ([1] * 12, 1.0),
    ([0] * 11 + [1], 6.5),
], ids=["one-rise", "rise-fall-rise", "two-falls", "high-throughout", "last-sample"])
def test_flag_rise_is_the_last_rise(flag, expected_us):
    assert figures.flag_rise(FLAG_TIMES, flag) * 1e6 == pytest.approx(expected_us)


@pytest.mark.parametrize("times, flag", [
    (FLAG_TIMES, [0] * 12),
    (FLAG_TIMES, [0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 0]),
    (FLAG_TIMES, [0, 0, 1, 1, 1, 2, 1, 1, 1, 1, 1, 1]),
    (FLAG_TIMES, [0, 0, 1, 1, 1, "x", 1, 1, 1, 1, 1, 1]),
    (FLAG_TIMES, [0, 0, 1, 1, 1, float("nan"), 1, 1, 1, 1, 1, 1]),
    (FLAG_TIMES, [0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1]),
    (FLAG_TIMES[::-1], [0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1]),
    ([], []),
], ids=["never-high", "falls-at-end", "not-a-bit", "garbled", "nan", "short", "times-fall", "empty"])
def test_flag_rise_rejects(times, flag):
    with pytest.raises(FigureError):
        figures.flag_rise(times, flag)


def lock_case(flag_rise_index, ppm_first, gain_change_index, release=0.5e-6):
    """Trace of 40 samples every 0.5 us, frequency windows every 1 us, each part placed alone."""
    times = release + np.arange(40) * 0.5e-6
    flag = np.where(np.arange(40) >= flag_rise_index, 1, 0)
    gain = np.where(np.arange(40) >= gain_change_index, 330.0, 250.0)
    starts = release + np.arange(20) * 1e-6
    ppm = np.where(np.arange(20) >= ppm_first, 5.0, 400.0)
    return starts, ppm, times, gain, flag, release


@pytest.mark.parametrize("parts, expected, latest", [
    ((30, 4, 6), (15.0, 4.0, 3.0), "flag"),
    ((6, 12, 8), (3.0, 12.0, 4.0), "frequency"),
    ((6, 4, 26), (3.0, 4.0, 13.0), "gain"),
], ids=["flag-latest", "frequency-latest", "gain-latest"])
def test_lock_times_each_part_latest(parts, expected, latest):
    times = figures.lock_times(*lock_case(*parts))
    assert (times.flag * 1e6, times.frequency * 1e6, times.gain * 1e6) == pytest.approx(expected)
    assert times.soc * 1e6 == pytest.approx(max(expected))
    assert times.latest == latest


def test_lock_times_flag_that_falls_and_rises_again():
    starts, ppm, times, gain, flag, release = lock_case(6, 4, 6)
    flag[10:14] = 0
    result = figures.lock_times(starts, ppm, times, gain, flag, release)
    assert result.flag * 1e6 == pytest.approx(7.0)
    assert result.soc * 1e6 == pytest.approx(7.0)


def test_lock_times_counts_from_release():
    early = figures.lock_times(*lock_case(8, 2, 2, release=0.5e-6))
    late = figures.lock_times(*lock_case(8, 2, 2, release=2.5e-6))
    assert early.soc == pytest.approx(late.soc) == pytest.approx(4e-6)


@pytest.mark.parametrize("damage", ["flag-never-high", "flag-short", "flag-garbled", "gain-short",
                                    "ppm-short", "unsettled"])
def test_lock_times_rejects(damage):
    starts, ppm, times, gain, flag, release = lock_case(6, 4, 6)
    if damage == "flag-never-high":
        flag = np.zeros(40)
    elif damage == "flag-short":
        flag = flag[:-1]
    elif damage == "flag-garbled":
        flag = list(flag[:-1]) + ["1?"]
    elif damage == "gain-short":
        gain = gain[:-1]
    elif damage == "ppm-short":
        ppm = ppm[:-1]
    else:
        ppm[-1] = 80.0
    with pytest.raises(FigureError):
        figures.lock_times(starts, ppm, times, gain, flag, release)


def test_changes_lists_each_step():
    steps = figures.changes([1.0, 2.0, 3.0, 4.0, 5.0], [5, 5, 6, 5, 7])
    assert steps == [(3.0, 5, 6), (4.0, 6, 5), (5.0, 5, 7)]
    with pytest.raises(FigureError):
        figures.changes([1.0, 2.0], [5, 5, 6])


# -----------------------------------------------------------------------------
# Transfer, bandwidth and peaking
# -----------------------------------------------------------------------------

def test_held_integral():
    times = np.array([1.0, 2.0, 4.0])
    values = np.array([2.0, -1.0, 3.0])
    np.testing.assert_allclose(figures.held_integral(times, values, [0.5, 1.5, 3.0, 5.0]),
                               [0.0, 1.0, 1.0, 3.0])


def first_order_loop(count, gain, rng):
    """x: random-walk drive; e = x - y with y(k+1) = y(k) + gain * e(k) (error transfer 1 - H)."""
    x = np.cumsum(rng.standard_normal(count))
    y = np.zeros(count)
    e = np.zeros(count)
    for k in range(count):
        e[k] = x[k] - y[k]
        if k + 1 < count:
            y[k + 1] = y[k] + gain * e[k]
    return x, e


def test_bandwidth_of_known_first_order_loop():
    # H(z) = g z^-1 / (1 - (1 - g) z^-1); with g = 0.1 the -3 dB point is near
    # f_ref * g / (2 pi) = 3.98 MHz and there is no peaking
    rng = np.random.default_rng(3)
    gain = 0.1
    x, e = first_order_loop(32768, gain, rng)
    freqs, error_transfer, coherence = figures.cross_transfer(x, e, 512)
    closed = np.abs(1 - error_transfer)
    f_3db, peaking = figures.bandwidth_peaking(freqs, figures.smooth(closed, 3))
    w = 2 * np.pi * freqs / F_REF
    exact = np.abs(gain * np.exp(-1j * w) / (1 - (1 - gain) * np.exp(-1j * w)))
    f_exact, _ = figures.bandwidth_peaking(freqs, exact)
    assert f_3db == pytest.approx(f_exact, rel=0.1)
    assert 3.5e6 < f_exact < 4.5e6
    assert peaking < 0.5
    assert np.median(coherence) > 0.9


def test_peaking_of_known_response():
    freqs = np.linspace(0.1e6, 40e6, 400)
    # second-order response with 2 dB peaking near 3 MHz
    s = 1j * freqs / 3e6
    zeta = 0.4
    response = 1 / (s ** 2 + 2 * zeta * s + 1)
    f_3db, peaking = figures.bandwidth_peaking(freqs, response)
    assert peaking == pytest.approx(20 * math.log10(1 / (2 * zeta * math.sqrt(1 - zeta ** 2))), abs=0.05)
    assert 4.0e6 < f_3db < 5.0e6


def test_bandwidth_rejects():
    freqs = np.linspace(1e6, 10e6, 10)
    with pytest.raises(FigureError):
        figures.bandwidth_peaking(freqs, np.ones(10))
    with pytest.raises(FigureError):
        figures.bandwidth_peaking(freqs, np.full(10, 0.1))
    with pytest.raises(FigureError):
        figures.bandwidth_peaking(freqs[::-1], np.linspace(1, 0.1, 10))
    with pytest.raises(FigureError):
        figures.cross_transfer(np.arange(100.0), np.arange(100.0), 64)


# -----------------------------------------------------------------------------
# Calibrated window and linearised loop
# -----------------------------------------------------------------------------

def trim_trace(updates, alpha0=28, end=16000, start=4000):
    """Trace of one row a cycle with the calibration's updates at the given (cycle, alpha) pairs."""
    cycles = np.arange(start, end)
    alpha = np.full(len(cycles), alpha0)
    rho = np.zeros(len(cycles))
    for number, (cycle, value) in enumerate(updates):
        alpha[cycles >= cycle] = value
        rho[cycles >= cycle] = 100 + number
    return cycles, rho, alpha


def test_settled_window_after_short_windows_and_coarse_steps():
    # three short windows (x2, +1/32, x2), a coarse long step, then a fine one at 11020
    updates = [(5000, 56), (6024, 58), (7048, 116), (9096, 101), (11144, 98), (13192, 101)]
    cycles, rho, alpha = trim_trace(updates)
    first, last = figures.settled_window(cycles, rho, alpha, 4000, 3072)
    assert cycles[first] == 11144
    assert cycles[last] == 11144 + 3072


def test_settled_window_not_fooled_by_fine_short_step():
    # a fine step at the second short window must not open the window
    updates = [(5000, 56), (6024, 58), (7048, 116), (9096, 115), (11144, 114)]
    cycles, rho, alpha = trim_trace(updates)
    first, _ = figures.settled_window(cycles, rho, alpha, 4000, 2048)
    assert cycles[first] == 9096


def test_settled_window_counts_an_unchanged_alpha():
    # a long window whose rho changes and alpha does not is settled
    cycles, rho, alpha = trim_trace([(5000, 30), (6024, 34), (7048, 38), (9096, 38)])
    rho[cycles >= 9096] = 7
    first, _ = figures.settled_window(cycles, rho, alpha, 4000, 2048)
    assert cycles[first] == 9096


@pytest.mark.parametrize("coarse", [99, 129], ids=["down", "up"])
def test_settled_window_opens_again_after_a_coarse_step(coarse):
    # settled at 9096, a coarse step at 11144 inside that window, settled again at 13192
    updates = [(5000, 56), (6024, 58), (7048, 116), (9096, 113), (11144, coarse), (13192, coarse + 1)]
    cycles, rho, alpha = trim_trace(updates, end=17000)
    first, last = figures.settled_window(cycles, rho, alpha, 4000, 3072)
    assert cycles[first] == 13192
    assert cycles[last] == 13192 + 3072


def test_settled_window_skips_fine_updates_before_a_coarse_step():
    # fine steps at 9096 and 11144, coarse at 12000 inside both windows, fine again at 14048
    updates = [(5000, 56), (6024, 58), (7048, 116), (9096, 113), (11144, 112), (12000, 98), (14048, 97)]
    cycles, rho, alpha = trim_trace(updates, end=17200)
    first, _ = figures.settled_window(cycles, rho, alpha, 4000, 3072)
    assert cycles[first] == 14048


def test_settled_window_coarse_step_just_after_the_window():
    updates = [(5000, 56), (6024, 58), (7048, 116), (9096, 113), (12169, 99)]
    cycles, rho, alpha = trim_trace(updates)
    first, last = figures.settled_window(cycles, rho, alpha, 4000, 3072)
    assert (cycles[first], cycles[last]) == (9096, 12168)


@pytest.mark.parametrize("updates, length", [
    ([(5000, 56), (6024, 58), (7048, 116), (9096, 101), (11144, 88), (13192, 77)], 2048),
    ([(5000, 56), (6024, 58), (7048, 116), (9096, 113), (11144, 99)], 3072),
    ([(5000, 56), (6024, 58), (7048, 116), (14000, 115)], 3072),
    ([], 2048),
], ids=["never-settles", "coarse-step-inside", "too-late", "no-calibration"])
def test_settled_window_refuses(updates, length):
    cycles, rho, alpha = trim_trace(updates)
    with pytest.raises(FigureError):
        figures.settled_window(cycles, rho, alpha, 4000, length)


def test_settled_span_runs_to_the_end_of_the_trace():
    updates = [(5000, 56), (6024, 58), (7048, 116), (9096, 113), (11144, 112), (13192, 114)]
    cycles, rho, alpha = trim_trace(updates)
    first, last = figures.settled_span(cycles, rho, alpha, 4000, 3072)
    assert (cycles[first], last) == (9096, len(cycles) - 1)


def test_settled_span_ends_before_a_later_coarse_step():
    updates = [(5000, 56), (6024, 58), (7048, 116), (9096, 113), (12169, 99), (14217, 98)]
    cycles, rho, alpha = trim_trace(updates)
    first, last = figures.settled_span(cycles, rho, alpha, 4000, 3072)
    assert (cycles[first], cycles[last]) == (9096, 12168)


def test_settled_span_refuses_what_the_window_refuses():
    cycles, rho, alpha = trim_trace([(5000, 56), (6024, 58), (7048, 116), (14000, 115)])
    with pytest.raises(FigureError):
        figures.settled_span(cycles, rho, alpha, 4000, 3072)


def test_robust_sigma_known_answer_and_bursts():
    rng = np.random.default_rng(5)
    errors = rng.standard_normal(20000) * 1.6e-12 + 4e-12
    assert figures.robust_sigma(errors) == pytest.approx(1.6e-12, rel=0.03)
    errors[::20] = 12e-12
    assert figures.robust_sigma(errors) == pytest.approx(1.6e-12, rel=0.1)
    assert np.std(errors) > 1.3 * 1.6e-12


@pytest.mark.parametrize("errors", [[1e-12] * 40, [1e-12] * 5, [1e-12, np.nan] * 20, "garbled"])
def test_robust_sigma_rejects(errors):
    with pytest.raises(FigureError):
        figures.robust_sigma(errors)


def test_settled_window_rejects_garbled_trace():
    cycles, rho, alpha = trim_trace([(5000, 56)])
    with pytest.raises(FigureError):
        figures.settled_window(cycles[::-1], rho, alpha, 4000, 2048)
    with pytest.raises(FigureError):
        figures.settled_window(cycles, rho[:-1], alpha, 4000, 2048)
    with pytest.raises(FigureError):
        figures.settled_window(cycles, rho, alpha * 0, 4000, 2048)


def test_linear_loop_proportional_only():
    # proportional path and one cycle of latency: H = g z^-1 / (1 - (1 - g) z^-1),
    # whose -3 dB point for g = 0.1 is near 3.98 MHz
    sigma_t = 2e-12
    gain = 0.1
    alpha_kdco = gain * 6.4e9 * F_REF / (math.sqrt(2 / math.pi) / sigma_t)
    f_3db, peaking = figures.linear_bandwidth(sigma_t, alpha_kdco, 0.0, 6.4e9, latency=1)
    freqs = np.geomspace(1e4, F_REF / 2 * 0.999, 4000)
    w = 2 * np.pi * freqs / F_REF
    exact = np.abs(gain / (1 - (1 - gain) * np.exp(-1j * w)))
    f_exact, _ = figures.bandwidth_peaking(freqs, exact)
    assert f_3db == pytest.approx(f_exact, rel=0.01)
    assert 3.5e6 < f_3db < 4.5e6
    assert peaking < 0.01


def test_linear_loop_follows_sigma_t():
    # halving sigma_t doubles K_PD, so the bandwidth rises by about 2
    wide = figures.linear_bandwidth(4e-12, 0.6e6, 0.02, 6.4e9)
    narrow = figures.linear_bandwidth(2e-12, 0.6e6, 0.02, 6.4e9)
    assert 1.6 < narrow[0] / wide[0] < 2.4
    # the budget's tt point: sigma_t 2.09 ps, alpha K_DCO 311 kHz, beta/alpha 0.0197 gives 4.21 MHz and 1.41 dB
    f_3db, peaking = figures.linear_bandwidth(2.094e-12, 0.311e6, 0.0197, 6.4e9)
    assert f_3db == pytest.approx(4.2e6, rel=0.02)
    assert peaking == pytest.approx(1.41, abs=0.05)


def test_linear_loop_rejects():
    with pytest.raises(FigureError):
        figures.linear_bandwidth(0.0, 0.3e6, 0.02, 6.4e9)
    with pytest.raises(FigureError):
        figures.linear_bandwidth(2e-12, -0.3e6, 0.02, 6.4e9)
    # a gain far past the stability limit
    with pytest.raises(FigureError):
        figures.linear_bandwidth(0.05e-12, 3e6, 0.02, 6.4e9)


@pytest.mark.parametrize("gain", [0.7, 1.3])
def test_tone_gain_known(gain):
    tref0, period, amplitude = 2e-9, 60, 0.5e-12
    t = np.arange(0, 30e-6, 40e-12)
    # the ring follows the reference tone late by gain * amplitude, with some phase lag
    lag = gain * amplitude * np.sin(2 * np.pi * (t - tref0) * F_REF / period - 0.4)
    cycles = F_OUT * 1.00002 * t - F_OUT * lag
    start = tref0 + 1000 / F_REF
    assert figures.tone_gain(t, cycles, F_OUT, start, 20, period, amplitude, tref0) == pytest.approx(gain, rel=0.01)


def test_tone_gain_rejects():
    t = np.arange(0, 3e-6, 40e-12)
    with pytest.raises(FigureError):
        figures.tone_gain(t, F_OUT * t, F_OUT, 1e-6, 20, 60, 0.5e-12, 2e-9)
    with pytest.raises(FigureError):
        figures.tone_gain(t, F_OUT * t, F_OUT, 1e-6, 2, 60, 0.0, 2e-9)


# -----------------------------------------------------------------------------
# Spur
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude_cycles", [0.01, 0.002])
def test_spur_known_phase_tone(amplitude_cycles):
    edge = np.arange(64 * 64)
    phase = (20 + 1 / 64) * edge + amplitude_cycles * np.sin(2 * np.pi * edge / 64 + 0.3)
    level = figures.line_dbc(figures.pattern_line(phase, 64))
    assert level == pytest.approx(20 * math.log10(math.pi * amplitude_cycles), abs=0.05)


def test_spur_ignores_other_tones_and_drift():
    edge = np.arange(64 * 64)
    phase = 25.6 * 1.00001 * edge + 0.01 * np.sin(2 * np.pi * edge / 32)
    assert figures.line_dbc(figures.pattern_line(phase, 64)) < -80


def filtered_noise(count, taps, lead, seed=3):
    """Two noise drives and the response of fixed filters to them, as a loop would give."""
    rng = np.random.default_rng(seed)
    ring = np.cumsum(rng.standard_normal(count + taps + lead)) * 1e-2
    time = rng.standard_normal(count + taps + lead) * 1e-2
    high_pass = np.array([1.0, -0.6, -0.25, -0.1])
    low_pass = 0.5 ** np.arange(12) * 0.4
    response = np.zeros(count)
    for drive, taps_of in ((ring, high_pass), (time, low_pass)):
        for lag, weight in enumerate(taps_of):
            response += weight * drive[taps - lag:taps - lag + count]
    return [ring, time], response


@pytest.mark.parametrize("amplitude", [4e-4, 1e-4])
def test_pattern_line_takes_out_the_noise_response(amplitude):
    count, taps, lead = 64 * 64, 32, 4
    drives, response = filtered_noise(count, taps, lead)
    edge = np.arange(count)
    phase = 1e5 + 25.015625 * edge + amplitude * np.cos(2 * np.pi * edge / 64 + 0.7) + response
    line = figures.pattern_line(phase, 64, drives, taps, lead)
    assert line == pytest.approx(amplitude, rel=0.02)
    plain = figures.pattern_line(phase, 64)
    assert abs(plain / amplitude - 1) > 0.1


def test_pattern_line_dbc_known_answer():
    edge = np.arange(64 * 32)
    phase = 1e-3 * np.sin(2 * np.pi * edge / 64)
    assert figures.line_dbc(figures.pattern_line(phase, 64)) == pytest.approx(20 * math.log10(math.pi * 1e-3),
                                                                               abs=0.01)


@pytest.mark.parametrize("damage", ["short-drive", "nan-phase", "flat-drive", "part-pattern", "too-few"])
def test_pattern_line_rejects(damage):
    count, taps, lead = 64 * 16, 32, 4
    drives, response = filtered_noise(count, taps, lead)
    phase = response.copy()
    if damage == "short-drive":
        drives[1] = drives[1][:-1]
    elif damage == "nan-phase":
        phase[10] = np.nan
    elif damage == "flat-drive":
        drives[0] = np.ones_like(drives[0])
    elif damage == "part-pattern":
        phase = phase[:-5]
    else:
        phase, drives = phase[:64 * 4], [drive[:64 * 4 + taps + lead] for drive in drives]
    with pytest.raises(FigureError):
        figures.pattern_line(phase, 64, drives, taps, lead)


def test_line_dbc_rejects_a_negative_amplitude():
    with pytest.raises(FigureError):
        figures.line_dbc(-1e-4)


# -----------------------------------------------------------------------------
# Monitor
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("monitor, expected", [(0.30e6, 7.142857), (0.26e6, 7.142857), (0.28e6, 0.0)],
                         ids=["high", "low", "exact"])
def test_monitor_error(monitor, expected):
    # bench: 6.40 GHz at 768 and 6.2566 GHz at 256, 0.28 MHz a code
    low, high = 6.4e9 - 0.28e6 * 512, 6.4e9
    assert figures.monitor_error_pct(monitor, low, high) == pytest.approx(expected, rel=1e-5)


def test_monitor_rejects():
    with pytest.raises(FigureError):
        figures.monitor_error_pct(0.28e6, 6.4e9, 6.3e9)
    with pytest.raises(FigureError):
        figures.monitor_error_pct(float("nan"), 6.3e9, 6.4e9)
    with pytest.raises(FigureError):
        figures.monitor_error_pct(0.0, 6.3e9, 6.4e9)
