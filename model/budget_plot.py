#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# budget_plot.py  Output phase noise by source, from budget records
# -----------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import budget  # noqa: E402

LABELS = {"dco": "DCO", "bb": "BB quantization", "dtc": "DTC", "edges": "refrx, divider, detector",
          "dtc_quant": "DTC quantization"}


def phase_noise(record):
    sources, nominal = record["sources"], record["nominal"]
    result = budget.jitter(sources, nominal["alpha_kdco_hz"], nominal["beta_ratio"], sources["f_dco_hz"])
    scale = (2 * math.pi * sources["f_dco_hz"]) ** 2 / 2
    freqs = result["freqs"]
    keep = (freqs >= 1e4) & (freqs <= 1e8)
    curves = {name: 10 * np.log10(scale * psd[keep]) for name, psd in result["spectra"].items()}
    curves["total"] = 10 * np.log10(scale * sum(psd[keep] for psd in result["spectra"].values()))
    free = budget.free_ring_psd(freqs[keep], sources["ring_c_s"], sources["ring_flicker_hz"], sampled=False)
    curves["free"] = 10 * np.log10(scale * free)
    return freqs[keep], curves, result


def plot(record, path):
    freqs, curves, result = phase_noise(record)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    axes.semilogx(freqs, curves["free"], color="0.6", linestyle=":", label="free-running ring")
    for name in budget.SOURCES:
        axes.semilogx(freqs, curves[name], label=LABELS[name])
    axes.semilogx(freqs, curves["total"], color="black", linewidth=2, label="total")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(max(-180, curves["total"].min() - 40), curves["free"].max() + 5)
    axes.grid(True, which="both", alpha=0.3)
    axes.set_title(f"{record['corner']}, 6.4 GHz, estimate: rj {result['rj_s'] * 1e12:.2f} ps, "
                   f"f3dB {result['f_3db'] / 1e6:.1f} MHz", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="phase noise by source of the worst corner")
    parser.add_argument("png", type=Path)
    parser.add_argument("records", nargs="+", type=Path)
    arguments = parser.parse_args()
    worst = budget.worst_corner([budget.load_record(path) for path in arguments.records])
    plot(worst, arguments.png)


if __name__ == "__main__":
    main()
