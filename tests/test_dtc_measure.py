# -----------------------------------------------------------------------------
# test_dtc_measure.py  Tests of the DTC table figures
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dtc_measure as measure

CASES = Path(__file__).resolve().parent / "cases"


def bowed_table(lsb=0.25, bow=1.0, offset=60.0):
    """Line plus a parabola of peak `bow` over the 208 ps span."""
    codes = np.arange(1024)
    end = 208.0 / lsb
    shape = 4 * bow * (codes / end) * (1 - codes / end)
    return codes, offset + lsb * codes + shape


# known answers

def test_linear_table_has_no_inl():
    codes, delays = bowed_table(bow=0.0)
    assert measure.inl_ps(codes, delays) == pytest.approx(0.0, abs=1e-9)
    assert measure.lsb_ps(codes, delays) == pytest.approx(0.25, rel=1e-9)
    assert measure.range_ps(codes, delays) == pytest.approx(0.25 * 1023, rel=1e-9)


def test_bow_gives_known_inl():
    # The best-fit line to a parabola of peak b is its mean, 2b/3, which
    # leaves 2b/3 at both ends of the span.
    codes, delays = bowed_table(bow=1.0)
    value = measure.inl_ps(codes, delays)
    assert value == pytest.approx(2 / 3, abs=0.01)
    doubled = measure.inl_ps(*bowed_table(bow=2.0))
    assert doubled == pytest.approx(2 * value, rel=1e-6)


def test_span_stops_at_208_ps():
    codes, delays = bowed_table(bow=0.0, lsb=0.5)
    assert codes[measure.span_end(codes, delays)] == 416
    # a kink past the span must not count
    delays = delays + np.where(codes > 420, 5.0 * (codes - 420) / 600, 0.0)
    assert measure.inl_ps(codes, delays) == pytest.approx(0.0, abs=1e-9)


def test_major_carry_step_is_seen():
    codes, delays = bowed_table(bow=0.0)
    delays = delays + np.where(codes >= 512, 1.2, 0.0)
    codes, delays = codes[:900], delays[:900]
    assert measure.inl_ps(codes, delays) > 0.5


def test_bench_codes_hold_every_carry():
    codes = measure.bench_codes()
    assert codes == [0, 31, 32, 63, 64, 127, 128, 255, 256, 511, 512, 1023]


