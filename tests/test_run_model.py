# -----------------------------------------------------------------------------
# test_run_model.py  Known-answer tests of the behavioural loop runner
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import run_model  # noqa: E402
from run_model import ModelError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
T_REF = 4e-9
T_OUT = 1 / 6.4e9


# -----------------------------------------------------------------------------
# Presets and operating point
# -----------------------------------------------------------------------------

def test_preset_file(tmp_path):
    values = run_model.preset_values(0.95 * 625, 2, 16)
    run_model.write_preset(tmp_path, values)
    lines = (tmp_path / "pll_preset.mem").read_text().splitlines()
    assert lines == ["19", "999a", "40", "80000", "251c0", "1", "10", "80", "3", "30", "2", "10"]


@pytest.mark.parametrize("values", [
    [25, 39322, 64, 524288, 152000, 1, 16, 128, 3, 48, 2],
    [25, 39322, 64, 524288, 152000, 1, 16, 128, 3, 48, 2, -1],
    [25, 39322, 64, 524288, 152000.5, 1, 16, 128, 3, 48, 2, 16],
], ids=["eleven-lines", "negative", "fraction"])
def test_preset_rejects_bad_values(tmp_path, values):
    with pytest.raises(ModelError):
        run_model.write_preset(tmp_path, values)


def test_operating_point():
    # frac 39322 / 65536 sits 6.1e-6 above 0.6
    assert run_model.target_frequency() == pytest.approx(6.4000015259e9, rel=1e-10)
    assert run_model.ideal_gain_codes() == pytest.approx(624.99985, rel=1e-6)
    assert run_model.zero_skew() == pytest.approx(8.51e-12, abs=1e-16)


# -----------------------------------------------------------------------------
# ngspice log
# -----------------------------------------------------------------------------

GOOD_LOG = """Circuit: * behavioural fractional-n loop
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 34296
loop_model.end_ns = 30.5
Note: Simulation executed from .control section
"""


def test_log_good():
    assert run_model.check_log(GOOD_LOG, 30.5) == pytest.approx(30.5)


@pytest.mark.parametrize("text, stop_ns", [
    (GOOD_LOG.replace("loop_model.end_ns = 30.5\n", ""), 30.5),
    (GOOD_LOG, 31.0),
    (GOOD_LOG.replace("= 30.5", "= 3x.5"), 30.5),
    (GOOD_LOG + "Instance: adiv   Message: d_cosim failed to load simulation binary x.\n", 30.5),
    (GOOD_LOG + "Error: no such vector v(ring)\n", 30.5),
    (GOOD_LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", 30.5),
    ("", 30.5),
], ids=["no-end", "short", "garbled-end", "cosim-load", "error-line", "timestep", "empty"])
def test_log_failures(text, stop_ns):
    with pytest.raises(ModelError):
        run_model.check_log(text, stop_ns)


# -----------------------------------------------------------------------------
# Logic trace
# -----------------------------------------------------------------------------

def test_trace_columns():
    trace = run_model.read_trace(CASES / "model_trace.csv")
    assert list(trace) == run_model.TRACE_COLUMNS
    assert list(trace["cycle"]) == list(range(8))
    assert trace["g"][-1] / 256 == pytest.approx(626.0)
    assert list(trace["bb"]) == [0, 0, 0, 1, 0, 1, 0, 1]


@pytest.mark.parametrize("damage", [
    lambda lines: lines[1:],
    lambda lines: [lines[0].replace("fbi,g", "g,fbi")] + lines[1:],
    lambda lines: lines[:3] + [lines[3].replace("475", "4x5")] + lines[4:],
    lambda lines: lines[:3] + [lines[3].rsplit(",", 1)[0]] + lines[4:],
    lambda lines: lines[:1],
], ids=["no-header", "swapped-header", "garbled", "short-row", "no-cycles"])
def test_trace_damaged_raises(tmp_path, damage):
    lines = (CASES / "model_trace.csv").read_text().splitlines()
    path = tmp_path / "pll_trace.csv"
    path.write_text("\n".join(damage(lines)) + "\n")
    with pytest.raises(ModelError):
        run_model.read_trace(path)


def test_trace_missing(tmp_path):
    with pytest.raises(ModelError):
        run_model.read_trace(tmp_path / "pll_trace.csv")


# -----------------------------------------------------------------------------
# Gain settling
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("gain, tolerance, expected", [
    ([600, 610, 620, 624, 625, 625.5, 625], 0.02, 2),
    ([650, 640, 630, 626, 625, 624.5, 625], 0.02, 2),
    ([600, 610, 620, 624, 625, 625.5, 625], 0.001, 4),
    ([625, 600, 625, 625], 0.02, 2),
    ([625, 650, 625, 625], 0.02, 2),
    ([625, 625, 625], 0.02, 0),
], ids=["from-below", "from-above", "tight", "late-dip", "late-rise", "flat"])
def test_gain_settle(gain, tolerance, expected):
    assert run_model.gain_settle_cycle(gain, tolerance) == expected


@pytest.mark.parametrize("gain, tolerance", [
    ([625], 0.02),
    ([625, float("nan"), 625], 0.02),
    ([625, 0], 0.02),
    ([625, 625], 0.0),
    ([[625, 625], [625, 625]], 0.02),
], ids=["one-value", "nan", "zero-final", "zero-tolerance", "two-dimensional"])
def test_gain_settle_rejects(gain, tolerance):
    with pytest.raises(ModelError):
        run_model.gain_settle_cycle(gain, tolerance)


# -----------------------------------------------------------------------------
# Detector record
# -----------------------------------------------------------------------------

def square(t, rises, width, ramp=15e-12):
    corners = []
    for edge in rises:
        corners += [(edge - ramp / 2, 0.0), (edge + ramp / 2, VDD),
                    (edge + width - ramp / 2, VDD), (edge + width + ramp / 2, 0.0)]
    times, levels = zip(*corners)
    return np.interp(t, times, levels)


def test_detector_record_skews():
    # div lags ckdtc by 3 ps on even cycles and leads it by 5 ps on odd ones
    cycles = 12
    reference = 2e-9 + T_REF * np.arange(cycles)
    ckdtc = reference + 0.1e-9
    offsets = np.where(np.arange(cycles) % 2 == 0, 3e-12, -5e-12)
    div = ckdtc + offsets
    t = np.arange(0, reference[-1] + T_REF + 0.5e-9, 0.5e-12)
    wave = {"time": t, "v(ckref)": square(t, reference, T_REF / 2),
            "v(ckdtc)": square(t, ckdtc, 1.5e-9), "v(div)": square(t, div, 13 * T_OUT)}
    edges, skews = run_model.detector_record(wave, 2)
    np.testing.assert_allclose(edges, reference[2:], atol=1e-15)
    np.testing.assert_allclose(skews, offsets[2:], atol=1e-15)
