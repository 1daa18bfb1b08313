# -----------------------------------------------------------------------------
# test_measure.py  Known-answer tests of the loop measurements
# -----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

VDD = 0.7
F_REF = 250e6
T_REF = 1 / F_REF
F_OUT = 6.4e9
T_OUT = 1 / F_OUT
RESIDUE = [0.0, 0.6, 0.2, 0.8, 0.4]


# -----------------------------------------------------------------------------
# Synthetic waveforms
# -----------------------------------------------------------------------------

def ngspice_steps(t_stop, seed):
    # Steps stay below half the 20 ps ramp, so both samples around a
    # threshold crossing lie on the ramp and interpolation is exact.
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.4e-12, 3.1e-12, int(t_stop / 0.4e-12) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_stop]


def trapezoid(t, rises, falls, ramp=20e-12):
    corners = []
    for edge in rises:
        corners += [(edge - ramp / 2, 0.0), (edge + ramp / 2, VDD)]
    for edge in falls:
        corners += [(edge - ramp / 2, VDD), (edge + ramp / 2, 0.0)]
    corners.sort()
    times, levels = zip(*corners)
    assert np.all(np.diff(times) > 0), "edges overlap"
    return np.interp(t, times, levels)


def modulated_ckout(ppm, t_stop, seed=1):
    # Every edge of reference cycle k comes a(k) DCO periods early, the
    # phase pattern of N = 25.6.
    period = T_OUT / (1 + ppm * 1e-6)
    nominal = 37e-12 + period * np.arange(int(t_stop / period) - 1)
    cycle = np.floor(nominal / T_REF).astype(int)
    rises = nominal - np.array(RESIDUE)[cycle % 5] * T_OUT
    rises = rises[rises > 20e-12]
    falls = (rises[:-1] + rises[1:]) / 2
    t = ngspice_steps(t_stop, seed)
    return t, trapezoid(t, rises, falls), rises, falls


def detector_inputs(offset, cycles=40, seed=2):
    reference = 0.5e-9 + T_REF * np.arange(cycles)
    ckdtc = reference + 0.05e-9 + (1 - np.array(RESIDUE)[np.arange(cycles) % 5]) * T_OUT
    div = ckdtc + offset
    t_stop = reference[-1] + T_REF
    t = ngspice_steps(t_stop, seed)
    waves = {
        "ref": trapezoid(t, reference, reference + T_REF / 2, ramp=100e-12),
        "ckdtc": trapezoid(t, ckdtc, ckdtc + 1e-9),
        "div": trapezoid(t, div, div + 5 * T_OUT),
    }
    return t, waves


# -----------------------------------------------------------------------------
# read_wrdata
# -----------------------------------------------------------------------------

NAMES = ["v(a)", "i(vdd)"]


@pytest.mark.parametrize("name", ["wrdata_paired", "wrdata_single",
                                  "wrdata_paired_names", "wrdata_single_names"])
def test_wrdata_layouts(name):
    reference = measure.read_wrdata(CASES / "wrdata_paired.txt", NAMES)
    record = measure.read_wrdata(CASES / f"{name}.txt", NAMES)
    assert len(record["time"]) == 80
    for key in ["time"] + NAMES:
        np.testing.assert_array_equal(record[key], reference[key])
    assert record["time"][-1] == pytest.approx(500e-12)
    assert np.all(record["i(vdd)"] == -0.7e-3)
    assert record["v(a)"].max() == pytest.approx(0.7)


def good_lines():
    return (CASES / "wrdata_paired.txt").read_text().splitlines()


def write(tmp_path, lines):
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("damage", [
    lambda lines: lines[:5] + [lines[5] + " x"] + lines[6:],
    lambda lines: lines[:5] + [" ".join(lines[5].split()[:3])] + lines[6:],
    lambda lines: lines[:5] + ["1e-12 0.1 1e-12 abc"] + lines[6:],
    lambda lines: lines[:5] + [""] + lines[5:],
    lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[1], "nan", 1)] + lines[6:],
    lambda lines: lines[:5] + [lines[7], lines[6], lines[5]] + lines[8:],
    lambda lines: lines[:1],
    lambda lines: [],
], ids=["extra-column", "short-line", "garbled", "blank", "nan", "backwards",
        "one-row", "empty"])
def test_wrdata_damaged_raises(tmp_path, damage):
    path = write(tmp_path, damage(good_lines()))
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, NAMES)


