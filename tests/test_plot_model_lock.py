# -----------------------------------------------------------------------------
# test_plot_model_lock.py  Frequency track of the model cold-start plot
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "plots"))
import plot_model_lock  # noqa: E402


def test_frequency_track_known_step():
    # 6.0 GHz for 1 us, then 6.4 GHz
    t = np.linspace(0, 2e-6, 20001)
    cycles = np.where(t < 1e-6, 6.0e9 * t, 6.0e9 * 1e-6 + 6.4e9 * (t - 1e-6))
    centres, freqs = plot_model_lock.frequency_track({"time": t, "v(cyc)": cycles}, 0.1e-6, 2e-6)
    assert freqs[0] == pytest.approx(6.0e9, rel=1e-9)
    assert freqs[-1] == pytest.approx(6.4e9, rel=1e-9)
    assert centres[0] == pytest.approx(0.05e-6)


def test_frequency_track_rejects_short_record():
    t = np.linspace(0, 1e-7, 11)
    with pytest.raises(ValueError):
        plot_model_lock.frequency_track({"time": t, "v(cyc)": 6e9 * t}, 0.1e-6, 1e-7)
