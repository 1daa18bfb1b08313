# -----------------------------------------------------------------------------
# test_lockstats.py  Known-answer tests of the lock statistics report
# -----------------------------------------------------------------------------
import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import lockstats  # noqa: E402
import run_model  # noqa: E402
from lockstats import LockstatsError  # noqa: E402

CASES = ROOT / "tests" / "cases"
KNOWN_TT = CASES / "lockstats" / "known_tt.json"
KNOWN_SS = CASES / "lockstats" / "known_ss.json"


def known(path):
    return json.loads(path.read_text())


def written(tmp_path, record, name="record.json"):
    path = tmp_path / name
    path.write_text(json.dumps(record))
    return path


# -----------------------------------------------------------------------------
# Plan and settings
# -----------------------------------------------------------------------------

def test_plan_of_each_corner():
    names = [run.name for run in lockstats.plan("ss", 2, 11)]
    assert names == ["high_zero-1ps", "high_zero+1ps", "low_seed31", "low_seed32", "high_seed31", "high_seed32"]
    full = lockstats.plan("tt", 8, 11)
    assert len(full) == 16 and {run.cycles for run in full} == {8192}
    assert {(run.n_int, run.fraction) for run in full} == {(19, 0.2), (25, 0.6)}
    zero = lockstats.plan("ss", 1, 11)[:2]
    assert [(run.zero_shift_ps, run.seed, run.cycles, run.tone) for run in zero] == [(-1.0, 11, 17408, True),
                                                                                     (1.0, 11, 17408, True)]


@pytest.mark.parametrize("environment", [{"MODEL_LOCKSTATS_SEEDS": "0"}, {"MODEL_LOCKSTATS_SEEDS": "9"},
                                         {"MODEL_LOCKSTATS_SEEDS": "two"}, {"MODEL_WORKERS": "-1"},
                                         {"MODEL_WORKERS": ""}])
def test_settings_reject(environment):
    with pytest.raises(LockstatsError):
        lockstats.settings(environment)


def test_settings_read():
    assert lockstats.settings({}) == (8, 2)
    assert lockstats.settings({"MODEL_LOCKSTATS_SEEDS": "2", "MODEL_WORKERS": "5"}) == (2, 5)


def test_ramp_off_unless_given():
    assert lockstats.ramp_setting({}) == 0.0
    assert lockstats.ramp_setting({"MODEL_LOCKSTATS_RAMP": " -9 "}) == -9.0
    for text in ("warm", "", "nan", "inf"):
        with pytest.raises(LockstatsError):
            lockstats.ramp_setting({"MODEL_LOCKSTATS_RAMP": text})


# -----------------------------------------------------------------------------
# One run from a known trace
# -----------------------------------------------------------------------------

def trace_entry(flag_column=None):
    # 24 cycles every 4 ns from 1 ns; lock rises at cycle 9, falls at the re-entry at cycle 14
    # and rises again at cycle 20; g settles within 2 % from cycle 5
    trace = run_model.read_trace(CASES / "lock_trace.csv", ("cycle", "state", "g", "lock"))
    times = 1e-9 + trace["cycle"] * 4e-9
    starts = 1e-9 + np.arange(8) * 12e-9
    ppm = np.array([900.0, 300.0, 40.0, 20.0, 10.0, 5.0, 5.0, 5.0])
    plan = lockstats.Plan("high_seed31", "high", 25, 0.6, 31, 24)
    flag = trace["lock"] if flag_column is None else flag_column
    return lockstats.entry(plan, times, trace["state"], flag, trace["g"] / 256, starts, ppm, 1e-9)