def test_wrdata_disagreeing_time_columns_raise(tmp_path):
    lines = good_lines()
    words = lines[5].split()
    words[2] = "9.9e-12"
    with pytest.raises(MeasureError):
        measure.read_wrdata(write(tmp_path, lines[:5] + [" ".join(words)] + lines[6:]), NAMES)


def test_wrdata_wrong_names_or_count_raise():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_single_names.txt", ["i(vdd)", "v(a)"])
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_paired.txt", ["v(a)", "i(vdd)", "v(b)"])
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_paired.txt", [])


def test_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "absent.txt", NAMES)


# -----------------------------------------------------------------------------
# crossings
# -----------------------------------------------------------------------------

def test_crossings_rise_and_fall():
    t, v, rises, falls = modulated_ckout(30, 20e-9)
    found_rises = measure.crossings(t, v, VDD / 2, "rise")
    found_falls = measure.crossings(t, v, VDD / 2, "fall")
    np.testing.assert_allclose(found_rises, rises, rtol=0, atol=1e-16)
    np.testing.assert_allclose(found_falls, falls, rtol=0, atol=1e-16)


def test_crossings_off_sample_level():
    t = np.array([0.0, 1e-12, 3e-12, 4e-12])
    v = np.array([0.0, 0.2, 0.6, 0.1])
    assert measure.crossings(t, v, 0.3, "rise") == pytest.approx([1.5e-12], abs=1e-18)
    assert measure.crossings(t, v, 0.3, "fall") == pytest.approx([3.6e-12], abs=1e-18)


@pytest.mark.parametrize("edge", ["rising", "Rise", "both", None])
def test_crossings_bad_edge_raises(edge):
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, edge)


def test_crossings_bad_input_raises():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise")
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, math.nan], 0.5, "rise")


# -----------------------------------------------------------------------------
# freq_error_ppm
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("ppm", [30.0, -30.0])
@pytest.mark.parametrize("t_end", [160e-9, 161.3e-9])
def test_frequency_through_modulator_pattern(ppm, t_end):
    t, v, _, _ = modulated_ckout(ppm, 168e-9)
    edges = measure.crossings(t, v, VDD / 2, "rise")
    t_start = t_end - 32 * T_REF
    found = measure.freq_error_ppm(edges, t_start, t_end, F_OUT, 5, F_REF)
    assert found == pytest.approx(ppm, abs=0.5)


def test_frequency_pattern_present_in_signal():
    # A window of whole reference cycles that is not whole patterns must
    # read far off, or the test signal carries no pattern.
    t, v, _, _ = modulated_ckout(30, 168e-9)
    edges = measure.crossings(t, v, VDD / 2, "rise")
    found = measure.freq_error_ppm(edges, 32e-9, 160e-9, F_OUT, 1, F_REF)
    assert abs(found - 30) > 100


def test_frequency_short_window_or_record_raises():
    t, v, _, _ = modulated_ckout(30, 168e-9)
    edges = measure.crossings(t, v, VDD / 2, "rise")
    with pytest.raises(MeasureError):
        measure.freq_error_ppm(edges, 145e-9, 160e-9, F_OUT, 5, F_REF)
    with pytest.raises(MeasureError):
        measure.freq_error_ppm(edges[edges < 100e-9], 32e-9, 160e-9, F_OUT, 5, F_REF)
    with pytest.raises(MeasureError):
        measure.freq_error_ppm(edges[:2], 0.0, 20e-9, F_OUT, 5, F_REF)
    with pytest.raises(MeasureError):
        measure.freq_error_ppm([], 0.0, 20e-9, F_OUT, 5, F_REF)


# -----------------------------------------------------------------------------
# detector_skews and hold_error_ps
# -----------------------------------------------------------------------------

def detector_edges(offset, div_edge="rise"):
    t, waves = detector_inputs(offset)
    return (measure.crossings(t, waves["ckdtc"], VDD / 2, "rise"),
            measure.crossings(t, waves["div"], VDD / 2, div_edge),
            measure.crossings(t, waves["ref"], VDD / 2, "rise"))


def test_static_offset_against_zero_skew():
    ckdtc, div, reference = detector_edges(20e-12)
    skews = measure.detector_skews(ckdtc, div, reference)
    assert len(skews) == 40
    np.testing.assert_allclose(skews, 20e-12, rtol=0, atol=1e-15)
    assert measure.hold_error_ps(skews, 20e-12) == pytest.approx(0.0, abs=0.01)
    assert measure.hold_error_ps(skews, 0.0) == pytest.approx(20.0, abs=0.01)


