# -----------------------------------------------------------------------------
# test_dtc_mc.py  Tests of the DTC mismatch netlist and code set
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dtc_mc

NETLIST = """\
* cells
.subckt refrx in ckref ckr vdd vss
Npin mid in vdd vdd pmos_lvt l=20n nfin=2
.ends refrx
.subckt dtc ckref d0 ckdtc vdd vss
Nmpre ckb ckref vss vss nmos_lvt l=20n nfin=4 $ fast fall
Npdrv ramp ckb vdd vdd pmos_lvt
+ l=20n nfin=10
Cfix ramp vss {40f*kcap}
.ends dtc
"""


# offsets

def test_offsets_reach_every_dtc_device_only():
    names = dtc_mc.device_names(NETLIST)
    assert names == ["Nmpre", "Npdrv"]
    text = dtc_mc.with_offsets(NETLIST, {"Nmpre": 0.012, "Npdrv": -0.003})
    lines = text.splitlines()
    assert "Nmpre ckb ckref vss vss nmos_lvt l=20n nfin=4 delvtrand=1.200000e-02" in lines
    assert "Npdrv ramp ckb vdd vdd pmos_lvt l=20n nfin=10 delvtrand=-3.000000e-03" in lines
    assert "Npin mid in vdd vdd pmos_lvt l=20n nfin=2" in lines


def test_draw_is_seeded_with_the_right_sigma():
    names = [f"N{index}" for index in range(4000)]
    first = dtc_mc.draw_offsets(names, 3)
    assert first == dtc_mc.draw_offsets(names, 3)
    assert first != dtc_mc.draw_offsets(names, 4)
    values = list(first.values())
    sigma = (sum(value * value for value in values) / len(values)) ** 0.5
    assert sigma == pytest.approx(0.015, rel=0.05)


def test_missing_cell_fails():
    with pytest.raises(dtc_mc.MonteCarloError):
        dtc_mc.device_names(NETLIST.replace(".subckt dtc", ".subckt dtx"))
    with pytest.raises(dtc_mc.MonteCarloError):
        dtc_mc.device_names(NETLIST.replace(".ends dtc", ""))


def test_missing_offset_fails():
    with pytest.raises(dtc_mc.MonteCarloError):
        dtc_mc.with_offsets(NETLIST, {"Nmpre": 0.01})


# code set

def test_code_set_holds_both_sides_of_every_carry():
    codes = dtc_mc.sample_codes(1023, max_codes=20)
    assert codes[0] == 0 and codes[-1] == 1023 and len(codes) == 16
    for base in range(128, 1024, 128):
        assert base - 1 in codes and base in codes
    assert 63 not in codes


def test_short_span_uses_a_finer_step():
    codes = dtc_mc.sample_codes(300, max_codes=20)
    assert len(codes) == 20 and codes[-1] == 300
    for base in range(32, 300, 32):
        assert base - 1 in codes and base in codes
    assert dtc_mc.sample_codes(5, max_codes=20) == [0, 1, 2, 3, 4, 5]


def test_held_sweep_reads_the_third_edge():
    lines = dtc_mc.code_sweep([0, 511], "table.csv")
    text = "\n".join(lines)
    assert "foreach c 0 511" in text and "rise=2" in text and "rise=1" not in text
    assert "stop when time > 4.1n when v(ckdtc) > $&edge" in text and "tran 1p 6.1n" in text
    first = "\n".join(dtc_mc.code_sweep([0, 511], "table.csv", held=False))
    assert "rise=1" in first and "rise=2" not in first and "stop when v(ckdtc) > $&edge" in first


def test_last_code_follows_the_slope():
    assert dtc_mc.last_needed_code(60.0, 60.0 + 0.25 * 1023) == 1007
    assert dtc_mc.last_needed_code(60.0, 60.0 + 0.5 * 1023) == 508
    assert dtc_mc.last_needed_code(60.0, 60.0 + 0.2 * 1023) == 1023


def test_falling_delay_fails():
    with pytest.raises(dtc_mc.MonteCarloError):
        dtc_mc.last_needed_code(300.0, 60.0)


# environment

def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert dtc_mc.main() != 0


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert dtc_mc.main() != 0