def test_msb_step_back_prints_its_range(capsys):
    # 0.25 ps LSB stepping back by 65 ps at code 512 spans 190.75 ps, short
    # of the 208 ps span, so the range prints without an INL.
    assert measure.main(["dtc_measure", str(CASES / "dtc_table_msb_step.csv")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["range_ps"]) == pytest.approx(190.75, abs=0.001)
    assert float(printed["span_ps"]) == pytest.approx(190.75, abs=0.001)
    assert "inl_ps" not in printed


def test_step_back_past_the_span_leaves_inl():
    # At 0.47 ps a code the 208 ps span ends near code 443, below the step.
    codes = np.array(measure.bench_codes())
    step = 0.47 * 1023 / 4
    delays = 84.0 + 0.47 * codes - np.where(codes >= 512, step, 0.0)
    assert measure.range_ps(codes, delays) == pytest.approx(0.47 * 1023 - step, abs=1e-6)
    assert measure.inl_ps(codes, delays) == pytest.approx(0.0, abs=1e-6)
    assert measure.lsb_ps(codes, delays) == pytest.approx(0.47, rel=1e-6)


@pytest.mark.parametrize("first, second", [(1.0, -0.5), (-0.5, 1.0), (-1.0, 0.5), (0.5, -1.0)])
def test_inl_takes_the_larger_deviation_in_both_orders(first, second):
    codes = np.arange(0, 1024)
    delays = 60.0 + 0.25 * codes
    delays[codes == 192] += first
    delays[codes == 415] += second
    assert measure.inl_ps(codes, delays) == pytest.approx(1.0, abs=0.02)


def test_table_short_of_a_bench_code_fails(tmp_path, capsys):
    lines = (CASES / "dtc_table_msb_step.csv").read_text().splitlines(keepends=True)
    path = tmp_path / "dtc_table.csv"
    path.write_text("".join(line for line in lines if not line.startswith("512,")))
    assert measure.main(["dtc_measure", str(path)]) == 1
    assert "lacks 1 of the bench's codes (512)" in capsys.readouterr().err


def test_code_without_an_edge_fails(tmp_path):
    # A code whose edge never came is written with an empty delay.
    text = (CASES / "dtc_table_msb_step.csv").read_text().replace("512,123.0000", "512,")
    path = tmp_path / "dtc_table.csv"
    path.write_text(text)
    assert measure.main(["dtc_measure", str(path)]) == 1


# sign of the slope

def test_falling_delay_reads_negative():
    codes, delays = bowed_table(bow=0.0)
    swapped = delays[::-1]
    assert measure.range_ps(codes, swapped) == pytest.approx(-0.25 * 1023, rel=1e-9)
    assert measure.lsb_ps(codes, swapped) < 0


def test_falling_table_prints_a_failing_range(tmp_path, capsys):
    codes, delays = bowed_table(bow=0.0)
    path = tmp_path / "dtc_table.csv"
    measure.write_table(path, codes, delays[::-1])
    assert measure.main(["dtc_measure", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["range_ps"]) == pytest.approx(-0.25 * 1023, abs=0.01)
    assert float(printed["lsb_ps"]) == pytest.approx(-0.25, rel=1e-3)


# worst pick, both orders

def test_worst_in_both_orders():
    assert measure.worst({1: 0.4, 2: 1.1}) == (2, 1.1)
    assert measure.worst({1: 1.1, 2: 0.4}) == (1, 1.1)


# table files

def test_case_table_reads():
    codes, delays = measure.read_table(CASES / "dtc_table_bow.csv")
    assert codes[0] == 0 and codes[-1] == 1023
    assert measure.inl_ps(codes, delays) == pytest.approx(2 / 3, abs=0.01)


def test_round_trip(tmp_path):
    codes, delays = bowed_table(bow=0.5)
    path = tmp_path / "table.csv"
    measure.write_table(path, codes, delays)
    again = measure.read_table(path)
    assert np.allclose(again[1], delays, atol=1e-4)


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.TableError):
        measure.read_table(tmp_path / "absent.csv")
    assert measure.main(["dtc_measure", str(tmp_path / "absent.csv")]) == 1


@pytest.mark.parametrize("text", [
    "",
    "code,delay\n0,1\n1,2\n2,3\n",
    "code,delay_ps\n0,60.0\n1,\n2,60.5\n",
    "code,delay_ps\n0,60.0\n1,60.25\n2,nan\n",
    "code,delay_ps\n0,60.0\n2,60.5\n1,60.25\n",
    "code,delay_ps\n0,60.0\n1,60.25,3\n2,60.5\n",
    "code,delay_ps\n0,60.0\n1,abc\n2,60.5\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(measure.TableError):
        measure.read_table(path)
    assert measure.main(["dtc_measure", str(path)]) == 1


def test_short_span_fails():
    codes, delays = bowed_table(bow=0.0, lsb=0.1)
    with pytest.raises(measure.TableError):
        measure.inl_ps(codes, delays)


def test_short_table_prints_range_without_inl(tmp_path, capsys):
    codes, delays = bowed_table(bow=0.0, lsb=0.19)
    path = tmp_path / "dtc_table.csv"
    measure.write_table(path, codes, delays)
    assert measure.main(["dtc_measure", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["range_ps"]) == pytest.approx(0.19 * 1023, abs=0.01)
    assert float(printed["span_ps"]) == pytest.approx(0.19 * 1023, abs=0.01)
    assert "inl_ps" not in printed and "lsb_ps" not in printed


def test_missing_full_code_fails():
    codes, delays = bowed_table(bow=0.0)
    with pytest.raises(measure.TableError):
        measure.range_ps(codes[:1000], delays[:1000])
