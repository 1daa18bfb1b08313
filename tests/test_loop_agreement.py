# -----------------------------------------------------------------------------
# test_loop_agreement.py  Model comparison of the loop records
# -----------------------------------------------------------------------------
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "agreement"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tb" / "cosim"))
import loop_agreement  # noqa: E402
import pll_regs  # noqa: E402

FIELDS = {"enable": 1, "preset_start": 1, "hold": 0, "trim_enable": 0, "cb_preset": 93,
          "fbi_preset": 505.8701171875, "g_preset": 331.29296875, "alpha": 3.625, "beta": 0.068359375,
          "mu": 16, "mu_start": 16, "mu_cycles": 0, "gear_top": 0, "gear_cycles": 0}
TRANSISTOR = np.array([20 * 0.8 ** cycle for cycle in range(10)])
SETTLE = np.array([20.0 - cycle for cycle in range(20)] + [0.5 * (-1) ** cycle for cycle in range(44)])


class FakeRun:
    def __init__(self, base):
        self.base = Path(base)

    def folder(self, name):
        path = self.base / name
        path.mkdir(parents=True, exist_ok=True)
        return path


@pytest.fixture
def corner_folder(tmp_path):
    folder = tmp_path / "tt"
    shutil.copytree(CASES, folder)
    return folder


def model_from(transistor=None, settle=None):
    """A model side that returns a given change of the record's own trajectory."""
    def trajectory(corner, fields, record, cycles, work, log=print):
        change = transistor if "transistor" in str(work) else settle
        errors = record["error_ps"][:cycles]
        return change(errors) if change else errors.copy()
    return trajectory


def rms_pct(values):
    return math.sqrt(np.mean(np.asarray(values) ** 2)) / 20 * 100


# -----------------------------------------------------------------------------
# Register image
# -----------------------------------------------------------------------------

def test_fields_read_back_from_their_image(tmp_path):
    path = tmp_path / "pll_regs.mem"
    writes = pll_regs.write_image(path, FIELDS)
    fields, count = loop_agreement.read_fields(path)
    assert count == len(writes) == 13
    for name, value in FIELDS.items():
        assert fields[name] == pytest.approx(value, abs=1e-12), name
    assert "n_int" not in fields


def test_split_field_takes_both_registers(tmp_path):
    path = tmp_path / "pll_regs.mem"
    pll_regs.write_image(path, {"g_preset": 600.5})
    fields, _ = loop_agreement.read_fields(path)
    assert fields["g_preset"] == pytest.approx(600.5)


@pytest.mark.parametrize("line", ["06 4b4b 01", "zz 0001", "06"])
def test_garbled_image_fails(tmp_path, line):
    path = tmp_path / "pll_regs.mem"
    path.write_text(f"03 005d\n{line}\n00 0003\n")
    with pytest.raises(loop_agreement.AgreementError):
        loop_agreement.read_fields(path)


def test_empty_image_fails(tmp_path):
    path = tmp_path / "pll_regs.mem"
    path.write_text("\n")
    with pytest.raises(loop_agreement.AgreementError):
        loop_agreement.read_fields(path)


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def test_record_reads_its_known_trajectory():
    record = loop_agreement.read_record(CASES / "transistor" / "lock_record.csv")
    assert np.allclose(record["error_ps"], TRANSISTOR, atol=1e-4)
    assert record["ref_cycle"][0] == 16
    assert np.allclose(record["skew_ps"] - record["error_ps"], 12.493, atol=1e-4)


@pytest.mark.parametrize("change", [
    lambda lines: lines[:1] + [lines[3].replace("17.", "1O.")] + lines[4:],
    lambda lines: [lines[0].replace("error_ps", "err_ps")] + lines[1:],
    lambda lines: lines[:2] + [lines[2] + ",7"] + lines[3:],
    lambda lines: lines[:2] + lines[3:],
    lambda lines: lines[:2] + [lines[2][:-1] + "2"] + lines[3:],
    lambda lines: lines[:3] + [lines[3].replace("12.8000", "nan")] + lines[4:],
    lambda lines: lines[:1],
])
def test_damaged_record_fails(tmp_path, change):
    lines = (CASES / "transistor" / "lock_record.csv").read_text().splitlines()
    damaged = change(lines)
    assert damaged != lines
    path = tmp_path / "lock_record.csv"
    path.write_text("\n".join(damaged) + "\n")
    with pytest.raises(loop_agreement.AgreementError):
        loop_agreement.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(loop_agreement.AgreementError):
        loop_agreement.read_record(tmp_path / "lock_record.csv")


# -----------------------------------------------------------------------------
# Figure
# -----------------------------------------------------------------------------

def test_step_error_of_known_trajectories():
    assert loop_agreement.step_error_pct(TRANSISTOR, TRANSISTOR) == 0.0
    doubled = loop_agreement.step_error_pct(TRANSISTOR, 2 * TRANSISTOR)
    assert doubled == pytest.approx(rms_pct(TRANSISTOR), rel=1e-12)
    swapped = loop_agreement.step_error_pct(TRANSISTOR, -TRANSISTOR)
    assert swapped == pytest.approx(2 * rms_pct(TRANSISTOR), rel=1e-12)
    assert doubled == pytest.approx(52.40, abs=0.01)


def test_step_error_of_a_constant_offset():
    assert loop_agreement.step_error_pct(np.zeros(4), np.full(4, 2.0)) == pytest.approx(10.0)


