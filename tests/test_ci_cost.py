# -----------------------------------------------------------------------------
# test_ci_cost.py  Run-time tables of a sign-off run folder
# -----------------------------------------------------------------------------

import json
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ci_cost  # noqa: E402

START = 1_800_000_000


def written(path, text, second):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (START + second, START + second))


def run_folder(tmp_path, spec_seconds=900.0):
    folder = tmp_path / "fracpll"
    written(folder / "report.json", json.dumps({"checks": {"spec": {"seconds": spec_seconds},
                                                           "faults": {"seconds": 300.0}}}), 0)
    written(folder / "spec/model/tt/header.spice", "", 0)
    written(folder / "spec/model/tt/command.log", "model: 2 workers\ncpu_minutes = 9.40\n", 600)
    written(folder / "spec/dco/tt_temp_-40/run.log.cmd", "", 60)
    written(folder / "spec/dco/tt_temp_-40/run.log", "fmax_ghz = 7.1\n", 150)
    written(folder / "faults/lms-sign/patch.log.cmd", "", 1000)
    written(folder / "faults/lms-sign/command.log", "make logic: a check failed\n", 1120)
    written(folder / "faults/dtc-inverted/patch.log.cmd", "", 1000)
    written(folder / "faults/dtc-inverted/run/netlists/dtc.schematic.spice", "", 10)
    written(folder / "faults/dtc-inverted/run/spec/model/tt/header.spice", "", 1010)
    written(folder / "faults/dtc-inverted/run/spec/model/tt/command.log", "cpu_minutes = 3.50\n", 1300)
    written(folder / "faults/dtc-inverted/run/spec/model/ss/header.spice", "", 1010)
    written(folder / "faults/dtc-inverted/run/spec/model/ss/command.log", "cpu_minutes = 4.25\n", 1400)
    return folder


def test_bench_runs_wall_and_printed_cpu(tmp_path):
    rows = ci_cost.bench_runs(run_folder(tmp_path) / "spec")
    assert rows == [("dco", "tt_temp_-40", pytest.approx(1.5), None),
                    ("model", "tt", pytest.approx(10.0), pytest.approx(9.4))]


def test_fault_runs_sum_the_printed_cpu(tmp_path):
    rows = ci_cost.fault_runs(run_folder(tmp_path) / "faults")
    assert rows == [("dtc-inverted", pytest.approx(400 / 60), pytest.approx(7.75)),
                    ("lms-sign", pytest.approx(2.0), None)]


def test_tables_give_the_phase_seconds(tmp_path):
    lines = ci_cost.tables(run_folder(tmp_path, spec_seconds=923.9))
    assert "| spec | 924 |" in lines
    assert "| faults | 300 |" in lines
    assert "| model | tt | 10.00 | 9.40 |" in lines


def test_a_missing_phase_fails(tmp_path):
    folder = run_folder(tmp_path)
    written(folder / "report.json", json.dumps({"checks": {"spec": {"seconds": 1.0}}}), 0)
    with pytest.raises(ci_cost.CostError):
        ci_cost.tables(folder)


def test_a_twice_printed_cpu_fails(tmp_path):
    folder = run_folder(tmp_path)
    written(folder / "spec/model/tt/command.log", "cpu_minutes = 1.0\ncpu_minutes = 2.0\n", 600)
    with pytest.raises(ci_cost.CostError):
        ci_cost.bench_runs(folder / "spec")


def test_an_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(ci_cost.CostError):
        ci_cost.bench_runs(tmp_path / "absent")
    (tmp_path / "spec/dco/tt").mkdir(parents=True)
    with pytest.raises(ci_cost.CostError):
        ci_cost.bench_runs(tmp_path / "spec")
    assert ci_cost.main([str(tmp_path / "absent")]) == 1


def test_a_fault_without_its_patch_log_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "faults/lms-sign/patch.log.cmd").unlink()
    with pytest.raises(ci_cost.CostError):
        ci_cost.fault_runs(folder / "faults")
