# -----------------------------------------------------------------------------
# test_run_model.py  Known-answer tests of the model runner
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import run_model  # noqa: E402
from run_model import ModelError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
T_REF = 4e-9
T_OUT = 1 / 6.4e9


# -----------------------------------------------------------------------------
# Parameters and records
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("zero", [12.5e-12, -4e-12], ids=["late", "early"])
def test_detector_delays_place_zero_skew(zero):
    params = run_model.deck_parameters(run_model.NOMINAL, zero_skew=zero)
    even = (params["sample_delay"] + run_model.ADC_DELAY + run_model.LAND - params["gate_delay"]
            - params["data_delay"])
    assert even == pytest.approx(zero, abs=1e-18)


def test_detector_delays_reject_unknown_and_unreachable():
    with pytest.raises(ModelError):
        run_model.deck_parameters(run_model.NOMINAL, ring_q=1.0)
    with pytest.raises(ModelError):
        run_model.deck_parameters(run_model.NOMINAL, zero_skew=-40e-12)


def test_held_record_file(tmp_path):
    run_model.write_record(tmp_path / "n.txt", [1e-9, 5e-9], [2.5, -1.0])
    assert (tmp_path / "n.txt").read_text().split("\n")[:3] == ["0 2.5", "1e-09 2.5", "5e-09 -1"]


@pytest.mark.parametrize("times, values", [
    ([1e-9, 1e-9], [0, 0]), ([2e-9, 1e-9], [0, 0]), ([1e-9], [0, 1]), ([], []),
], ids=["repeated", "falling", "ragged", "empty"])
def test_held_record_rejects(tmp_path, times, values):
    with pytest.raises(ModelError):
        run_model.write_record(tmp_path / "n.txt", times, values)


# -----------------------------------------------------------------------------
# ngspice log and wave
# -----------------------------------------------------------------------------

GOOD_LOG = """Circuit: * behavioural fractional-n loop
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 34296
loop_model.end_ns = 30.5
Note: Simulation executed from .control section
"""


def test_log_good():
    assert run_model.check_log(GOOD_LOG, 30.5e-9) == pytest.approx(30.5e-9)


