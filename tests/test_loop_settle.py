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
DIV_STAGE, DIVB_STAGE = 15e-12, 11e-12


def fake_detector(zero, polarity=1, drift=0.0):
    """A zero_run stand-in: a detector with the given zero skew behind fixed output stages.

    The skew follows the placement of b's edge one for one, plus a constant offset the
    bisection must learn. polarity -1 swaps the decision, as a swapped input pair would.
    """
    calls = []

    def zero_run(run, folder, code, lead, b_rise, tstep, name):
        skew = b_rise + DIV_STAGE - CKDTC - 3e-12 + drift * len(calls)
        calls.append((name, lead, skew))
        bit = int(skew < zero) if polarity > 0 else int(skew >= zero)
        return skew, bit, CKDTC, (DIV_STAGE, DIVB_STAGE)

    return zero_run, calls


@pytest.mark.parametrize("zero", [12.3e-12, 4.1e-12])
def test_zero_found_within_its_bracket(monkeypatch, zero):
    zero_run, calls = fake_detector(zero)
    monkeypatch.setattr(loop_settle, "zero_run", zero_run)
    found, bracket, lead = loop_settle.detector_zero(None, "zero", 199, 10e-12, 9.4e-12, 3e-12, log=lambda _: None)
    assert abs(found - zero) <= bracket / 2 + 1e-18
    assert bracket < 0.7e-12
    assert len(calls) == 3 + loop_settle.ZERO_BISECTIONS


def test_digital_lead_gives_the_chain_lead_at_the_detector(monkeypatch):
    zero_run, calls = fake_detector(12e-12)
    monkeypatch.setattr(loop_settle, "zero_run", zero_run)
    _, _, lead = loop_settle.detector_zero(None, "zero", 199, 10e-12, 9.4e-12, 3e-12, log=lambda _: None)
    # divb falls at a's edge plus its stage, div rises at b's edge plus its own
    assert lead + DIV_STAGE - DIVB_STAGE == pytest.approx(9.4e-12)
    assert lead == pytest.approx(5.4e-12)
    assert all(call[1] == pytest.approx(lead) for call in calls[1:])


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
