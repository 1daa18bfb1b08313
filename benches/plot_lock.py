#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_lock.py  Lock transient plot of a transistor loop run
# -----------------------------------------------------------------------------
"""Usage: plot_lock.py RUN_FOLDER OUTPUT.png

RUN_FOLDER is the loop bench's `loop` folder, holding lock_record.csv and pll_trace.csv.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import read_table  # noqa: E402


def main(folder, output):
    folder = Path(folder)
    record = read_table(folder / "lock_record.csv")
    trace = read_table(folder / "pll_trace.csv")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.2), sharex=True, dpi=100)
    top.plot(record["t_ref_ns"], record["error_ps"], ".-", lw=0.8, ms=3)
    top.axhline(0, color="grey", lw=0.5)
    top.set_ylabel("detector error (ps)")
    top.set_title("Transistor loop, 6.4 GHz, 20 ps phase step")

    cycles = trace["cycle"]
    t_trace = record["t_ref_ns"][0] + 4.0 * (cycles - cycles[0])
    bottom.step(t_trace, trace["fb"], where="post", lw=0.8)
    bottom.set_ylabel("fine code fb")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
