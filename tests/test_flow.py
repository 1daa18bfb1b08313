# -----------------------------------------------------------------------------
# test_flow.py  Known-answer tests of the flow bench's readers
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


def known_vcd():
    return (CASES / "flow_activity_known.vcd").read_text()


def known_netlist():
    return (CASES / "flow_netlist_known.v").read_text()


def printed(lines):
    values = {}
    for line in lines:
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def activity_section(label, registers=1076, registers_annotated=1068, inputs=25, inputs_annotated=25):
    return (f"section activity_{label}\nregisters {registers}\nregisters_annotated {registers_annotated}\n"
            f"inputs {inputs}\ninputs_annotated {inputs_annotated}\n")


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


def test_known_figures_at_stated_activity():
    lines, notes = flow.figures(flow.read_report(known_text()), drc=3, powers={"stated": 5.0e-4})
    values = printed(lines)
    assert values["violations"] == 5
    assert values["setup_slack_ns"] == pytest.approx(-0.4125)
    assert values["hold_slack_ns"] == pytest.approx(-0.0075)
    assert values["setup_slack_fast_ns"] == pytest.approx(0.95)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.01825)
    assert values["power_mw"] == pytest.approx(0.5)
    assert values["power_from_dump"] == 0
    assert values["area_um2"] == pytest.approx(5254.7)
    assert values["cell_area_um2"] == pytest.approx(2110.4)
    assert notes[0] == "flow: worst setup at slow, worst hold at fast"
    assert "stated activity of 0.5" in notes[1]


# -----------------------------------------------------------------------------
# Power from the dump, the greater ratio in either order
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("high, low, greater", [
    (1.60e-3, 1.25e-3, "25.6"),
    (1.25e-3, 1.60e-3, "19.2"),
])
def test_power_is_the_greater_ratio(high, low, greater):
    text = known_text() + activity_section("25.6") + activity_section("19.2", registers_annotated=1070)
    report = flow.read_report(text)
    annotations = {ratio: flow.read_annotation(report["sections"], ratio) for ratio in flow.RATIOS}
    lines, notes = flow.figures(report, drc=0, powers={"25.6": high, "19.2": low}, annotations=annotations)
    values = printed(lines)
    assert values["power_mw"] == pytest.approx(max(high, low) * 1e3)
    assert values["power_n25_6_mw"] == pytest.approx(high * 1e3)
    assert values["power_n19_2_mw"] == pytest.approx(low * 1e3)
    assert values["registers_annotated_n25_6"] == 1068
    assert values["registers_annotated_n19_2"] == 1070
    assert values["power_from_dump"] == 1
    assert f"greater at N={greater}" in notes[1]


def test_known_annotation():
    sections = flow.read_sections(activity_section("25.6"))
    counts = flow.read_annotation(sections, "25.6")
    assert counts["registers"] == 1076
    assert counts["registers_annotated"] == 1068
    assert counts["share"] == pytest.approx(1068 / 1076)


@pytest.mark.parametrize("section, match", [
    (activity_section("25.6", registers_annotated=1021), "1021 of 1076 registers"),
    (activity_section("25.6", registers_annotated=538), "538 of 1076 registers"),
    (activity_section("25.6", inputs_annotated=24), "24 of 25 inputs"),
    (activity_section("25.6", registers=0, registers_annotated=0), "no registers"),
    (activity_section("19.2"), "no activity_25.6 section"),
    (activity_section("25.6").replace("inputs_annotated 25\n", ""), "no inputs_annotated"),
])
def test_thin_or_missing_annotation_fails(section, match):
    with pytest.raises(ReportError, match=match):
        flow.read_annotation(flow.read_sections(section), "25.6")


def test_annotation_bound_passes_at_its_edge():
    edge = activity_section("25.6", registers=1000, registers_annotated=950)
    assert flow.read_annotation(flow.read_sections(edge), "25.6")["share"] == pytest.approx(0.95)


# -----------------------------------------------------------------------------
# Stage slack and early end, both orders
# -----------------------------------------------------------------------------