def test_swapped_edge_or_inputs_read_wrong():
    ckdtc, div_fall, reference = detector_edges(20e-12, div_edge="fall")
    skews = measure.detector_skews(ckdtc, div_fall, reference)
    assert measure.hold_error_ps(skews, 20e-12) > 100

    ckdtc, div, reference = detector_edges(20e-12)
    skews = measure.detector_skews(div, ckdtc, reference)
    assert measure.hold_error_ps(skews, 20e-12) == pytest.approx(40.0, abs=0.01)


def test_detector_missing_or_extra_edge_raises():
    ckdtc, div, reference = detector_edges(20e-12)
    with pytest.raises(MeasureError):
        measure.detector_skews(ckdtc, np.delete(div, 7), reference)
    with pytest.raises(MeasureError):
        measure.detector_skews(np.delete(ckdtc, 7), div, reference)
    with pytest.raises(MeasureError):
        measure.detector_skews(np.sort(np.append(ckdtc, ckdtc[7] + 1.5e-9)), div, reference)
    with pytest.raises(MeasureError):
        measure.detector_skews(ckdtc, div, reference[:1])


def half_period_edges(skew, spacings=(3.8e-9, 4.2e-9), cycles=8):
    reference = np.arange(cycles) * 4e-9
    ckdtc = reference + 0.2e-9 + np.where(np.arange(cycles) % 2, 0.1e-9, -0.1e-9)
    div = np.append(ckdtc + skew, ckdtc[-1] + skew + 4e-9)
    return ckdtc, div, reference


def test_held_skew_near_half_a_period_follows_the_reference():
    ckdtc, div, reference = half_period_edges(-1.98e-9)
    with pytest.raises(MeasureError, match="already paired"):
        measure.detector_skews(ckdtc, div, reference)
    skews = measure.detector_skews(ckdtc, div, reference, follow=True)
    np.testing.assert_allclose(skews, -1.98e-9, rtol=0, atol=1e-15)


def test_followed_skew_takes_the_flatter_side():
    ckdtc, div, reference = half_period_edges(1.98e-9)
    skews = measure.detector_skews(ckdtc, div, reference, follow=True)
    np.testing.assert_allclose(skews, 1.98e-9, rtol=0, atol=1e-15)
    ckdtc, div, reference = detector_edges(20e-12)
    np.testing.assert_allclose(measure.detector_skews(ckdtc, div, reference[1:], follow=True), 20e-12,
                               rtol=0, atol=1e-15)
    np.testing.assert_allclose(measure.detector_skews(div, ckdtc, reference[1:], follow=True), -20e-12,
                               rtol=0, atol=1e-15)


def test_followed_skew_with_a_lost_div_edge_fails():
    ckdtc, div, reference = half_period_edges(-1.98e-9)
    with pytest.raises(MeasureError, match="do not follow"):
        measure.detector_skews(ckdtc, np.delete(div, 4), reference, follow=True)


@pytest.mark.parametrize("order", [(3e-12, -7e-12), (-7e-12, 3e-12)])
def test_hold_error_picks_worst_in_either_order(order):
    zero = 20e-12
    skews = np.full(40, zero)
    skews[0] += 50e-12
    skews[-30] += order[0]
    skews[-5] += order[1]
    assert measure.hold_error_ps(skews, zero) == pytest.approx(7.0, abs=1e-9)


def test_hold_error_short_or_bad_record_raises():
    with pytest.raises(MeasureError):
        measure.hold_error_ps(np.zeros(31), 0.0)
    with pytest.raises(MeasureError):
        measure.hold_error_ps(np.append(np.zeros(40), math.nan), 0.0)
    with pytest.raises(MeasureError):
        measure.hold_error_ps(np.zeros(40), math.nan)


# -----------------------------------------------------------------------------
# settle_cycle
# -----------------------------------------------------------------------------

def test_settle_cycle():
    zero = 20e-12
    skews = zero + 1e-12 * np.concatenate(([40, -30, 20, -10, 6, 3, -2, 1], np.zeros(40)))
    assert measure.settle_cycle(skews, zero, 5e-12) == 5
    assert measure.settle_cycle(np.full(40, zero), zero, 5e-12) == 0

    late = skews.copy()
    late[-3] = zero - 9e-12
    assert measure.settle_cycle(late, zero, 5e-12) is None
    with pytest.raises(MeasureError):
        measure.settle_cycle(skews[:31], zero, 5e-12)


# -----------------------------------------------------------------------------
# average_power_mw
# -----------------------------------------------------------------------------

