# -----------------------------------------------------------------------------
# test_plot_dco.py  Reader tests for the DCO tuning table
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "plots"))
import plot_dco  # noqa: E402
from plot_dco import TableError  # noqa: E402


# -----------------------------------------------------------------------------
# Synthetic tables
# -----------------------------------------------------------------------------

def known_rows():
    # Fine 0 rises 50 MHz a band from 2 GHz, and the fine range is 100 MHz.
    rows = []
    for band in range(128):
        rows.append((band, 0, 2.0 + 0.05 * band))
        rows.append((band, 1023, 2.1 + 0.05 * band))
    return rows


def write_table(path, rows, header="band,fine,f_ghz"):
    lines = [header] + [f"{band},{fine},{frequency}" for band, fine, frequency in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_edges_follow_band_order(tmp_path, order):
    rows = known_rows()
    if order == "descending":
        rows.reverse()
    table = plot_dco.read_table(write_table(tmp_path / "table.csv", rows))
    bands, low, high = plot_dco.band_edges(table)
    assert bands == list(range(128))
    assert low[0] == pytest.approx(2.0)
    assert low[127] == pytest.approx(8.35)
    assert high[10] - low[10] == pytest.approx(0.1)
    assert all(later > earlier for earlier, later in zip(low, low[1:]))


def test_fine_codes_not_swapped(tmp_path):
    table = plot_dco.read_table(write_table(tmp_path / "table.csv", known_rows()))
    assert table[64][1023] - table[64][0] == pytest.approx(0.1)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        plot_dco.read_table(tmp_path / "absent.csv")


def test_garbled_number_fails(tmp_path):
    rows = known_rows()
    rows[40] = (20, 0, "3.O")
    with pytest.raises(TableError):
        plot_dco.read_table(write_table(tmp_path / "table.csv", rows))


def test_failed_point_fails(tmp_path):
    rows = known_rows()
    rows[7] = (3, 1023, -1)
    with pytest.raises(TableError):
        plot_dco.read_table(write_table(tmp_path / "table.csv", rows))


def test_missing_point_fails(tmp_path):
    rows = known_rows()[:-1]
    with pytest.raises(TableError):
        plot_dco.read_table(write_table(tmp_path / "table.csv", rows))


def test_swapped_columns_fail(tmp_path):
    rows = [(fine, band, frequency) for band, fine, frequency in known_rows()]
    with pytest.raises(TableError):
        plot_dco.read_table(write_table(tmp_path / "table.csv", rows, "fine,band,f_ghz"))


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "table.csv"
    empty.write_text("")
    with pytest.raises(TableError):
        plot_dco.read_table(empty)
