# -----------------------------------------------------------------------------
# test_model_ring_fit.py  Fine shape and target bands of the ring fit
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import fit  # noqa: E402
import loop_runs  # noqa: E402
from fit import FitError  # noqa: E402

SWEEP = [(cb, 512) for cb in (127, 112, 96, 80, 64, 48, 32, 16, 0)]


def bent_period(cb, fb):
    """A ring whose fine step at code 1023 is 0.57 of that at code 0, as at tt."""
    band_units, fine_units = 127 - np.asarray(cb, dtype=float), 1023 - np.asarray(fb, dtype=float)
    x = fine_units / 1023
    slope = 3.5e-15 * (1 + band_units / 200)
    return (72e-12 + 2.4e-12 * band_units + 0.6e-12 * band_units ** 2 / 127
            + slope * fine_units * (1 + 0.45 * x - 0.12 * x ** 2))


def points_of(period, pairs):
    return [(cb, fb, 1 / period(cb, fb)) for cb, fb in pairs]


def test_fine_shape_is_recovered_between_its_codes():
    pairs = SWEEP + [(93, fb) for fb in fit.FINE_SHAPE_CODES] + [(92, 512), (72, 512), (71, 512), (72, 0),
                                                                 (72, 1023)]
    ring = fit.fit_ring(points_of(bent_period, pairs))
    assert ring["q2"] == pytest.approx(0.45, abs=0.01)
    assert ring["q3"] == pytest.approx(-0.12, abs=0.01)
    # the loop's codes lie between the measured ones
    for fb in (472, 506, 533, 650):
        assert fit.ring_frequency_model(ring, 93, fb) * bent_period(93, fb) == pytest.approx(1, abs=5e-6)
    kdco = (fit.ring_frequency_model(ring, 93, 514) - fit.ring_frequency_model(ring, 93, 498)) / 16
    expected = (1 / bent_period(93, 514) - 1 / bent_period(93, 498)) / 16
    assert kdco == pytest.approx(expected, rel=1e-3)


def test_straight_fine_fit_misses_the_middle_of_a_bent_band():
    # the same ring fitted from the fine ends alone, as the fit stood before its fine shape
    pairs = SWEEP + [(93, 0), (93, 1023), (72, 0), (72, 1023)]
    ring = fit.fit_ring(points_of(bent_period, pairs))
    assert ring["q2"] == 0.0 and ring["q3"] == 0.0
    error = fit.ring_frequency_model(ring, 93, 506) * bent_period(93, 506) - 1
    assert error < -1e-3


def test_fine_shape_rejects_a_falling_period():
    pairs = SWEEP + [(93, fb) for fb in fit.FINE_SHAPE_CODES]
    points = [(cb, fb, 1 / bent_period(cb, 1023 - fb) if cb == 93 else 1 / bent_period(cb, fb))
              for cb, fb in pairs]
    with pytest.raises(FitError):
        fit.fit_ring(points)


def test_sixteen_band_knots_and_no_more():
    pairs = [(cb, 512) for cb in range(0, 128, 9)] + [(93, 0), (93, 1023)]
    assert len({cb for cb, _ in pairs}) == 16
    ring = fit.fit_ring(points_of(bent_period, pairs))
    params = loop_runs.deck_params(loop_runs.Corner("tt", 0.7, ring, None, 12e-12, {}, -9.4e-12),
                                   {"t0": 0, "weights": np.zeros(10), "bow2": 0, "bow3": 0}, 1e-6)
    assert [params[f"ring_k{index}"] for index in range(16)] == sorted({cb for cb, _ in pairs})
    with pytest.raises(FitError):
        fit.fit_ring(points_of(bent_period, pairs + [(5, 512)]))


# -----------------------------------------------------------------------------
# Band of the loop
# -----------------------------------------------------------------------------

def stepped_frequency(cb, fb):
    # band 93 at fine code 512 lies 90 MHz above band 92, as at tt
    return {92: 6.3106e9, 93: 6.4011e9, 94: 6.49e9}.get(cb, 1 / bent_period(cb, fb))


@pytest.mark.parametrize("target, band", [(6.36e9, 93), (6.35e9, 92), (6.4e9, 93)])
def test_target_band_is_the_nearest_at_mid_code(monkeypatch, target, band):
    asked = []

    def ring_frequency(run, cb, fb, f_guess):
        asked.append((cb, fb))
        return stepped_frequency(cb, fb)
    monkeypatch.setattr(fit, "ring_frequency", ring_frequency)
    points = [(cb, 512, 6.2e9 + (cb - 91) * 0.1e9) for cb in (80, 91, 96, 112)]
    chosen = loop_runs.target_band(None, target, points, log=lambda text: None)
    assert chosen == band
    assert {(92, 512), (93, 512)} <= set(asked)
    assert {(92, 512), (93, 512)} <= {point[:2] for point in points}


def test_target_band_outside_the_reach_fails(monkeypatch):
    monkeypatch.setattr(fit, "ring_frequency", lambda run, cb, fb, f_guess: 5e9 + cb * 1e6)
    points = [(cb, 512, 5e9 + cb * 1e9) for cb in (0, 1)]
    with pytest.raises(FitError):
        loop_runs.target_band(None, 6.4e9, points, log=lambda text: None)


def test_ring_model_names_cover_the_fitted_parameters():
    pairs = SWEEP + [(93, fb) for fb in fit.FINE_SHAPE_CODES] + [(72, 0), (72, 512), (72, 1023)]
    ring = fit.fit_ring(points_of(bent_period, pairs))
    params = loop_runs.deck_params(loop_runs.Corner("tt", 0.7, ring, None, 12e-12, {}, -9.4e-12),
                                   {"t0": 0, "weights": np.zeros(10), "bow2": 0, "bow3": 0}, 1e-6)
    fitted = {name[len("ring_"):] for name in params if name.startswith("ring_")} - {"rise", "phase0"}
    assert set(loop_runs.RING_MODEL_NAMES) == fitted
    assert params["ring_q2"] == ring["q2"] != 0
    text = (Path(__file__).resolve().parents[1] / "model" / "dco_va.va").read_text()
    for name in loop_runs.RING_MODEL_NAMES:
        assert f"parameter real {name} " in text, name
