# -----------------------------------------------------------------------------
# test_loop.py  Count and correction checks of the loop bench
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402

T_DCO = 1 / 6.4e9
F_REF = 250e6
MODULI = [26, 25, 26, 25, 26, 26, 25, 26, 25, 26]
CASES = ROOT / "tests" / "cases"


def division_edges(moduli, delay=150e-12, start=10e-9):
    """DCO edges and the divider edges that a chain of the given moduli makes from them."""
    dco = start + np.arange(sum(moduli) + 40) * T_DCO
    div = [dco[0] + delay]
    for modulus in moduli:
        div.append(div[-1] + modulus * T_DCO)
    ckdtc = np.array(div[:-1]) - 12e-12
    return dco, np.array(div), ckdtc


# -----------------------------------------------------------------------------
# Division counts
# -----------------------------------------------------------------------------

def test_counts_follow_the_moduli():
    dco, div, ckdtc = division_edges(MODULI)
    counts, opening = loop.division_counts(div, dco, ckdtc, 0.5e-9)
    assert counts.tolist() == MODULI
    assert opening == pytest.approx(div[:-1])
    assert loop.count_errors(counts, MODULI) == 0


def test_a_swallowed_edge_is_caught():
    dco, div, ckdtc = division_edges(MODULI)
    moduli = list(MODULI)
    moduli[3] = 26
    assert loop.count_errors(loop.division_counts(div, dco, ckdtc, 0.5e-9)[0], moduli) == 1


def test_a_division_one_cycle_off_is_caught():
    dco, div, ckdtc = division_edges(MODULI)
    shifted = MODULI[1:] + MODULI[:1]
    assert loop.count_errors(loop.division_counts(div, dco, ckdtc, 0.5e-9)[0], shifted) == 8


def test_count_without_a_closing_edge_fails():
    dco, div, ckdtc = division_edges(MODULI)
    with pytest.raises(measure.MeasureError):
        loop.division_counts(div[:-1], dco, ckdtc, 0.5e-9)


def test_count_without_a_divider_edge_near_the_clock_fails():
    dco, div, ckdtc = division_edges(MODULI)
    with pytest.raises(measure.MeasureError):
        loop.division_counts(div, dco, ckdtc + 1e-9, 0.5e-9)


def test_count_against_a_short_program_fails():
    with pytest.raises(measure.MeasureError):
        loop.count_errors([25, 26, 25], [25, 26])


# -----------------------------------------------------------------------------
# Program word
# -----------------------------------------------------------------------------

def test_program_word_read_before_each_edge():
    vdd = 0.7
    t = np.linspace(0, 10e-9, 10001)
    word_9 = [1, 0, 0, 1]
    word_10 = [0, 1, 0, 1]
    # word 9 up to 5 ns, word 10 after
    levels = [np.where(t < 5e-9, vdd * w9, vdd * w10) for w9, w10 in zip(word_9, word_10)]
    moduli = loop.programs_at(t, levels, np.array([2e-9, 5.01e-9, 8e-9]), vdd)
    assert moduli.tolist() == [25, 25, 26]


def test_program_word_in_transition_fails():
    vdd = 0.7
    t = np.linspace(0, 10e-9, 10001)
    levels = [np.full_like(t, vdd / 2)] + [np.zeros_like(t)] * 3
    with pytest.raises(measure.MeasureError):
        loop.programs_at(t, levels, np.array([5e-9]), vdd)


# -----------------------------------------------------------------------------
# Correction
# -----------------------------------------------------------------------------

def test_fall_over_two_patterns():
    errors = 20e-12 - 0.6e-12 * np.arange(10) + 1e-12 * np.tile([0, 1, -1, 0.5, -0.5], 2)
    assert loop.pattern_fall_ps(errors, 0.0, 5) == pytest.approx(3.0)
    assert loop.pattern_fall_ps(errors[::-1], 0.0, 5) == pytest.approx(-3.0)


def test_fall_is_taken_against_the_zero_point():
    errors = np.linspace(20e-12, 14e-12, 10)
    assert loop.pattern_fall_ps(errors + 12.5e-12, 12.5e-12, 5) == pytest.approx(
        loop.pattern_fall_ps(errors, 0.0, 5))


def test_fall_needs_two_patterns():
    with pytest.raises(measure.MeasureError):
        loop.pattern_fall_ps(np.zeros(9), 0.0, 5)


def test_least_fall_is_half_the_proportional_move():
    # a quarter-megahertz gain at x4 moves 1 MHz, 156 ppm, 0.625 ps a reference cycle
    assert loop.least_fall_ps(1.0, 0.25e6, 6.4e9, 5) == pytest.approx(0.5 * 5 * 0.625, rel=1e-6)
    assert loop.least_fall_ps(2.0, 0.25e6, 6.4e9, 5) == pytest.approx(2 * 0.5 * 5 * 0.625, rel=1e-6)


# -----------------------------------------------------------------------------
# Recorded transistor run
# -----------------------------------------------------------------------------

def test_recorded_transistor_start():
    """The first ten cycles of the 64-cycle transistor run at tt, in the lock record's columns."""
    record = np.genfromtxt(CASES / "loop_transistor_start.csv", delimiter=",", names=True)
    errors = record["error_ps"] * 1e-12
    bits = record["bb"].astype(int)
    assert loop.pattern_fall_ps(errors, 0.0, 5) == pytest.approx(3.307, abs=0.01)
    assert measure.sign_disagreements(errors, 0.0, bits, loop.TRANSISTOR_SIGN_MARGIN) == 0
    flipped = 1 - bits
    assert measure.sign_disagreements(errors, 0.0, flipped, loop.TRANSISTOR_SIGN_MARGIN) == 10
