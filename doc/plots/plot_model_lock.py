#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_model_lock.py  Model cold start: frequency, DTC gain and state
# -----------------------------------------------------------------------------
"""Plot a cold start of the model from one run folder of benches/model.py.

Usage: python3 doc/plots/plot_model_lock.py RUN_FOLDER NAME TARGET_HZ [PNG]
RUN_FOLDER holds NAME.wave.txt and NAME.pll_trace.csv (for example the `high`
run of build/model/tt/spec/model/tt/model_runs). Nothing is simulated here.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
import loop_runs  # noqa: E402
import run_model  # noqa: E402

WINDOW_CYCLES = 65
STATES = ["idle", "settle", "band", "fll", "gain", "acquire", "lms", "track", "monitor", "held", "fail"]


def frequency_track(wave, window_s, t_end):
    """Mean ring frequency over consecutive windows, from the phase record."""
    if not window_s > 0 or t_end - wave["time"][0] < 2 * window_s:
        raise ValueError("the record holds fewer than two windows")
    starts = np.arange(wave["time"][0], t_end - window_s, window_s)
    cycles = np.interp(np.append(starts, starts[-1] + window_s), wave["time"], wave["v(cyc)"])
    return starts + window_s / 2, np.diff(cycles) / window_s


def main(argv):
    if len(argv) not in (4, 5):
        raise SystemExit(__doc__)
    folder, name, target = Path(argv[1]), argv[2], float(argv[3])
    png = Path(argv[4]) if len(argv) == 5 else Path(__file__).with_name("model_lock_tt.png")
    wave = run_model.read_wave(folder / f"{name}.wave.txt")
    trace = run_model.read_trace(folder / f"{name}.pll_trace.csv", ("cycle", "state", "g"))
    times = loop_runs.first_ckr_after_reset() + trace["cycle"] / 250e6

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    centres, freqs = frequency_track(wave, WINDOW_CYCLES / 250e6, wave["time"][-1])
    fig, axes = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    axes[0].plot(centres * 1e6, freqs / 1e9, lw=0.8)
    axes[0].axhline(target / 1e9, color="k", lw=0.5, ls="--")
    axes[0].set_ylabel("f (GHz)")
    error = np.abs(freqs / target - 1) * 1e6
    axes[1].semilogy(centres * 1e6, np.maximum(error, 0.1), lw=0.8)
    axes[1].axhline(50, color="r", lw=0.5, ls="--")
    axes[1].set_ylabel("|error| (ppm)")
    axes[2].plot(times * 1e6, trace["g"] / 256, lw=0.8, label="g (codes)")
    axes[2].set_ylabel("g (codes)")
    state_axis = axes[2].twinx()
    state_axis.step(times * 1e6, trace["state"], where="post", color="0.5", lw=0.6)
    state_axis.set_yticks(range(len(STATES)))
    state_axis.set_yticklabels(STATES, fontsize=6)
    axes[2].set_xlabel("time from start (us)")
    axes[0].set_title(f"model cold start to {target / 1e9:.2f} GHz", fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    print(f"plot_model_lock: wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
