#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_lock.py  Lock transient plot of a loop bench run
# -----------------------------------------------------------------------------
"""Usage: plot_lock.py RUN_FOLDER OUTPUT.png [TITLE]

RUN_FOLDER is the loop bench's `settle` or `transistor` folder, holding lock_record.csv and
pll_trace.csv. TITLE defaults to the settling run's.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import read_table  # noqa: E402

HOLD_CYCLES = 32


def main(folder, output, title="Settling run, behavioural ring and divider, 6.4 GHz, 20 ps step"):
    folder = Path(folder)
    record = read_table(folder / "lock_record.csv")
    trace = read_table(folder / "pll_trace.csv")
    for name in ("cycle", "fb"):
        if name not in trace:
            raise SystemExit(f"plot_lock: pll_trace.csv has no column {name}")

    # cycles counted from the first recorded reference cycle
    first = record["ref_cycle"][0]
    cycles = record["ref_cycle"] - first
    ones = record["bb"] == 1
    in_run = (trace["cycle"] >= first) & (trace["cycle"] <= record["ref_cycle"][-1])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True, dpi=100)
    shaded = len(cycles) > HOLD_CYCLES
    if shaded:
        top.axvspan(cycles[-HOLD_CYCLES], cycles[-1], color="0.92", lw=0)
    top.plot(cycles, record["error_ps"], "-", color="0.5", lw=0.8)
    top.plot(cycles[ones], record["error_ps"][ones], "v", ms=3.5, color="tab:red", label="bb = 1")
    top.plot(cycles[~ones], record["error_ps"][~ones], "^", ms=3.5, color="tab:blue", label="bb = 0")
    top.axhline(0, color="black", lw=0.5)
    top.set_ylabel("error against the zero point (ps)")
    top.set_title(title, fontsize=10)
    top.legend(fontsize=8, loc="upper right")

    bottom.step(trace["cycle"][in_run] - first, trace["fb"][in_run], where="post", lw=0.8)
    bottom.set_ylabel("fine code fb")
    bottom.set_xlabel("reference cycle from the loop start" + (" (hold window shaded)" if shaded else ""))
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