def test_known_stage():
    slack = flow.read_stage("section slack\nsetup slow 441.0\nhold slow 43.0\nsetup fast 645.0\nhold fast 16.0\n")
    assert slack == {"setup slow": 441.0, "hold slow": 43.0, "setup fast": 645.0, "hold fast": 16.0}
    assert flow.failing_slack(slack) == []


@pytest.mark.parametrize("slow, fast, first", [
    (-3.0, -11.0, ("hold", "fast", -11.0)),
    (-11.0, -3.0, ("hold", "slow", -11.0)),
    (5.0, -2.0, ("hold", "fast", -2.0)),
])
def test_stage_failure_worst_first(slow, fast, first):
    slack = {"setup slow": 400.0, "setup fast": 600.0, "hold slow": slow, "hold fast": fast}
    failing = flow.failing_slack(slack)
    assert failing[0] == first
    assert len(failing) == sum(value < 0 for value in (slow, fast))


def test_stage_with_a_missing_corner_fails():
    with pytest.raises(ReportError, match="hold fast"):
        flow.read_stage("section slack\nsetup slow 441.0\nhold slow 43.0\nsetup fast 645.0\n")


def test_empty_stage_fails():
    with pytest.raises(ReportError, match="no slack section"):
        flow.read_stage("")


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
# Dump reader
# -----------------------------------------------------------------------------

def test_known_vcd():
    duration, activity = flow.read_vcd(known_vcd().splitlines())
    assert duration == 8000
    assert activity["ckr"] == (3, 5000)
    assert activity["bb"] == (1, 2000)
    assert activity["phase[2]"] == (1, 7000)
    assert activity["phase[1]"] == (0, 0)
    assert activity["phase[0]"] == (2, 3000)
    assert activity["counter.gray[0]"] == (0, 8000)
    assert activity["counter.gray[1]"] == (1, 6000)
    assert activity["counter.gray[3]"] == (0, 0)
    assert activity["counter.rows[1][1]"] == (1, 4000)
    assert activity["counter.rows[1][0]"] == (1, 4000)
    assert "TOP.ckr" not in activity and len(activity) == 11


@pytest.mark.parametrize("old, new, match", [
    ("b101 #", "b1x1 #", "not 0 or 1"),
    ("#5000", "#1500", "goes back"),
    ("$timescale 1ps $end", "$timescale 1ns $end", "not 1ps"),
    ("$enddefinitions $end", "", "no end of definitions"),
    ("b0011 $", "b0011 &", "undeclared"),
    ("#9000", "", None),
    ("$var wire 3 # phase [2:0] $end", "$var wire 3 # phase [3:0] $end", "does not match its width"),
    ("1!\nb101 #", "1!\nb101 #\nb1 # #", "unparsed"),
])
def test_garbled_vcd_fails(old, new, match):
    text = known_vcd()
    assert old in text
    garbled = text.replace(old, new)
    if match is None:
        duration, _ = flow.read_vcd(garbled.splitlines())
        assert duration == 4000
        return
    with pytest.raises(ReportError, match=match):
        flow.read_vcd(garbled.splitlines())


def test_vcd_without_window_fails():
    text = known_vcd()
    head = text[:text.index("#2000")]
    with pytest.raises(ReportError, match="no window"):
        flow.read_vcd(head.splitlines())


# -----------------------------------------------------------------------------
# Netlist and SAIF
# -----------------------------------------------------------------------------

def test_known_netlist():
    registers, inputs = flow.read_netlist(known_netlist())
    assert registers == [("counter.gray[1]$_DFF_PP0_", "QN"), ("counter.gray[0]$_DFFE_PP1P_", "QN"),
                         ("phase[0]$_DFF_PP0_", "QN"), ("phase[3]$_DFF_PP0_", "QN"),
                         ("bb_held$_DFF_N_", "QN")]
    assert inputs == ["ckr", "bb", "bus_address[0]", "bus_address[1]"]