@pytest.mark.parametrize("model", [TRANSISTOR[:-1], np.append(TRANSISTOR[:-1], np.nan), np.array([])])
def test_unpaired_or_undefined_trajectory_fails(model):
    with pytest.raises(loop_agreement.AgreementError):
        loop_agreement.step_error_pct(TRANSISTOR[:len(model)] if len(model) == 0 else TRANSISTOR, model)


# -----------------------------------------------------------------------------
# Comparison of the split run
# -----------------------------------------------------------------------------

def test_matching_model_reads_zero(corner_folder, monkeypatch):
    monkeypatch.setattr(loop_agreement, "model_trajectory", model_from())
    result = loop_agreement.compare(FakeRun(corner_folder), None, corner_folder, log=lambda text: None)
    assert result["step_err_pct"] == 0.0
    assert result["transistor_cycles"] == 10
    assert result["settle_cycles"] == 32


@pytest.mark.parametrize("worse", ["transistor", "settle"])
def test_larger_part_is_taken_in_either_order(corner_folder, monkeypatch, worse):
    doubled, swapped = (lambda errors: 2 * errors), (lambda errors: -errors)
    changes = {"transistor": doubled, "settle": doubled}
    changes[worse] = swapped
    monkeypatch.setattr(loop_agreement, "model_trajectory",
                        model_from(changes["transistor"], changes["settle"]))
    result = loop_agreement.compare(FakeRun(corner_folder), None, corner_folder, log=lambda text: None)
    expected = {"transistor": rms_pct(TRANSISTOR), "settle": rms_pct(SETTLE[:32])}
    expected[worse] *= 2
    assert result["transistor_step_err_pct"] == pytest.approx(expected["transistor"], rel=1e-4)
    assert result["settle_step_err_pct"] == pytest.approx(expected["settle"], rel=1e-4)
    assert result["step_err_pct"] == pytest.approx(expected[worse], rel=1e-4)
    assert result["step_err_pct"] == max(result["transistor_step_err_pct"], result["settle_step_err_pct"])


def test_settle_part_stops_before_the_hold_window(corner_folder, monkeypatch):
    def last_cycle_off(errors):
        changed = errors.copy()
        changed[-1] += 8.0
        return changed
    monkeypatch.setattr(loop_agreement, "model_trajectory", model_from(settle=last_cycle_off))
    result = loop_agreement.compare(FakeRun(corner_folder), None, corner_folder, log=lambda text: None)
    assert result["settle_step_err_pct"] == pytest.approx(rms_pct(np.append(np.zeros(31), 8.0)), rel=1e-12)
    lines = (corner_folder.parent / "tt" / "agreement_settle" / "step_record.csv").read_text().splitlines()
    assert len(lines) == 33
    assert lines[-1].split(",")[0] == "31"


@pytest.mark.parametrize("missing", ["transistor/lock_record.csv", "settle/lock_record.csv",
                                     "transistor/pll_regs.mem", "settle/pll_regs.mem"])
def test_missing_file_fails(corner_folder, monkeypatch, missing):
    monkeypatch.setattr(loop_agreement, "model_trajectory", model_from())
    (corner_folder / missing).unlink()
    with pytest.raises(loop_agreement.AgreementError):
        loop_agreement.compare(FakeRun(corner_folder), None, corner_folder, log=lambda text: None)


def test_garbled_settle_line_fails(corner_folder, monkeypatch):
    monkeypatch.setattr(loop_agreement, "model_trajectory", model_from())
    path = corner_folder / "settle" / "lock_record.csv"
    path.write_text(path.read_text().replace("\n5,21,", "\n5,21;", 1))
    with pytest.raises(loop_agreement.AgreementError):
        loop_agreement.compare(FakeRun(corner_folder), None, corner_folder, log=lambda text: None)


def test_short_settle_record_fails(corner_folder, monkeypatch):
    monkeypatch.setattr(loop_agreement, "model_trajectory", model_from())
    path = corner_folder / "settle" / "lock_record.csv"
    path.write_text("\n".join(path.read_text().splitlines()[:33]) + "\n")
    with pytest.raises(loop_agreement.AgreementError):
        loop_agreement.compare(FakeRun(corner_folder), None, corner_folder, log=lambda text: None)


def test_short_model_trajectory_fails(corner_folder, monkeypatch):
    monkeypatch.setattr(loop_agreement, "model_trajectory", model_from(transistor=lambda errors: errors[:-1]))
    with pytest.raises(loop_agreement.AgreementError):
        loop_agreement.compare(FakeRun(corner_folder), None, corner_folder, log=lambda text: None)


# -----------------------------------------------------------------------------
# Start of the model run
# -----------------------------------------------------------------------------

def test_start_move_follows_the_error_and_keeps_the_start():
    # a skew 100 ps high with the skew falling 0.7 ps a ps of start: 143 ps later
    assert loop_agreement.start_move(100.0, -0.7, 2e-9) == pytest.approx(100 / 0.7 * 1e-12)
    assert loop_agreement.start_move(-100.0, -0.7, 2e-9) == pytest.approx(-100 / 0.7 * 1e-12)
    # an error known only to a reference period is taken the short way round
    assert loop_agreement.start_move(3900.0, -1.0, 2e-9) == pytest.approx(-100e-12)
    # a move that would put the start before 1 ns goes a period the other way
    assert loop_agreement.start_move(-1500.0, -1.0, 2e-9) == pytest.approx(2500e-12)
