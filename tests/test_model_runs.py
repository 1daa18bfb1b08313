# -----------------------------------------------------------------------------
# test_model_runs.py  Known-answer tests of the model's noise and parameters
# -----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import fit  # noqa: E402
import figures  # noqa: E402
import loop_runs  # noqa: E402
import run_model  # noqa: E402

F_REF = 250e6
SOURCES = {"ring_c_s": 1e-16, "ring_flicker_hz": 0.0, "dtc_sigma_s": 0.3e-12, "refrx_sigma_s": 0.4e-12,
           "div_sigma_s": 0.0, "det_sigma_s": 1.2e-12, "f_dco_hz": 6.4e9}


def corner():
    points = [(cb, 512, 1 / (72e-12 + 2.4e-12 * (127 - cb) + 1.8e-12)) for cb in range(0, 128, 16)]
    points += [(92, 0, 1 / (72e-12 + 2.4e-12 * 35 + 3.6e-12)), (92, 1023, 1 / (72e-12 + 2.4e-12 * 35))]
    codes = np.array(fit.short_codes())
    dtc = fit.fit_dtc(codes, 84 + 0.47 * codes)
    return loop_runs.Corner("tt", 0.7, fit.fit_ring(points), dtc, 12e-12, SOURCES, -9.4e-12)


def test_white_ring_noise_accumulates_c_tau():
    rng = np.random.default_rng(1)
    deviation = loop_runs.ring_sequence(SOURCES, 200000, rng)
    # time error after n cycles has variance c * n * T
    steps = np.cumsum(deviation) / F_REF
    lag = 100
    variance = np.var(steps[lag:] - steps[:-lag])
    assert variance == pytest.approx(1e-16 * lag / F_REF, rel=0.05)


def test_flicker_raises_low_frequency_noise():
    rng = np.random.default_rng(2)
    white = loop_runs.ring_sequence(SOURCES, 65536, rng)
    rng = np.random.default_rng(2)
    flicker = loop_runs.ring_sequence({**SOURCES, "ring_flicker_hz": 1e6}, 65536, rng)
    low = slice(1, 100)
    assert np.sum(np.abs(np.fft.rfft(flicker))[low] ** 2) > 5 * np.sum(np.abs(np.fft.rfft(white))[low] ** 2)


def test_time_sigma_adds_in_power():
    assert loop_runs.time_sigma(SOURCES) == pytest.approx(math.sqrt(0.09 + 0.16 + 1.44) * 1e-12, rel=1e-9)


def test_noise_records_repeat_and_quiet(tmp_path):
    record = loop_runs.write_noise(tmp_path, corner(), 600, seed=4)
    again = loop_runs.write_noise(tmp_path, corner(), 600, seed=4)
    np.testing.assert_array_equal(record["ring"], again["ring"])
    assert np.std(record["time"]) == pytest.approx(loop_runs.time_sigma(SOURCES), rel=0.15)
    quiet = loop_runs.write_noise(tmp_path, corner(), 600, seed=None, quiet=True)
    assert not np.any(quiet["ring"]) and not np.any(quiet["time"])
    assert (tmp_path / "ring_noise.txt").read_text().split() == ["0", "0", f"{2e-9 + 604 / F_REF:.15g}", "0"]


def test_tone_lands_on_its_edges(tmp_path):
    record = loop_runs.write_noise(tmp_path, corner(), 600, seed=4, tone=(0.5e-12, 60))
    silent = loop_runs.write_noise(tmp_path, corner(), 600, seed=4)
    edges = loop_runs.FIRST_EDGE + np.arange(1, 590) / F_REF
    index = np.searchsorted(record["times"], edges, side="right") - 1
    np.testing.assert_allclose(record["time"][index] - silent["time"][index],
                               0.5e-12 * np.sin(2 * np.pi * np.arange(1, 590) / 60), atol=1e-20)


def ring_file(folder):
    values = np.loadtxt(folder / "ring_noise.txt")
    return values[1:, 0], values[1:, 1]


def test_warming_ramp_has_its_slope(tmp_path):
    # -9 ppm/us: the ring's frequency falls by 9 ppm each microsecond, 250 reference cycles
    warm = loop_runs.write_noise(tmp_path, corner(), 2500, seed=4, ramp=-9.0)
    times, warm_ppm = ring_file(tmp_path)
    still = loop_runs.write_noise(tmp_path, corner(), 2500, seed=4)
    _, still_ppm = ring_file(tmp_path)
    drift = warm["ring"] - still["ring"]
    assert drift[0] == 0.0
    assert drift[250] == pytest.approx(-9e-6, rel=1e-9)
    # fractional frequency a second
    assert np.polyfit(warm["times"], drift, 1)[0] == pytest.approx(-9.0, rel=1e-9)
    np.testing.assert_allclose(warm_ppm - still_ppm, -9.0 * (times - times[0]) * 1e6, atol=1e-5)


def test_warming_ramp_is_not_scaled_and_needs_noise(tmp_path):
    warm = loop_runs.write_noise(tmp_path, corner(), 600, seed=4, scale=2.0, ramp=9.0)
    still = loop_runs.write_noise(tmp_path, corner(), 600, seed=4, scale=2.0)
    np.testing.assert_allclose(warm["ring"] - still["ring"], 9.0 * np.arange(604) / F_REF, atol=1e-18)
    with pytest.raises(run_model.ModelError):
        loop_runs.write_noise(tmp_path, corner(), 600, seed=None, quiet=True, ramp=9.0)


def test_first_ckr_after_reset():
    # ckr rises half a cycle after each reference edge; reset falls at 5 ns
    assert loop_runs.first_ckr_after_reset(2e-9) == pytest.approx(8e-9)
    assert loop_runs.first_ckr_after_reset(3.5e-9) == pytest.approx(5.5e-9)


def test_deck_params_pad_knots():
    params = loop_runs.deck_params(corner(), corner().dtc, 1e-6)
    knots = [params[f"ring_k{index}"] for index in range(fit.MAX_KNOTS)]
    assert knots[:8] == [0, 16, 32, 48, 64, 80, 92, 96] and knots[-1] == 112
    assert params["divb_delay"] == pytest.approx(params["div_delay"] - 9.4e-12)
    assert params["zero_skew"] == pytest.approx(12e-12)
    with pytest.raises(run_model.ModelError):
        loop_runs.deck_params(loop_runs.Corner("tt", 0.7, corner().ring, corner().dtc, -60e-12, SOURCES, 0.0),
                              corner().dtc, 1e-6)
    assert figures.window_cycles(0.2) == 260