def test_entry_of_known_trace():
    run = trace_entry()
    assert run["flag_us"] == pytest.approx(0.080)
    assert run["ppm_us"] == pytest.approx(0.024)
    assert run["g_us"] == pytest.approx(0.020)
    assert run["soc_us"] == pytest.approx(0.080)
    assert [change[1:] for change in run["states"]] == [[5, 6], [6, 7], [7, 5], [5, 6], [6, 7]]
    assert [change[0] for change in run["flags"]] == pytest.approx([0.036, 0.056, 0.080])
    assert lockstats.cause(run, limit_us=0.05) == "re-entry of acquisition at 0.06 us; flag late, rose at 0.08 us"
    assert lockstats.cause(run, limit_us=0.1) == ""


def test_entry_of_a_flag_never_high_has_no_lock_time():
    run = trace_entry(np.zeros(24, dtype=int))
    assert run["flag_us"] is None and run["soc_us"] is None
    assert run["ppm_us"] == pytest.approx(0.024)
    assert "low at the end" in run["errors"]["flag"]
    assert "flag low at the end of the run" in lockstats.cause(run)


# -----------------------------------------------------------------------------
# Worst, median and causes
# -----------------------------------------------------------------------------

def test_worst_and_median_of_known_record():
    record = known(KNOWN_TT)
    low, high = lockstats.seed_runs(record, "low"), lockstats.seed_runs(record, "high")
    assert lockstats.worst(low)["seed"] == 32 and lockstats.worst(low)["soc_us"] == pytest.approx(15.2)
    assert lockstats.median(low) == pytest.approx(14.65)
    assert lockstats.worst(high)["soc_us"] == pytest.approx(24.7)
    assert lockstats.median(high) == pytest.approx(20.55)


@pytest.mark.parametrize("order", [1, -1], ids=["as-listed", "reversed"])
def test_worst_in_both_orders(order):
    runs = lockstats.seed_runs(known(KNOWN_TT), "high")[::order]
    assert lockstats.worst(runs)["seed"] == 32
    with_missing = lockstats.seed_runs(known(KNOWN_SS), "low")[::order]
    assert lockstats.worst(with_missing)["seed"] == 31
    assert lockstats.median(with_missing) is None


def test_worst_needs_runs():
    with pytest.raises(LockstatsError):
        lockstats.worst([])
    with pytest.raises(LockstatsError):
        lockstats.median([])


@pytest.mark.parametrize("name, expected", [
    ("low_seed31", ""),
    ("high_seed31", ""),
], ids=["flag-set", "g-set"])
def test_no_cause_under_the_limit(name, expected):
    run = next(run for run in known(KNOWN_TT)["runs"] if run["name"] == name)
    assert lockstats.cause(run) == expected
    assert lockstats.cause(run, limit_us=10.0) != ""


def test_causes_name_the_latest_part():
    runs = {run["name"]: run for run in known(KNOWN_TT)["runs"]}
    assert lockstats.cause(runs["low_seed31"], limit_us=14.0) == "flag late, rose at 14.10 us"
    assert lockstats.cause(runs["low_seed32"], limit_us=14.0) == "frequency outside 50 ppm until 15.20 us"
    assert lockstats.cause(runs["high_seed31"], limit_us=14.0) == "g still training until 16.40 us"


def test_failed_calibration_is_a_cause():
    run = copy.deepcopy(known(KNOWN_TT)["runs"][0])
    run["states"].append([25.0, 6, 10])
    assert "calibration failed at 25.00 us" in lockstats.cause(run, limit_us=10.0)


# -----------------------------------------------------------------------------
# Records and the document
# -----------------------------------------------------------------------------

