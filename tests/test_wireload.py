# -----------------------------------------------------------------------------
# test_wireload.py  Known-answer tests of the wire-load table
# -----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wireload  # noqa: E402
from wireload import WireloadError  # noqa: E402

# Figures of one synthetic load, by bench, corner and dco temperature
FIGURES = {
    "dco": {"fmin_ghz": 4.0, "fmax_ghz": 7.5, "overlap_pct": 40.0, "kdco_mhz": 0.25, "power_mw": 0.5},
    "dtc": {"range_ps": 300.0, "lsb_ps": 0.3, "power_mw": 0.05},
    "dtc_mc": {"inl_ps": 0.2},
    "bbpd": {"zero_skew_ps": 9.0, "resolve_ps": 60.0, "lowwin_decide_ps": 34.0, "lowwin_ckr_margin_ps": 1760.0},
    "model": {"lock_low_us": 13.0, "lock_high_us": 12.0, "bw_mhz": 4.5, "peaking_db": 1.3, "rj_ps": 1.4,
              "spur_dbc": -50.0, "monitor_err_pct": 0.5},
    "loop": {"hold_err_ps": 3.5, "freq_err_ppm": 5.0, "step_err_pct": 6.0, "power_mw": 0.65,
             "tr_count_errors": 0, "tr_sign_errors": 0},
}


def write_load(build, cwire=None, changes=None, leave_out=()):
    """A signoff sim folder with one run a corner (two for dco) and the given figure changes."""
    changes = changes or {}
    suffix = "" if cwire is None else f"_cwire_{cwire}"
    for bench, figures in FIGURES.items():
        if bench in leave_out:
            continue
        temps = ("_temp_-40", "_temp_125") if bench == "dco" else ("",)
        for corner in wireload.CORNERS:
            for temp in temps:
                folder = build / "spec" / bench / f"{corner}{temp}{suffix}"
                folder.mkdir(parents=True)
                values = dict(figures)
                values.update(changes.get((bench, corner, temp), {}))
                log = "command.log" if bench in ("dtc_mc", "model", "loop") else "run.log"
                lines = ["some ngspice chatter", "t1                  =  1.0e-09"]
                lines += [f"{name} = {value}" for name, value in values.items()]
                (folder / log).write_text("\n".join(lines) + "\n")
    return build


# -----------------------------------------------------------------------------
# Margins
# -----------------------------------------------------------------------------

def test_margin_to_each_kind_of_limit():
    assert wireload.margin(4.56, None, 4.8) == pytest.approx((0.24, 4.8))
    assert wireload.margin(255.66, 230, None) == pytest.approx((25.66, 230))
    assert wireload.margin(4.48, 2, 10) == pytest.approx((2.48, 2))
    assert wireload.margin(9.0, 2, 10) == pytest.approx((1.0, 10))
    assert wireload.margin(5.0, None, None) == (None, None)


@pytest.mark.parametrize("values", [[4.2, 4.6], [4.6, 4.2]], ids=["rising", "falling"])
def test_worst_of_an_upper_limit_is_the_largest(values):
    assert wireload.worst(values, None, 4.8) == 4.6


@pytest.mark.parametrize("values", [[250.0, 240.0], [240.0, 250.0]], ids=["falling", "rising"])
def test_worst_of_a_lower_limit_is_the_smallest(values):
    assert wireload.worst(values, 230, None) == 240.0


@pytest.mark.parametrize("values", [[3.0, 9.5], [9.5, 3.0]], ids=["low first", "high first"])
def test_worst_of_a_window_is_the_nearer_edge(values):
    assert wireload.worst(values, 2, 10) == 9.5


def test_margin_moved_in_unit_and_share_of_limit():
    base, double, moved, share = wireload.margin_moved(255.66, 245.66, 230, None)
    assert (base, double, moved) == pytest.approx((25.66, 15.66, -10.0))
    assert share == pytest.approx(-100 * 10 / 230)


def test_zero_lower_limit_of_a_magnitude_gives_no_margin():
    assert wireload.margin(0.2, 0, 1.5) == pytest.approx((1.3, 1.5))
    _, _, moved, share = wireload.margin_moved(0.5, 0.4, 0, 5)
    assert moved == pytest.approx(0.1)
    assert share == pytest.approx(2.0)


@pytest.mark.parametrize("values", [[0.2, 0.5], [0.5, 0.2]], ids=["rising", "falling"])
def test_worst_of_a_magnitude_is_the_largest(values):
    assert wireload.worst(values, 0, 1.5) == 0.5


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def test_figures_skip_measure_lines(tmp_path):
    (tmp_path / "run.log").write_text("t1                  =  1e-09\nrange_ps = 255.66\n")
    assert wireload.read_figures(tmp_path) == {"range_ps": 255.66}


def test_garbled_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("range_ps = 25x\n")
    with pytest.raises(WireloadError, match="unparsed"):
        wireload.read_figures(tmp_path)


def test_clashing_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("power_mw = 0.5\n")
    (tmp_path / "post.log").write_text("power_mw = 0.6\n")
    with pytest.raises(WireloadError, match="printed as"):
        wireload.read_figures(tmp_path)


