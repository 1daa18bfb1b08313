# -----------------------------------------------------------------------------
# test_flow.py  Known-answer tests of the flow report reader
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402
from flow import ReportError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def known_text():
    return (CASES / "flow_report_known.txt").read_text()


def known_power():
    return (CASES / "flow_power_known.txt").read_text()


def printed(lines):
    values = {}
    for line in lines:
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


# -----------------------------------------------------------------------------
# Known report
# -----------------------------------------------------------------------------

def test_known_report():
    report = flow.read_report(known_text())
    assert report["slack"] == {"setup slow": -412.5, "setup fast": 950.0,
                               "hold slow": 18.25, "hold fast": -7.5}
    assert report["antenna"] == 2
    assert report["unrouted"] == 0
    assert report["area_um2"] == pytest.approx(5254.7)
    assert report["cell_area_um2"] == pytest.approx(2110.4)


def test_known_power():
    assert flow.read_power(known_power()) == pytest.approx(5.0e-4)


def test_known_drc_count():
    assert flow.count_drc((CASES / "flow_drc_known.rpt").read_text()) == 3
    assert flow.count_drc("") == 0


def test_known_figures():
    lines, notes = flow.figures(flow.read_report(known_text()), drc=3, power_w=5.0e-4)
    values = printed(lines)
    assert values["violations"] == 5
    assert values["setup_slack_ns"] == pytest.approx(-0.4125)
    assert values["hold_slack_ns"] == pytest.approx(-0.0075)
    assert values["setup_slack_fast_ns"] == pytest.approx(0.95)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.01825)
    assert values["power_mw"] == pytest.approx(0.5)
    assert values["area_um2"] == pytest.approx(5254.7)
    assert values["cell_area_um2"] == pytest.approx(2110.4)
    assert notes == ["flow: worst setup at slow, worst hold at fast"]


# -----------------------------------------------------------------------------
# Worst corner, both orders
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast, expected, corner", [
    (-30.0, 12.0, -30.0, "slow"),
    (12.0, -30.0, -30.0, "fast"),
    (40.0, 25.0, 25.0, "fast"),
    (25.0, 40.0, 25.0, "slow"),
])
def test_worst_either_order(slow, fast, expected, corner):
    slack = {"hold slow": slow, "hold fast": fast}
    assert flow.worst(slack, "hold") == (expected, corner)


# -----------------------------------------------------------------------------
# Garbled and missing input
# -----------------------------------------------------------------------------

def test_garbled_number_fails():
    with pytest.raises(ReportError, match="unparsed"):
        flow.read_report((CASES / "flow_report_garbled.txt").read_text())


@pytest.mark.parametrize("line", [
    "hold fast -7.5\n",
    "section routing\n",
    "cells_um2 2110.4\n",
])
def test_missing_part_fails(line):
    text = known_text()
    assert line in text
    with pytest.raises(ReportError):
        flow.read_report(text.replace(line, ""))


def test_missing_power_fails():
    total = "Total                  3.50e-04   1.50e-04   2.00e-07   5.00e-04 100.0%\n"
    assert total in known_power()
    with pytest.raises(ReportError, match="total"):
        flow.read_power(known_power().replace(total, ""))


def test_power_total_that_is_not_the_sum_fails():
    text = known_power().replace("2.00e-07   5.00e-04 100.0%", "2.00e-07   1.00e-03 100.0%")
    with pytest.raises(ReportError, match="sum"):
        flow.read_power(text)


def test_repeated_line_fails():
    text = known_text().replace("hold fast -7.5\n", "hold fast -7.5\nhold fast 3.0\n")
    with pytest.raises(ReportError, match="repeated"):
        flow.read_report(text)


def test_garbled_drc_fails():
    with pytest.raises(ReportError):
        flow.count_drc("violation type: Short\nnot a report line\n")


def test_missing_files_fail(tmp_path, capsys):
    assert flow.main(["--work", str(tmp_path), "--read-only"]) == 1
    assert "no report file" in capsys.readouterr().err
