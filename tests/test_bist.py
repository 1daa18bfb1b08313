# -----------------------------------------------------------------------------
# test_bist.py  Monitor self-test figures and datasheet
# -----------------------------------------------------------------------------
import copy
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bist  # noqa: E402
import run_model  # noqa: E402
from bist import BistError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "bist"
KNOWN_TT = CASES / "known_tt.json"
KNOWN_SS = CASES / "known_ss.json"
COLUMNS = ("cycle", "state", "cb", "g", "lock", "mon_step")

# Transistor ring at codes 256 and 768: 270 kHz a code
REFERENCE = (6.0e9, 6.0e9 + 512 * 270e3)


def trace():
    return run_model.read_trace(CASES / "trace.csv", COLUMNS)


def writes():
    return bist.image_writes(CASES / "regs.mem")


def image(tmp_path, lines, name="regs.mem"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def known(path):
    return json.loads(Path(path).read_text())


def written(tmp_path, record, name="record.json"):
    path = tmp_path / name
    path.write_text(json.dumps(record))
    return path


# -----------------------------------------------------------------------------
# Known trace
# -----------------------------------------------------------------------------

def test_known_trace_figures():
    figures, extra, reasons = bist.measure(trace(), writes(), lambda band: REFERENCE)
    assert reasons == []
    assert figures["step_khz"] == pytest.approx(146 * 16 * 250e3 / (4096 * 512), rel=1e-9)
    assert figures["step_khz"] == pytest.approx(278.473, abs=1e-3)
    assert figures["error_pct"] == pytest.approx(3.1381, abs=1e-4)
    assert figures["monitor_fail"] is False
    assert figures["relock_us"] == pytest.approx(1.6, abs=1e-9)
    assert figures["g_change_pct"] == pytest.approx(1.5, abs=1e-9)
    assert extra["request_cycle"] == 1500 and extra["lock_rise_cycle"] == 420
    assert extra["monitor_cycles"] == [1501, 1600] and extra["count"] == 146 and extra["band"] == 93
    assert extra["relock_cycle"] == 1900
    assert extra["g_windows"] == [[476, 1499], [1900, 2923]]
    assert bist.verdict(figures, reasons) == []


def test_reference_is_asked_for_the_monitor_band():
    bands = []
    bist.measure(trace(), writes(), lambda band: bands.append(band) or REFERENCE)
    assert bands == [93]


@pytest.mark.parametrize("reference, expected", [
    ((6.0e9, 6.0e9 + 512 * 270e3), 3.1381),
    ((6.0e9, 6.0e9 + 512 * 290e3), -3.9749),
    ((6.0e9, 6.0e9 + 512 * 139.236e3), 100.0),
], ids=["model-above", "model-below", "half-step"])
def test_error_sign_and_size(reference, expected):
    assert bist.step_error_pct(bist.step_hz(146), *reference) == pytest.approx(expected, abs=1e-3)


def test_error_needs_rising_reference():
    with pytest.raises(BistError):
        bist.step_error_pct(278e3, REFERENCE[1], REFERENCE[0])
    with pytest.raises(BistError):
        bist.step_error_pct(float("nan"), *REFERENCE)
    with pytest.raises(BistError):
        bist.step_hz(0)


@pytest.mark.parametrize("window, flag", [((40, 200), False), ((147, 200), True), ((40, 145), True),
                                          ((146, 146), False)],
                         ids=["inside", "below", "above", "on-both-edges"])
def test_window_flag(window, flag):
    assert bist.window_flag(146, window) is flag


def test_window_from_image(tmp_path):
    lines = (CASES / "regs.mem").read_text().split("\n")[:-1]
    assert bist.monitor_window(writes(), 1500) == (40, 200)
    moved = image(tmp_path, lines[:10] + ["12 0093", "13 00c8"] + lines[12:])
    figures, extra, reasons = bist.measure(trace(), bist.image_writes(moved), lambda band: REFERENCE)
    assert extra["window"] == [147, 200] and figures["monitor_fail"] is True
    assert bist.verdict(figures, reasons) == ["window flag: the step lies outside the monitor's window"]
    late = image(tmp_path, lines + ["12 0093"], "late.mem")
    with pytest.raises(BistError):
        bist.request_cycle(bist.image_writes(late) + [(0, 0x1B, 5000)])
    assert bist.monitor_window(bist.image_writes(late), 1500) == (40, 200)


def test_timed_writes_land_in_order(tmp_path):
    timed = bist.image_writes(image(tmp_path, ["01 0019", "00 0013 10", "02 999a", "00 001b 5"]))
    assert [cycle for _, _, cycle in timed] == [0, 16, 17, 18]
    assert bist.request_cycle(timed) == 18
    assert bist.request_cycle(writes()) == 1500


def test_relock_takes_the_last_rise():
    rise, seconds = bist.relock(trace(), 1500)
    assert rise == 1900 and seconds == pytest.approx(400 / 250e6)


def test_gain_windows_in_both_orders():
    records = trace()
    change, _ = bist.gain_change(records, 1500, 1900)
    assert change == pytest.approx(1.5)
    swapped = dict(records)
    swapped["g"] = records["g"].copy()
    swapped["g"][476:1500], swapped["g"][1900:2924] = records["g"][1900:2924].copy(), records["g"][476:1500].copy()
    change, _ = bist.gain_change(swapped, 1500, 1900)
    assert change == pytest.approx(80000 / 81200 * 100 - 100, abs=1e-9)


def test_gain_window_before_the_request_must_find_lock():
    with pytest.raises(BistError, match="lock was low at cycle 419, inside the window 176 to 1199"):
        bist.gain_change(trace(), 1200, 1900)
    change, windows = bist.gain_change(trace(), 1444, 1900)
    assert windows == [[420, 1443], [1900, 2923]] and change > 1.5


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_request_before_lock_fails(tmp_path):
    lines = (CASES / "regs.mem").read_text().split("\n")[:-1]
    for cycle, words in ((400, "it fell at cycle 251"), (150, "it had not risen since reset")):
        early = image(tmp_path, lines[:-2] + [f"0e 0080 {cycle - 1:x}", "00 001b"], f"early{cycle}.mem")
        assert bist.request_cycle(bist.image_writes(early)) == cycle
        with pytest.raises(BistError, match=words):
            bist.lock_before_request(trace(), cycle)
    figures, _, reasons = bist.measure(trace(), bist.image_writes(early), lambda band: REFERENCE)
    assert any(reason.startswith("lock before the request") for reason in reasons)
    assert "lock before the request" in bist.verdict(figures, reasons)[0]


def test_error_outside_limit_fails():
    figures, _, reasons = bist.measure(trace(), writes(), lambda band: (6.0e9, 6.0e9 + 512 * 250e3))
    assert figures["error_pct"] == pytest.approx(11.389, abs=1e-3)
    assert bist.verdict(figures, reasons) == ["error: +11.39 % lies outside the specification's 10 %"]


@pytest.mark.parametrize("lines", [
    ["01 0019", "00 0013"],
    ["00 001b", "00 0013", "00 001b"],
    ["01 0019 00 1", "00 001b"],
    ["01 00019", "00 001b"],
    ["01 0019 12345678", "00 001b"],
    ["01 0019 5o0", "00 001b"],
    ["7f 0000", "00 001b"],
    [""],
], ids=["no-request", "two-requests", "four-words", "long-word", "long-edge", "edge-not-hex", "outside-map",
        "empty"])
def test_bad_image_fails(tmp_path, lines):
    path = image(tmp_path, lines)
    with pytest.raises(BistError):
        bist.request_cycle(bist.image_writes(path))


def test_missing_and_garbled_image_fail(tmp_path):
    with pytest.raises(BistError):
        bist.image_writes(tmp_path / "absent.mem")
    with pytest.raises(BistError):
        bist.image_writes(CASES / "regs_garbled.mem")


def damaged_trace(damage):
    records = {name: values.copy() for name, values in trace().items()}
    if damage == "no-lock":
        del records["lock"]
    elif damage == "lock-two":
        records["lock"][1700] = 2
    elif damage == "lock-low-at-end":
        records["lock"][-1] = 0
    elif damage == "short-after":
        records = {name: values[:2900] for name, values in records.items()}
    elif damage == "monitor-never-ends":
        records["state"][1501:] = 8
    elif damage == "no-monitor":
        records["state"][1501:1601] = 7
    elif damage == "skipped-cycle":
        records["cycle"][1800:] += 1
    elif damage == "no-step":
        records["mon_step"][:] = 0
    return records


@pytest.mark.parametrize("damage", ["no-lock", "lock-two", "lock-low-at-end", "short-after", "monitor-never-ends",
                                    "no-monitor", "skipped-cycle", "no-step"])
def test_damaged_trace_leaves_no_figure_unexplained(damage):
    figures, _, reasons = bist.measure(damaged_trace(damage), writes(), lambda band: REFERENCE)
    assert reasons
    assert any(value is None for value in figures.values())
    assert bist.verdict(figures, reasons)


def test_reference_failure_is_a_reason():
    def refused(band):
        raise BistError(f"no transistor ring frequency in band {band}")

    figures, _, reasons = bist.measure(trace(), writes(), refused)
    assert figures["error_pct"] is None and figures["step_khz"] is not None
    assert reasons == ["reference: no transistor ring frequency in band 93"]


@pytest.mark.parametrize("text, count", [(None, 2), ("1", 1), ("3", 3)])
def test_workers(text, count):
    assert bist.workers({} if text is None else {"MODEL_WORKERS": text}) == count


@pytest.mark.parametrize("text", ["0", "two", "-1", ""])
def test_bad_workers_fail(text):
    with pytest.raises(BistError):
        bist.workers({"MODEL_WORKERS": text})


# -----------------------------------------------------------------------------
# Records and the datasheet
# -----------------------------------------------------------------------------

def test_document_of_known_records(tmp_path):
    out = tmp_path / "bist.md"
    assert bist.main(["--command", "make bist BIST_CORNERS=tt,ss", "--out", str(out), str(KNOWN_SS),
                      str(KNOWN_TT)]) == 1
    text = out.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("<!-- Generated by model/bist.py")
    assert "from the loop model, not from the schematic" in text and "commit 2222222" in text
    assert ("| tt | 278.47 | 270.00 | +3.14 | 40 to 200 (76.3 to 381.5) | 0 | 36.200 | +0.250 | passed |"
            in lines)
    assert ("| ss | 255.59 | 292.10 | −12.50 | 40 to 200 (76.3 to 381.5) | 0 | 38.100 | no figure | failed |"
            in lines)
    assert "| tt | 93 | 146 | 3002 to 11210 | from 1180 | 12051 | 1977 to 3000 and 12051 to 13074 |" in lines
    assert "| ss | 93 | 134 | 1002 to 9210 | never | 10526 | no figure |" in lines
    assert ("| ss | lock before the request: the request was written at cycle 1001 while lock was low "
            "(it had not risen since reset) |") in lines
    assert "held back to `ckr` edge 3,000" in text and "the acquire and LMS gears run" in text
    assert "The corner ff was not run." in text
    assert "At ss the request found `lock` low" in text
    assert "At tt" not in text
    assert lines.index("| tt | 93 | 508.33 | 3001 | 14282 |") < lines.index("| ss | 93 | 508.33 | 1001 | 14282 |")


def test_passing_records_exit_zero(tmp_path):
    out = tmp_path / "bist.md"
    assert bist.main(["--command", "make bist", "--out", str(out), str(KNOWN_TT)]) == 0
    assert "Every corner that ran passed its self-test." in out.read_text()


def damaged(damage):
    record = known(KNOWN_TT)
    if damage == "figure-missing":
        del record["figures"]["relock_us"]
    elif damage == "figure-text":
        record["figures"]["step_khz"] = "278.47"
    elif damage == "none-without-failure":
        record["figures"]["g_change_pct"] = None
    elif damage == "empty-reason":
        record["failures"] = [""]
    elif damage == "unknown-corner":
        record["corner"] = "nokit"
    elif damage == "no-logic":
        del record["logic"]["rtl_commit"]
    elif damage == "no-run":
        del record["run"]["cycles"]
    elif damage == "no-extra":
        del record["extra"]["g_windows"]
    elif damage == "flag-number":
        record["figures"]["monitor_fail"] = 0
    return record


@pytest.mark.parametrize("damage", ["figure-missing", "figure-text", "none-without-failure", "empty-reason",
                                    "unknown-corner", "no-logic", "no-run", "no-extra", "flag-number"])
def test_damaged_record_fails(tmp_path, damage):
    with pytest.raises(BistError):
        bist.read_record(written(tmp_path, damaged(damage)))


def test_records_rejected(tmp_path):
    with pytest.raises(BistError):
        bist.read_record(tmp_path / "absent.json")
    with pytest.raises(BistError):
        bist.read_record(CASES / "garbled.json")
    with pytest.raises(BistError):
        bist.read_records([KNOWN_TT, KNOWN_TT])
    other = copy.deepcopy(known(KNOWN_SS))
    other["logic"]["rtl_commit"] = "4" * 40
    with pytest.raises(BistError):
        bist.read_records([KNOWN_TT, written(tmp_path, other)])
    later = copy.deepcopy(known(KNOWN_SS))
    later["logic"]["head"] = "5" * 40
    assert [record["corner"] for record in bist.read_records([written(tmp_path, later, "later.json"), KNOWN_TT])] \
        == ["tt", "ss"]


def test_generator_writes_nothing_on_bad_input(tmp_path):
    out = tmp_path / "bist.md"
    with pytest.raises(BistError):
        bist.main(["--command", "make bist", "--out", str(out), str(KNOWN_TT), str(CASES / "garbled.json")])
    assert not out.exists()