def test_power_constant_current_and_sign():
    t = ngspice_steps(10e-9, 3)
    delivered = np.full(len(t), -2e-3)
    assert measure.average_power_mw(t, delivered, VDD, 1e-9, 9e-9) == pytest.approx(1.4, rel=1e-12)
    assert measure.average_power_mw(t, -delivered, VDD, 1e-9, 9e-9) == pytest.approx(-1.4, rel=1e-12)


def test_power_sine_plus_dc():
    t = ngspice_steps(10e-9, 4)
    omega = 2 * math.pi * 0.1e9
    current = -(2e-3 + 1e-3 * np.sin(omega * t))
    t_start, t_end = 1.07e-9, 6.3e-9
    mean = 2e-3 + 1e-3 * (math.cos(omega * t_start) - math.cos(omega * t_end)) / (omega * (t_end - t_start))
    expected = VDD * mean * 1e3
    assert abs(expected - 1.4) > 0.05
    assert measure.average_power_mw(t, current, VDD, t_start, t_end) == pytest.approx(expected, rel=1e-4)


def test_power_from_ngspice_supply():
    # 0.7 V into 1 kohm, where ngspice reports i(vdd) = -0.7 mA
    record = measure.read_wrdata(CASES / "wrdata_single_names.txt", NAMES)
    power = measure.average_power_mw(record["time"], record["i(vdd)"], VDD, 0.0, 500e-12)
    assert power == pytest.approx(0.49, rel=1e-9)


def test_power_bad_window_or_data_raises():
    t = ngspice_steps(10e-9, 5)
    current = np.full(len(t), -1e-3)
    with pytest.raises(MeasureError):
        measure.average_power_mw(t, current, VDD, 1e-9, 11e-9)
    with pytest.raises(MeasureError):
        measure.average_power_mw(t, current, VDD, 5e-9, 5e-9)
    current[100] = math.nan
    with pytest.raises(MeasureError):
        measure.average_power_mw(t, current, VDD, 1e-9, 9e-9)


# -----------------------------------------------------------------------------
# Complementary pairs
# -----------------------------------------------------------------------------

def test_pair_edges_midway():
    rising = np.array([1.0e-9, 5.0e-9, 9.0e-9])
    falling = rising - 10e-12
    edges = measure.pair_edges(rising, falling, 50e-12)
    assert np.allclose(edges, rising - 5e-12, rtol=0, atol=1e-15)


def test_pair_edges_order_of_halves():
    rising = np.array([1.0e-9, 5.0e-9])
    late = measure.pair_edges(rising, rising + 8e-12, 50e-12)
    early = measure.pair_edges(rising, rising - 8e-12, 50e-12)
    assert np.allclose(late - early, 8e-12, rtol=0, atol=1e-15)


def test_pair_edges_missing_partner():
    rising = np.array([1.0e-9, 5.0e-9])
    with pytest.raises(measure.MeasureError):
        measure.pair_edges(rising, np.array([1.0e-9 - 5e-12]), 50e-12)


def test_pair_edges_garbled():
    with pytest.raises(measure.MeasureError):
        measure.pair_edges(np.array([1.0e-9, np.nan]), np.array([1.0e-9]), 50e-12)
    with pytest.raises(measure.MeasureError):
        measure.pair_edges(np.array([]), np.array([1.0e-9]), 50e-12)


# -----------------------------------------------------------------------------
# Lock in the hold window
# -----------------------------------------------------------------------------

def test_sample_bits_known_levels():
    t = ngspice_steps(40e-9, 3)
    bits = [1, 0, 0, 1, 1, 0, 1, 0]
    rises = [4e-9 * k for k in range(1, 8) if bits[k] and not bits[k - 1]]
    falls = [4e-9 * k for k in range(1, 8) if bits[k - 1] and not bits[k]]
    v = trapezoid(t, rises, falls)
    v[t < 4e-9 - 10e-12] = VDD
    samples = measure.sample_bits(t, v, 4e-9 * np.arange(8) + 3e-9, VDD)
    assert samples.tolist() == bits


def test_sample_bits_mid_rail_or_outside_raises():
    t = ngspice_steps(10e-9, 4)
    v = trapezoid(t, [5e-9], [])
    with pytest.raises(MeasureError):
        measure.sample_bits(t, v, [5e-9], VDD)
    with pytest.raises(MeasureError):
        measure.sample_bits(t, v, [11e-9], VDD)
    with pytest.raises(MeasureError):
        measure.sample_bits(t, v, [np.nan], VDD)


