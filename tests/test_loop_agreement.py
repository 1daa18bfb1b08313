# -----------------------------------------------------------------------------
# test_loop_agreement.py  Register image reading of the model comparison
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tb" / "cosim"))
import loop_agreement  # noqa: E402
import pll_regs  # noqa: E402

FIELDS = {"enable": 1, "preset_start": 1, "hold": 0, "trim_enable": 0, "cb_preset": 93,
          "fbi_preset": 505.8701171875, "g_preset": 331.29296875, "alpha": 3.625, "beta": 0.068359375,
          "mu": 16, "mu_start": 16, "mu_cycles": 0, "gear_top": 0, "gear_cycles": 0}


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
    with pytest.raises((SystemExit, ValueError)):
        loop_agreement.read_fields(path)