def test_netlist_without_registers_fails():
    with pytest.raises(ReportError, match="no registers"):
        flow.read_netlist("module pll_ctrl(ckr);\n  input ckr;\nendmodule\n")


@pytest.mark.parametrize("instance, bit", [
    ("counter.gray[7]$_DFF_PP0_", "counter.gray[7]"),
    ("regs.frac[3]$_DFFE_PP0P_", "regs.frac[3]"),
    ("bb_held$_DFF_NP0_", "bb_held"),
    ("_12345_", None),
])
def test_register_bit(instance, bit):
    assert flow.register_bit(instance) == bit


def test_known_saif():
    duration, activity = flow.read_vcd(known_vcd().splitlines())
    registers, inputs = flow.read_netlist(known_netlist())
    text, count, ports = flow.saif_text(duration, activity, registers, inputs)
    # gray[1] is high 6000 of 8000 ps, so its QN is high 2000
    assert "(INSTANCE counter.gray[1]$_DFF_PP0_\n    (NET (QN (T0 6000) (T1 2000) (TX 0) (TC 1))))" in text
    assert "(INSTANCE counter.gray[0]$_DFFE_PP1P_\n    (NET (QN (T0 8000) (T1 0) (TX 0) (TC 0))))" in text
    assert "(bb (T0 6000) (T1 2000) (TX 0) (TC 1))" in text
    assert "(ckr (T0 3000) (T1 5000) (TX 0) (TC 3))" in text
    # phase has a bit beyond the dump's three, so synthesis re-encoded it
    assert "phase" not in text
    assert "bb_held" not in text
    assert (count, ports) == (2, 2)
    assert "(DURATION 8000)" in text and text.count("(") == text.count(")")


# -----------------------------------------------------------------------------
# Threads
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("environ, expected", [
    ({"FLOW_CORES": "3", "BENCH_WORKERS": "1"}, 3),
    ({"BENCH_WORKERS": "2"}, 2),
    ({"BENCH_WORKERS": "9"}, flow.MOST_THREADS),
])
def test_threads(monkeypatch, environ, expected):
    monkeypatch.delenv("FLOW_CORES", raising=False)
    monkeypatch.delenv("BENCH_WORKERS", raising=False)
    for name, value in environ.items():
        monkeypatch.setenv(name, value)
    assert flow.threads() == expected


@pytest.mark.parametrize("name, value", [("FLOW_CORES", "two"), ("FLOW_CORES", "0"), ("BENCH_WORKERS", "x")])
def test_garbled_threads_fail(monkeypatch, name, value):
    monkeypatch.delenv("FLOW_CORES", raising=False)
    monkeypatch.delenv("BENCH_WORKERS", raising=False)
    monkeypatch.setenv(name, value)
    with pytest.raises(ReportError):
        flow.threads()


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


def test_repeated_section_fails():
    text = known_text() + activity_section("25.6") + activity_section("25.6")
    with pytest.raises(ReportError, match="repeated section"):
        flow.read_report(text)


def test_garbled_drc_fails():
    with pytest.raises(ReportError):
        flow.count_drc("violation type: Short\nnot a report line\n")


def test_missing_files_fail(tmp_path, capsys):
    assert flow.main(["--work", str(tmp_path), "--read-only"]) == 1
    assert "no report file" in capsys.readouterr().err


def test_missing_dump_power_fails(tmp_path, capsys):
    (tmp_path / "activity").mkdir()
    for ratio in flow.RATIOS:
        (tmp_path / "activity" / f"activity_{ratio}.saif").write_text("(SAIFILE)\n")
    (tmp_path / "report.txt").write_text(known_text())
    drc = tmp_path / "reports" / "asap7" / "pll_ctrl" / "base"
    drc.mkdir(parents=True)
    (drc / "5_route_drc.rpt").write_text("")
    (tmp_path / "power_25.6.txt").write_text(known_power())
    assert flow.main(["--work", str(tmp_path), "--read-only"]) == 1
    assert "no power 19.2 file" in capsys.readouterr().err
