# -----------------------------------------------------------------------------
# test_pll_regs.py  Known-answer tests of the register image writer
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb" / "cosim"))
import pll_regs  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_known_image(tmp_path):
    fields = {"enable": 1, "preset_start": True, "n_int": 25, "frac": 0.6, "fbi_preset": 480.5,
              "g_preset": 600.0, "alpha": 1.0}
    writes = pll_regs.write_image(tmp_path / "pll_regs.mem", fields)
    text = (tmp_path / "pll_regs.mem").read_text()
    assert text == (CASES / "pll_regs_known.mem").read_text()
    assert writes[-1] == (0x00, 0x13)
    assert len(writes) == 8


def test_control_goes_last_and_keeps_defaults():
    writes = pll_regs.register_writes({"hold": 1, "mu": 16})
    assert writes == [(0x0A, 16), (0x00, 0x14)]


def test_fine_units():
    # 1/32 LSB for alpha and 2^-14 LSB for beta, so a factor of 2 shows
    assert pll_regs.register_writes({"alpha": 0.25}) == [(0x08, 8)]
    assert pll_regs.register_writes({"beta": 0.0625}) == [(0x09, 1024)]
    assert pll_regs.register_writes({"fbi_preset": 1.75}) == [(0x04, 1), (0x05, 768)]


def test_calibration_fields():
    # trim_target spans 12 bits, so 4095 fits and 4096 does not
    assert pll_regs.register_writes({"trim_target": 1767, "dither": 2}) == [(0x0F, 1767), (0x14, 2)]
    assert pll_regs.register_writes({"trim_target": 4095}) == [(0x0F, 4095)]
    assert pll_regs.register_writes({"kdco_preset": 23}) == [(0x15, 23)]
    for fields in ({"trim_target": 4096}, {"dither": 8}, {"kdco_preset": 256}):
        with pytest.raises(ValueError):
            pll_regs.register_writes(fields)


def test_unknown_field(tmp_path):
    with pytest.raises(KeyError):
        pll_regs.write_image(tmp_path / "pll_regs.mem", {"n_int": 25, "gain": 3})
    assert not (tmp_path / "pll_regs.mem").exists()


@pytest.mark.parametrize("fields", [
    {"n_int": 32},
    {"frac": 1.0},
    {"fbi_preset": -0.001},
    {"g_preset": 1024.0},
    {"alpha": 32.0},
    {"mu": 2048},
    {"enable": 2},
    {"alpha": float("nan")},
    {"beta": "1"},
], ids=["n_int", "frac", "fbi-negative", "g", "alpha", "mu", "flag", "nan", "string"])
def test_out_of_range(tmp_path, fields):
    with pytest.raises(ValueError):
        pll_regs.write_image(tmp_path / "pll_regs.mem", fields)


def test_reset_values_match_rtl():
    # The reset block of rtl/pll_regs.sv, one "field <= N'dV;" or "N'hV" a line
    text = (Path(__file__).resolve().parents[1] / "rtl" / "pll_regs.sv").read_text()
    block = text[text.index("if (rst) begin"):text.index("end else begin")]
    rtl = {}
    for line in block.splitlines():
        parts = line.replace(";", "").split("<=")
        if len(parts) == 2:
            name, value = parts[0].strip(), parts[1].strip()
            base = 16 if "'h" in value else 10
            rtl[name] = int(value.split("'")[1][1:], base)
    fields = dict(pll_regs.FIELDS)
    names = {"monitor": "monitor_request", "dither": "dither_size"}
    assert len(rtl) == len(fields)
    for name, field in fields.items():
        assert rtl[names.get(name, name)] == field.reset, name