def test_ones_share_and_signs():
    assert measure.ones_pct([1, 0, 1, 1]) == pytest.approx(75.0)
    assert measure.ones_pct([0, 0, 0, 1]) == pytest.approx(25.0)
    assert measure.both_signs([0, 1, 1])
    assert not measure.both_signs([1, 1, 1])
    assert not measure.both_signs([0])


@pytest.mark.parametrize("bits", [[], [1, 2, 0], [0.5, 1], [[0, 1]]])
def test_bits_garbled_raise(bits):
    with pytest.raises(MeasureError):
        measure.ones_pct(bits)
    with pytest.raises(MeasureError):
        measure.both_signs(bits)


def test_hold_mean_known_and_short():
    skews = np.concatenate([np.full(10, 50e-12), 12e-12 + np.tile([1e-12, -1e-12], 16) + 0.5e-12])
    assert measure.hold_mean_ps(skews, 12e-12, 32) == pytest.approx(0.5, abs=1e-9)
    with pytest.raises(MeasureError):
        measure.hold_mean_ps(skews[:20], 12e-12, 32)


@pytest.mark.parametrize("order", [1, -1])
def test_pattern_amplitude_known_in_both_orders(order):
    pattern = np.array([0.0, 1.2, -0.4, 2.0, -2.0])[::order] * 1e-12
    prefix = np.full(7, 30e-12)
    skews = np.concatenate([prefix, 9e-12 + 0.3e-12 + np.tile(pattern, 7)[:32]])
    assert measure.pattern_amplitude_ps(skews, 9e-12, 32, 5) == pytest.approx(2.0, abs=1e-9)
    assert measure.pattern_amplitude_ps(skews[3:], 9e-12, 32, 5) == pytest.approx(2.0, abs=1e-9)


def test_pattern_amplitude_flat_and_short_raise():
    assert measure.pattern_amplitude_ps(np.full(32, 5e-12), 4e-12, 32, 5) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        measure.pattern_amplitude_ps(np.full(8, 5e-12), 4e-12, 8, 5)
    with pytest.raises(MeasureError):
        measure.pattern_amplitude_ps(np.full(32, np.nan), 4e-12, 32, 5)


def test_sign_disagreements_follow_bb_polarity():
    zero = 10e-12
    skews = zero + np.array([-3, -2, 2, 3, 0.2, -0.2]) * 1e-12
    right = [1, 1, 0, 0, 0, 1]
    assert measure.sign_disagreements(skews, zero, right, 0.5e-12) == 0
    swapped = [1 - bit for bit in right]
    assert measure.sign_disagreements(skews, zero, swapped, 0.5e-12) == 4
    with pytest.raises(MeasureError):
        measure.sign_disagreements(skews, zero, right[:-1], 0.5e-12)


# -----------------------------------------------------------------------------
# DTC gain at the loop's codes
# -----------------------------------------------------------------------------

PATTERN = np.array([0.0, 0.6, 0.2, 0.8, 0.4])


def test_pattern_gain_straight_line():
    codes = np.arange(40, 420)
    g, ripple = measure.pattern_gain(codes, 84e-12 + 0.47e-12 * codes, T_OUT, PATTERN, 300, 360)
    assert g == pytest.approx(T_OUT / 0.47e-12, abs=0.01)
    assert ripple <= 0.5 * 0.47e-12


def test_pattern_gain_takes_the_local_slope():
    # slope 0.40 ps below code 50 and 0.50 ps above: every used code lies above 50
    codes = np.arange(0, 400)
    delays = 80e-12 + np.where(codes < 50, 0.40e-12 * codes, 20e-12 + 0.50e-12 * (codes - 50))
    g, _ = measure.pattern_gain(codes, delays, T_OUT, PATTERN, 280, 340)
    assert g == pytest.approx(T_OUT / 0.50e-12, abs=0.01)


def test_pattern_gain_bad_input_raises():
    codes = np.arange(40, 420)
    delays = 84e-12 + 0.47e-12 * codes
    with pytest.raises(MeasureError):
        measure.pattern_gain(codes[::-1], delays[::-1], T_OUT, PATTERN, 300, 360)
    with pytest.raises(MeasureError):
        measure.pattern_gain(codes, np.where(codes == 200, np.nan, delays), T_OUT, PATTERN, 300, 360)
    with pytest.raises(MeasureError):
        measure.pattern_gain(codes[:200], delays[:200], T_OUT, PATTERN, 300, 360)
    with pytest.raises(MeasureError):
        measure.pattern_gain(codes, delays, T_OUT, [0.0, 1.2], 300, 360)

