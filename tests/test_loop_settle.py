# -----------------------------------------------------------------------------
# test_loop_settle.py  Detector zero of the settling run's divider drive
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop_settle  # noqa: E402
import spicerun  # noqa: E402

CKDTC = 5.3e-9
DIV_STAGE, DIVB_LAG = 15e-12, 4e-12


def fake_detector(zero, polarity=1, drift=0.0):
    """A zero_run stand-in: a detector with the given zero skew behind fixed output stages.

    The skew follows the placement of b's edge one for one, plus a constant offset the
    bisection must learn. polarity -1 swaps the decision, as a swapped input pair would.
    """
    calls = []

    def zero_run(run, folder, code, b_rise, tstep, name):
        skew = b_rise + DIV_STAGE + DIVB_LAG / 2 - CKDTC + drift * len(calls)
        calls.append((name, b_rise, skew))
        bit = int(skew < zero) if polarity > 0 else int(skew >= zero)
        return skew, bit, CKDTC, (DIV_STAGE, DIVB_LAG)

    return zero_run, calls


@pytest.mark.parametrize("zero", [12.3e-12, 4.1e-12])
def test_zero_found_within_its_bracket(monkeypatch, zero):
    zero_run, calls = fake_detector(zero)
    monkeypatch.setattr(loop_settle, "zero_run", zero_run)
    found, bracket, lead = loop_settle.detector_zero(None, "zero", 199, 10e-12, 9.4e-12, 3e-12, log=lambda _: None)
    assert abs(found - zero) <= bracket / 2 + 1e-18
    assert bracket < 0.7e-12
    assert len(calls) == 3 + loop_settle.ZERO_BISECTIONS


def test_placement_lands_on_the_target_at_once(monkeypatch):
    # divb lags div by half of DIVB_LAG at the midpoint, so the first judged run lands
    # exactly on its target, and the lead returned is divb's, negative when it lags.
    zero_run, calls = fake_detector(12e-12)
    monkeypatch.setattr(loop_settle, "zero_run", zero_run)
    _, _, lead = loop_settle.detector_zero(None, "zero", 199, 10e-12, -4e-12, 3e-12, log=lambda _: None)
    assert lead == pytest.approx(-DIVB_LAG)
    assert calls[1][2] == pytest.approx(10e-12 - loop_settle.ZERO_REACH)
    assert calls[2][2] == pytest.approx(10e-12 + loop_settle.ZERO_REACH)


def test_swapped_decision_fails(monkeypatch):
    zero_run, _ = fake_detector(12e-12, polarity=-1)
    monkeypatch.setattr(loop_settle, "zero_run", zero_run)
    with pytest.raises(spicerun.SimulationError):
        loop_settle.detector_zero(None, "zero", 199, 10e-12, 9.4e-12, 3e-12, log=lambda _: None)


def test_zero_outside_the_reach_fails(monkeypatch):
    zero_run, _ = fake_detector(25e-12)
    monkeypatch.setattr(loop_settle, "zero_run", zero_run)
    with pytest.raises(spicerun.SimulationError):
        loop_settle.detector_zero(None, "zero", 199, 10e-12, 9.4e-12, 3e-12, log=lambda _: None)


def test_middle_code_of_the_pattern():
    assert loop_settle.middle_code(331.29) == 199
    assert loop_settle.middle_code(2000) == 1023