def test_document_of_known_records(tmp_path):
    out = tmp_path / "lockstats.md"
    assert lockstats.main(["--command", "make lockstats LOCKSTATS_CORNERS=tt,ss", "--out", str(out),
                           str(KNOWN_SS), str(KNOWN_TT)]) == 0
    text = out.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("<!-- Generated by model/lockstats.py")
    assert "commit 2222222" in text and "from the loop model" in text
    assert "| tt | 19.2 | 2 | 14.65 | 15.20 | 32 | 0 |" in lines
    assert "| tt | 25.6 | 2 | 20.55 | 24.70 | 32 | 1 |" in lines
    assert "| ss | 19.2 | 2 | no figure | no figure | 31 | 1 |" in lines
    assert ("| tt | 25.6 | 32 | 24.70 | 11.00 | 12.00 | 24.70 | flag | re-entry of acquisition at 17.30 µs; "
            "flag late, rose at 24.70 µs |") in lines
    assert "| 17.300 | state | TRACK | ACQUIRE |" in lines
    assert "the corner ff and the seeds 33 to 38 were not run" in text
    assert "| −1 ps | 14.00 | 13.60 | 12.90 | 14.00 | TRACK |  |" in lines
    assert lines.index("| tt | 19.2 | 2 | 14.65 | 15.20 | 32 | 0 |") \
        < lines.index("| ss | 19.2 | 2 | no figure | no figure | 31 | 1 |")


def test_document_names_the_ramp_only_when_run(tmp_path):
    out = tmp_path / "lockstats.md"
    lockstats.main(["--command", "make lockstats", "--out", str(out), str(KNOWN_TT)])
    assert "ramp" not in out.read_text()
    warm = known(KNOWN_TT)
    warm["ramp_ppm_us"] = -9.0
    lockstats.main(["--command", "make lockstats", "--out", str(out), str(written(tmp_path, warm))])
    assert "a warming ramp of its frequency of −9.0 ppm/µs from reset" in out.read_text()
    other = known(KNOWN_SS)
    with pytest.raises(LockstatsError):
        lockstats.read_records([written(tmp_path, warm, "warm.json"), written(tmp_path, other, "other.json")])
    warm["ramp_ppm_us"] = "warm"
    with pytest.raises(LockstatsError):
        lockstats.read_record(written(tmp_path, warm))


def test_records_rejected(tmp_path):
    with pytest.raises(LockstatsError):
        lockstats.read_record(tmp_path / "absent.json")
    with pytest.raises(LockstatsError):
        lockstats.read_record(CASES / "lockstats" / "garbled.json")
    with pytest.raises(LockstatsError):
        lockstats.read_records([KNOWN_TT, KNOWN_TT])
    with pytest.raises(LockstatsError):
        lockstats.read_records([])
    other = known(KNOWN_SS)
    other["logic"]["rtl_commit"] = "4" * 40
    with pytest.raises(LockstatsError):
        lockstats.read_records([KNOWN_TT, written(tmp_path, other)])


def damaged(damage):
    record = known(KNOWN_TT)
    run = record["runs"][0]
    if damage == "missing-run":
        record["runs"].pop()
    elif damage == "failed-run":
        record["runs"][0] = {"name": run["name"], "failed": "ngspice exit 1"}
    elif damage == "soc-not-latest":
        run["soc_us"] = 12.0
    elif damage == "soc-without-parts":
        run["flag_us"] = None
    elif damage == "part-without-reason":
        run["flag_us"] = run["soc_us"] = None
    elif damage == "text-time":
        run["ppm_us"] = "13.0"
    elif damage == "bad-change":
        run["states"].append([12.0, 5])
    elif damage == "unknown-corner":
        record["corner"] = "nokit"
    elif damage == "no-logic":
        del record["logic"]["rtl_commit"]
    elif damage == "bad-end":
        run["end"] = "middle"
    return record


@pytest.mark.parametrize("damage", ["missing-run", "failed-run", "soc-not-latest", "soc-without-parts",
                                    "part-without-reason", "text-time", "bad-change", "unknown-corner",
                                    "no-logic", "bad-end"])
def test_damaged_record_fails(tmp_path, damage):
    with pytest.raises(LockstatsError):
        lockstats.read_record(written(tmp_path, damaged(damage)))


def test_generator_writes_nothing_on_bad_input(tmp_path):
    out = tmp_path / "lockstats.md"
    with pytest.raises(LockstatsError):
        lockstats.main(["--command", "make lockstats", "--out", str(out), str(KNOWN_TT),
                        str(CASES / "lockstats" / "garbled.json")])
    assert not out.exists()