@pytest.mark.parametrize("text, stop_s", [
    (GOOD_LOG.replace("loop_model.end_ns = 30.5\n", ""), 30.5e-9),
    (GOOD_LOG, 31.0e-9),
    (GOOD_LOG.replace("= 30.5", "= 3x.5"), 30.5e-9),
    (GOOD_LOG + "Instance: actrl   Message: d_cosim failed to load simulation binary x.\n", 30.5e-9),
    (GOOD_LOG + "Error: no such vector v(cyc)\n", 30.5e-9),
    (GOOD_LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", 30.5e-9),
    ("", 30.5e-9),
], ids=["no-end", "short", "garbled-end", "cosim-load", "error-line", "timestep", "empty"])
def test_log_failures(text, stop_s):
    with pytest.raises(ModelError):
        run_model.check_log(text, stop_s)


def test_log_of_a_halted_run():
    early = GOOD_LOG.replace("= 30.5", "= 12.25")
    with pytest.raises(ModelError):
        run_model.check_log(early, 30.5e-9)
    assert run_model.check_log(early, 30.5e-9, halted=True) == pytest.approx(12.25e-9)
    with pytest.raises(ModelError):
        run_model.check_log(early + "Error: no such vector v(cyc)\n", 30.5e-9, halted=True)
    with pytest.raises(ModelError):
        run_model.check_log(early.replace("loop_model.end_ns = 12.25\n", ""), 30.5e-9, halted=True)


def fail_trace(path, states):
    rows = ["cycle,state,g,bb"] + [f"{cycle},{state},0,0" for cycle, state in enumerate(states)]
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("states, halted", [
    ([5] * 10 + [10] * 64, True),
    ([5] * 10 + [10] * 63, False),
    ([10] * 80 + [7], False),
    ([10] * 30, False),
    ([7] * 100, False),
], ids=["held-64", "held-63", "left-fail", "short-trace", "never-failed"])
def test_halt_needs_the_whole_fail_hold(tmp_path, states, halted):
    assert run_model.halted_in_fail(fail_trace(tmp_path / "pll_trace.csv", states)) is halted


def test_halt_without_a_trace(tmp_path):
    assert run_model.halted_in_fail(tmp_path / "pll_trace.csv") is False
    (tmp_path / "pll_trace.csv").write_text("cycle,state\n1,x\n")
    with pytest.raises(ModelError):
        run_model.halted_in_fail(tmp_path / "pll_trace.csv")


def test_wave_read_and_rejects(tmp_path):
    good = "time v(cyc) v(tdtc)\n0 0 80\n1e-10 0.64 80\n2e-10 1.28 81\n3e-10 1.92 81\n"
    (tmp_path / "wave.txt").write_text(good)
    wave = run_model.read_wave(tmp_path / "wave.txt")
    assert wave["v(cyc)"][-1] == pytest.approx(1.92)
    for bad in (good.replace("v(tdtc)", "v(ckdtc)"), good.replace("1.28", "1.2B"),
                good.split("\n", 1)[0] + "\n"):
        (tmp_path / "wave.txt").write_text(bad)
        with pytest.raises(ModelError):
            run_model.read_wave(tmp_path / "wave.txt")
    with pytest.raises(ModelError):
        run_model.read_wave(tmp_path / "missing.txt")


# -----------------------------------------------------------------------------
# Logic trace
# -----------------------------------------------------------------------------

def test_trace_columns_by_name():
    trace = run_model.read_trace(CASES / "model_trace.csv", ("cycle", "g", "bb"))
    assert list(trace["cycle"]) == list(range(8))
    assert trace["g"][-1] / 256 == pytest.approx(626.0)
    assert list(trace["bb"]) == [0, 0, 0, 1, 0, 1, 0, 1]


@pytest.mark.parametrize("damage", [
    lambda lines: lines[1:],
    lambda lines: [lines[0].replace(",g,", ",gain,")] + lines[1:],
    lambda lines: lines[:3] + [lines[3].replace("475", "4x5")] + lines[4:],
    lambda lines: lines[:3] + [lines[3].rsplit(",", 1)[0]] + lines[4:],
    lambda lines: lines[:1],
], ids=["no-header", "renamed-column", "garbled", "short-row", "no-cycles"])
def test_trace_damaged_raises(tmp_path, damage):
    lines = (CASES / "model_trace.csv").read_text().splitlines()
    path = tmp_path / "pll_trace.csv"
    path.write_text("\n".join(damage(lines)) + "\n")
    with pytest.raises(ModelError):
        run_model.read_trace(path, ("cycle", "g", "bb"))


def test_trace_missing(tmp_path):
    with pytest.raises(ModelError):
        run_model.read_trace(tmp_path / "pll_trace.csv")


# -----------------------------------------------------------------------------
# Ring edges and detector skews
# -----------------------------------------------------------------------------

def test_ring_edges_interpolate_phase():
    t = np.array([0.0, 1e-10, 3e-10])
    cycles = np.array([0.5, 1.5, 2.5])
    np.testing.assert_allclose(run_model.ring_edges(t, cycles), [0.5e-10, 2e-10], rtol=1e-12)
    with pytest.raises(ModelError):
        run_model.ring_edges(t, cycles[::-1])


def test_detector_skews_sign_and_size():
    # div (ring edge plus 150 ps) lags ckdtc by 3 ps on even cycles and leads by 5 ps on odd ones
    tref0, div_delay, cycles = 2e-9, 150e-12, 10
    reference = tref0 + T_REF * np.arange(cycles)
    dtc_ps = 90.0 + 10.0 * (np.arange(cycles) % 3)
    ckdtc = reference + dtc_ps * 1e-12
    skews = np.where(np.arange(cycles) % 2 == 0, 3e-12, -5e-12)
    ring = []
    for edge, skew in zip(ckdtc, skews):
        ring += list(edge + skew - div_delay + T_OUT * np.arange(-12, 13))
    t = np.arange(0, reference[-1] + 2 * T_REF, 0.5e-9)
    # each code holds from the ckr edge before its reference edge to the one after
    held = dtc_ps[np.clip(np.floor((t - tref0 + T_REF / 2) / T_REF).astype(int), 0, cycles - 1)]
    edges, measured = run_model.detector_record(t, held, np.array(sorted(ring)), tref0, div_delay)
    np.testing.assert_allclose(edges[:cycles], ckdtc, atol=1e-16)
    np.testing.assert_allclose(measured[:cycles], skews, atol=1e-16)


def test_detector_skews_follow_the_divider_edge_far_from_lock():
    # The divider edge lies 1.25 ns after ckdtc, 8 ring periods away, where the nearest ring
    # edge alone would read a skew under half a ring period.
    tref0, div_delay, cycles = 2e-9, 150e-12, 6
    reference = tref0 + T_REF * np.arange(cycles)
    ckdtc = reference + 100e-12
    ring = ckdtc[0] - div_delay + 0.3e-12 + T_OUT * np.arange(-20, 26 * cycles + 20)
    own = ring[20 + 8 + 25 * np.arange(cycles)] + div_delay
    t = np.arange(0, reference[-1] + 2 * T_REF, 0.5e-9)
    held = np.full(len(t), 100.0)
    _, nearest = run_model.detector_record(t, held, ring, tref0, div_delay)
    _, measured = run_model.detector_record(t, held, ring, tref0, div_delay, divider_rises=own)
    np.testing.assert_allclose(measured[:cycles], own - ckdtc, atol=1e-16)
    assert measured[0] == pytest.approx(8 * T_OUT + 0.3e-12, abs=1e-16)
    assert np.all(np.abs(nearest[:cycles]) < T_OUT / 2)
    # an event a time point late still names its ring edge; one far off does not
    late = own.copy()
    late[3] += 0.82e-12
    _, measured = run_model.detector_record(t, held, ring, tref0, div_delay, divider_rises=late)
    np.testing.assert_allclose(measured[:cycles], own - ckdtc, atol=1e-16)
    with pytest.raises(ModelError):
        run_model.detector_record(t, held, ring, tref0, div_delay, divider_rises=own + 8e-12)


EVENTS = """
**** Results Data ****

Time or Step
div


0.00000000000000e+00    0s
2.02860013585478e-09    1s
4.08681283139634e-09    0s
7.74585762347025e-09    1s
9.80407031901186e-09    0s


**** Messages ****
"""


def test_divider_rises_from_an_event_listing(tmp_path):
    path = tmp_path / "div_events.txt"
    path.write_text(EVENTS)
    np.testing.assert_allclose(run_model.read_rises(path), [2.02860013585478e-09, 7.74585762347025e-09],
                               rtol=1e-15)


@pytest.mark.parametrize("change", [("7.74585762347025e-09    1s", "7.7458576234702Oe-09    1s"),
                                    ("div\n", "sense\n"), ("Time or Step", "Time"),
                                    ("9.80407031901186e-09    0s", "9.80407031901186e-09    0s 1s")])
def test_damaged_event_listing_fails(tmp_path, change):
    path = tmp_path / "div_events.txt"
    path.write_text(EVENTS.replace(*change))
    with pytest.raises(ModelError):
        run_model.read_rises(path)
    with pytest.raises(ModelError):
        run_model.read_rises(tmp_path / "missing.txt")


def test_stop_time_is_raised_to_six_digits():
    assert run_model.stop_time(1.20228329e-07) == 1.20229e-07
    assert run_model.stop_time(4.6402e-05) == 4.6402e-05
    assert run_model.stop_time(9.999999e-08) == 1e-07


@pytest.mark.parametrize("name", ["gate_delay", "cell_delay", "sense_delay"])
def test_digital_delay_under_one_ps_fails(name):
    # XSPICE would raise it to 1 ps and move the detector's zero point
    with pytest.raises(ModelError):
        run_model.deck_parameters(run_model.NOMINAL, **{name: 0.1e-12})


def test_detector_zero_counts_the_compare_gate():
    params = run_model.deck_parameters(run_model.NOMINAL, zero_skew=12e-12)
    # data: div + gate + data delay; clock: ckdtc + land + adc + sample delay
    data = params["gate_delay"] + params["data_delay"]
    clock = run_model.LAND + run_model.ADC_DELAY + params["sample_delay"]
    assert clock - data == pytest.approx(12e-12, abs=1e-18)
    assert params["gate_delay"] == 1e-12


def test_clamped_delay_warning_fails_the_log():
    text = "Value 1e-13 below limit 1e-12 for parameter 'rise_delay' of model 'gate2'.\nloop_model.end_ns = 100\n"
    with pytest.raises(ModelError):
        run_model.check_log(text, 100e-9)


# Run time of one process
BUSY = "import time\nwhile time.process_time() < 0.4:\n    pass\n"


def test_counted_cpu_of_a_busy_process(tmp_path):
    with open(tmp_path / "log", "w") as log:
        code, seconds = run_model.run_counted([sys.executable, "-c", BUSY], tmp_path, log)
    assert code == 0
    assert 0.38 <= seconds < 0.6


def test_counted_cpu_of_a_sleeping_process_and_its_exit_code(tmp_path):
    with open(tmp_path / "log", "w") as log:
        code, seconds = run_model.run_counted(["bash", "-c", "sleep 0.5; exit 3"], tmp_path, log)
    assert code == 3
    assert seconds < 0.1


def test_counted_run_past_the_bound_gives_no_code(tmp_path, monkeypatch):
    monkeypatch.setattr(run_model, "NGSPICE_TIMEOUT_S", 0.3)
    with open(tmp_path / "log", "w") as log:
        code, _ = run_model.run_counted(["sleep", "5"], tmp_path, log)
    assert code is None


# -----------------------------------------------------------------------------
# Register image
# -----------------------------------------------------------------------------

def test_register_image_with_a_timed_later_group(tmp_path):
    first = run_model.write_registers(tmp_path, {"enable": 1, "n_int": 25})
    plain = (tmp_path / "pll_regs.mem").read_text().splitlines()
    assert all(len(line.split()) == 2 for line in plain)
    writes = run_model.write_registers(tmp_path, {"enable": 1, "n_int": 25}, later={"monitor": 1}, at=9000)
    lines = (tmp_path / "pll_regs.mem").read_text().splitlines()
    assert lines[:len(first)] == plain
    assert lines[len(first)].split()[2] == f"{9000:x}"
    assert all(len(line.split()) == 2 for line in lines[len(first) + 1:])
    assert len(lines) == len(writes)


@pytest.mark.parametrize("later, at", [(None, 9000), ({"monitor": 1}, 1), ({"monitor": 1}, 2 ** 28)],
                         ids=["no-later-group", "before-its-place", "too-far"])
def test_register_image_rejects_a_bad_timed_write(tmp_path, later, at):
    with pytest.raises(ModelError):
        run_model.write_registers(tmp_path, {"enable": 1, "n_int": 25}, later=later, at=at)