def test_folder_without_log_fails(tmp_path):
    with pytest.raises(WireloadError, match="no bench log"):
        wireload.read_figures(tmp_path)


def test_run_of_the_wrong_load_fails(tmp_path):
    build = write_load(tmp_path / "base", cwire="3e-16")
    with pytest.raises(WireloadError, match="cwire"):
        wireload.bench_runs([build], "dtc", None)


def test_missing_corner_fails(tmp_path):
    build = write_load(tmp_path / "base")
    for run in (build / "spec" / "dtc").glob("ss*"):
        for log in run.iterdir():
            log.unlink()
        run.rmdir()
    with pytest.raises(WireloadError, match="no run at ss"):
        wireload.bench_runs([build], "dtc", None)


def test_dco_corner_takes_the_worse_temperature(tmp_path):
    build = write_load(tmp_path / "base", changes={("dco", "ff", "_temp_-40"): {"fmin_ghz": 4.6}})
    runs, _ = wireload.bench_runs([build], "dco", None)
    assert wireload.corner_value(runs, "ff", "fmin_ghz", None, 4.8) == 4.6
    assert wireload.corner_value(runs, "tt", "fmin_ghz", None, 4.8) == 4.0


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

def test_document_lists_a_miss_at_the_doubled_load(tmp_path):
    base = write_load(tmp_path / "base")
    double = write_load(tmp_path / "double", cwire="3e-16",
                        changes={("dtc", "ff", ""): {"range_ps": 225.0}})
    out = tmp_path / "wireload.md"
    assert wireload.main(["--base", str(base), "--double", str(double), "--out", str(out)]) == 0
    text = out.read_text()
    assert "- dtc_range at ff, 0.3 fF: 225 ps" in text
    row = next(line for line in text.splitlines() if line.startswith("| dtc_range |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[4:10] == ["300", "300", "300", "300", "300", "225"]
    assert cells[10:] == ["70", "-5", "-75", f"{-100 * 75 / 230:+.1f}"]


def test_document_without_a_bench_fails(tmp_path):
    base = write_load(tmp_path / "base", leave_out=("bbpd",))
    double = write_load(tmp_path / "double", cwire="3e-16")
    out = tmp_path / "wireload.md"
    assert wireload.main(["--base", str(base), "--double", str(double), "--out", str(out)]) == 1
    assert "could not be read" in out.read_text()


def test_every_rerun_row_of_the_limits_is_in_the_table():
    names = {row.name for row in wireload.spec_rows()}
    assert {"dco_fmin", "dco_overlap", "dtc_range", "dtc_inl", "bandwidth", "spur", "tr_lock", "agreement",
            "analog_power"} <= names
    assert "logic_bench" not in names
    assert all(not math.isnan(row.low or 0) for row in wireload.spec_rows())


def test_bench_is_read_from_the_first_folder_that_holds_it(tmp_path):
    base = write_load(tmp_path / "base", leave_out=("bbpd",), changes={("dtc", "ff", ""): {"range_ps": 240.0}})
    extra = write_load(tmp_path / "extra", changes={("dtc", "ff", ""): {"range_ps": 260.0}})
    double = write_load(tmp_path / "double", cwire="3e-16")
    out = tmp_path / "wireload.md"
    assert wireload.main(["--base", str(base), "--base", str(extra), "--double", str(double),
                          "--out", str(out)]) == 0
    text = out.read_text()
    row = next(line for line in text.splitlines() if line.startswith("| dtc_range |"))
    assert [cell.strip() for cell in row.strip("|").split("|")][6] == "240"
    assert f"| 0.15 fF | `{extra}` | bbpd |" in text


def test_described_folder_shows_its_run(tmp_path):
    base = write_load(tmp_path / "base")
    double = write_load(tmp_path / "double", cwire="3e-16")
    out = tmp_path / "wireload.md"
    assert wireload.main(["--base", str(base), "--double", str(double), "--out", str(out),
                          "--describe", f"{base}=the nominal run"]) == 0
    assert f"| 0.15 fF | `{base}` (the nominal run) | dco, dtc, dtc_mc, bbpd, model, loop |" in out.read_text()
    with pytest.raises(SystemExit):
        wireload.main(["--base", str(base), "--double", str(double), "--out", str(out), "--describe", "nothing"])


def test_each_corner_is_read_from_the_first_folder_that_ran_it(tmp_path):
    first = write_load(tmp_path / "first", changes={("model", "ss", ""): {"bw_mhz": 3.0}})
    for corner in ("tt", "ff"):
        for log in (first / "spec" / "model" / corner).iterdir():
            log.unlink()
        (first / "spec" / "model" / corner).rmdir()
    second = write_load(tmp_path / "second", changes={("model", "ss", ""): {"bw_mhz": 9.0},
                                                      ("model", "tt", ""): {"bw_mhz": 5.5}})
    runs, used = wireload.bench_runs([first, second], "model", None)
    assert runs["ss"][0][1]["bw_mhz"] == 3.0
    assert runs["tt"][0][1]["bw_mhz"] == 5.5
    assert used == {first: ["ss"], second: ["tt", "ff"]}
