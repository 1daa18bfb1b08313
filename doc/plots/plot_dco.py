#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_dco.py  DCO tuning curves from the bench table
# -----------------------------------------------------------------------------
"""Plot the band edges of a dco_table.csv written by benches/dco.sp.

Usage: python3 doc/plots/plot_dco.py TABLE [PNG]
The PNG defaults to doc/plots/dco_tuning_tt.png. Nothing is simulated here.
"""

import csv
import sys
from pathlib import Path

BANDS = 128
FINE_CODES = (0, 1023)
DEFAULT_PNG = Path(__file__).with_name("dco_tuning_tt.png")


class TableError(ValueError):
    pass


def read_table(path):
    """Return {band: {fine: f_ghz}} with both fine codes of every band."""
    table = {}
    with open(path, newline="") as handle:
        rows = csv.reader(handle)
        header = next(rows, None)
        if header != ["band", "fine", "f_ghz"]:
            raise TableError(f"{path}: header {header} is not band,fine,f_ghz")
        for number, row in enumerate(rows, start=2):
            if len(row) != 3:
                raise TableError(f"{path}:{number}: expected three fields, got {row}")
            try:
                band, fine, frequency = int(row[0]), int(row[1]), float(row[2])
            except ValueError as error:
                raise TableError(f"{path}:{number}: {error}") from None
            if not 0 <= band < BANDS or fine not in FINE_CODES:
                raise TableError(f"{path}:{number}: band {band} fine {fine} out of range")
            if not frequency > 0:
                raise TableError(f"{path}:{number}: no frequency at band {band} fine {fine}")
            if fine in table.setdefault(band, {}):
                raise TableError(f"{path}:{number}: band {band} fine {fine} given twice")
            table[band][fine] = frequency

    missing = [(band, fine) for band in range(BANDS) for fine in FINE_CODES
               if fine not in table.get(band, {})]
    if missing:
        raise TableError(f"{path}: {len(missing)} points missing, first {missing[0]}")
    return table


def band_edges(table):
    """Lists of band numbers, fine-0 and fine-1023 frequencies in band order."""
    bands = sorted(table)
    return (bands,
            [table[band][0] for band in bands],
            [table[band][1023] for band in bands])


def plot(table, png, title):
    try:
        import matplotlib
    except ImportError:
        raise SystemExit("error: matplotlib is not installed, no plot written")
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    bands, low, high = band_edges(table)
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=120)
    axes.fill_between(bands, low, high, step=None, alpha=0.35, label="fine 0 to 1023")
    axes.plot(bands, low, linewidth=0.8, label="fine 0")
    axes.plot(bands, high, linewidth=0.8, label="fine 1023")
    axes.axhspan(4.8, 6.4, color="grey", alpha=0.15, label="4.8 to 6.4 GHz")
    axes.set_xlabel("band code cb")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(0, BANDS - 1)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    table = read_table(argv[1])
    png = Path(argv[2]) if len(argv) == 3 else DEFAULT_PNG
    plot(table, png, f"DCO tuning, {Path(argv[1]).parent.name}")
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv)
