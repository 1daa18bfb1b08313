# -----------------------------------------------------------------------------
# test_dco_sweep.py  DCO figures over every band
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dco_sweep  # noqa: E402

FIGURES = {"fmin_ghz": 2.5, "fmax_ghz": 11.0, "overlap_pct": 50.0, "band_6g4": 93, "kdco_mhz": 0.28,
           "power_mw": 0.5}


def make_run(root, folder, figures=FIGURES, bands=128, extra=""):
    path = root / folder
    path.mkdir(parents=True)
    rows = ["band,fine,f_ghz"] + [f"{band},{fine},{2 + band * 0.07 + fine * 1e-4:.4f}"
                                  for band in range(bands) for fine in (0, 1023)]
    (path / "dco_table.csv").write_text("\n".join(rows) + "\n")
    text = "".join(f"{name} = {value}\n" for name, value in figures.items())
    (path / "full.log").write_text("Circuit: dco testbench\n" + extra + text)
    return path / "full.log"


def test_reads_a_full_run(tmp_path):
    corner, temp, figures = dco_sweep.read_run(make_run(tmp_path, "ss_temp_-40"))
    assert (corner, temp) == ("ss", -40)
    assert figures["overlap_pct"] == 50.0 and figures["band_6g4"] == 93


@pytest.mark.parametrize("name, low, high, expected", [
    ("fmin_ghz", 4.5, 2.5, 4.5),
    ("fmax_ghz", 7.5, 11.0, 7.5),
    ("overlap_pct", 34.8, 50.0, 34.8),
])
def test_worst_in_both_orders(tmp_path, name, low, high, expected):
    first = dict(FIGURES, **{name: low})
    second = dict(FIGURES, **{name: high})
    for order, pair in enumerate(((first, second), (second, first))):
        runs = [dco_sweep.read_run(make_run(tmp_path / str(order), f"tt_temp_{temp}", figures))
                for temp, figures in zip((-40, 125), pair)]
        value, _, temp = dco_sweep.worst(runs, name)
        assert value == expected
        assert temp == (-40 if pair[0][name] == expected else 125)


def test_document_names_the_command(tmp_path):
    runs = [dco_sweep.read_run(make_run(tmp_path, "ff_temp_125"))]
    text = dco_sweep.document(runs, "make dco-sweep")
    assert "make dco-sweep" in text and "| ff | 125 |" in text


def test_missing_figure_fails(tmp_path):
    figures = {key: value for key, value in FIGURES.items() if key != "overlap_pct"}
    with pytest.raises(dco_sweep.SweepError, match="overlap_pct"):
        dco_sweep.read_run(make_run(tmp_path, "tt_temp_125", figures))


def test_error_line_fails(tmp_path):
    with pytest.raises(dco_sweep.SweepError, match="error"):
        dco_sweep.read_run(make_run(tmp_path, "tt_temp_125", extra="error: no frequency at band 3 fine 0\n"))


def test_window_table_fails(tmp_path):
    with pytest.raises(dco_sweep.SweepError, match="missing"):
        dco_sweep.read_run(make_run(tmp_path, "tt_temp_125", bands=40))


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(dco_sweep.SweepError, match="unparsed"):
        dco_sweep.read_run(make_run(tmp_path, "tt_temp_125", dict(FIGURES, fmin_ghz="nan?")))


def test_missing_log_fails(tmp_path):
    (tmp_path / "tt_temp_125").mkdir()
    with pytest.raises(dco_sweep.SweepError, match="missing"):
        dco_sweep.read_run(tmp_path / "tt_temp_125" / "full.log")


def test_unnamed_folder_fails(tmp_path):
    with pytest.raises(dco_sweep.SweepError, match="corner"):
        dco_sweep.read_run(make_run(tmp_path, "typical"))


def test_main_writes_nothing_on_a_bad_run(tmp_path):
    good = make_run(tmp_path, "tt_temp_125")
    bad = make_run(tmp_path, "ss_temp_125", bands=10)
    out = tmp_path / "sweep.md"
    assert dco_sweep.main(["--out", str(out), "--command", "make dco-sweep", str(good), str(bad)]) == 1
    assert not out.exists()
    assert dco_sweep.main(["--out", str(out), "--command", "make dco-sweep", str(good)]) == 0
    assert out.read_text().startswith("<!-- Generated")
