# -----------------------------------------------------------------------------
# test_budget.py  Known-answer tests of the noise budget
# -----------------------------------------------------------------------------
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import budget  # noqa: E402
from budget import BudgetError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F_REF = 250e6
F_DCO = 6.4e9


def sources(**changes):
    base = {"ring_c_s": 5e-17, "ring_flicker_hz": 5e5, "ring_l1m_dbc": -85.0, "dtc_sigma_s": 0.3e-12,
            "refrx_sigma_s": 0.2e-12, "div_sigma_s": 0.3e-12, "det_sigma_s": 0.01e-12, "dtc_lsb_s": 0.5e-12,
            "f_dco_hz": F_DCO}
    base.update(changes)
    return base


# -----------------------------------------------------------------------------
# Ring: jitter constant, phase noise, impulse sensitivity
# -----------------------------------------------------------------------------

def test_jitter_constant_of_a_random_walk():
    c = 4e-17
    period = 1 / F_DCO
    rng = np.random.default_rng(3)
    edges = np.cumsum(period + math.sqrt(c * period) * rng.standard_normal(200_000))
    assert budget.jitter_constant(edges) == pytest.approx(c, rel=0.03)


def test_jitter_constant_rejects_a_short_or_garbled_record():
    with pytest.raises(BudgetError):
        budget.jitter_constant(np.arange(20) * 1e-10)
    edges = np.arange(1000) * 1e-10
    edges[500] = np.nan
    with pytest.raises(BudgetError):
        budget.jitter_constant(edges)


def test_phase_noise_of_white_fm():
    # L(1 MHz) = 10 log10(f0^2 c / f^2): 6.4 GHz and c = 5e-17 s give -86.887 dBc/Hz
    assert budget.phase_noise_dbc(5e-17, 0.0, F_DCO, 1e6) == pytest.approx(-86.887, abs=0.001)
    # at the 1/f^3 corner the flicker term doubles it
    c, corner = 5e-17, 4e5
    assert (budget.phase_noise_dbc(c, 2 * c * corner, F_DCO, corner)
            - budget.phase_noise_dbc(c, 0.0, F_DCO, corner)) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_kick_steps_recovers_delays_and_advances():
    period = 156e-12
    edges = 1e-9 + np.arange(400) * period + 1e-15 * (np.arange(400) / 400) ** 2
    kicks = 1e-9 + period * (np.arange(5, 395, 5) + 0.3)
    steps = np.where(np.arange(len(kicks)) % 2 == 0, 0.12e-12, -0.05e-12)
    for kick, step in zip(kicks, steps):
        edges[edges > kick] += step
    found, fitted = budget.kick_steps(edges, kicks)
    assert np.allclose(found, steps, atol=1e-17)
    assert fitted == pytest.approx(period, rel=1e-9)


def test_kick_steps_needs_settled_edges():
    period = 156e-12
    edges = np.arange(100) * period
    with pytest.raises(BudgetError):
        budget.kick_steps(edges, period * (np.arange(5, 95, 2) + 0.3))


def test_ring_constants_by_hand():
    # h = 1 ps/fC on every node, one device of 2e-12 A/sqrt(Hz) white into node 0 only:
    # c = W * h^2 / 2, and flicker sqrt(F) = 3e-9 gives K = (h * sqrt(F))^2
    phases = np.arange(16) / 16
    isf = {"phase": np.tile(phases, 3), "node": np.repeat(np.arange(3), 16), "h_s_per_c": np.full(48, 1e3),
           "bias_phase": np.arange(24) / 24}
    white = np.zeros((24, 3))
    white[:, 0] = 2e-12
    flicker = np.zeros((24, 3))
    flicker[:, 0] = 3e-9
    c, k = budget.ring_constants(isf, {"n.xdco.nn1": (white, flicker)})
    assert c == pytest.approx(0.5 * (1e3 * 2e-12) ** 2, rel=1e-12)
    assert k == pytest.approx((1e3 * 3e-9) ** 2, rel=1e-12)


def test_ring_constants_cancel_opposite_halves_of_the_cycle():
    # flicker of one device that meets +h and -h equally long has no upconversion
    phases = np.arange(16) / 16
    h = np.where(phases < 0.5, 1e3, -1e3)
    isf = {"phase": np.tile(phases, 3), "node": np.repeat(np.arange(3), 16), "h_s_per_c": np.tile(h, 3),
           "bias_phase": phases.copy()}
    ones = np.zeros((16, 3))
    ones[:, 1] = 1e-9
    _, k = budget.ring_constants(isf, {"n.xdco.np2": (ones, ones)})
    assert k < 1e-30


# -----------------------------------------------------------------------------
# Noise files
# -----------------------------------------------------------------------------

def test_noise_file_white_and_flicker():
    vectors = budget.read_ascii_raw(CASES / "budget_noise_known.txt")
    white, flicker = budget.fit_white_flicker(vectors["frequency"], vectors["onoise_n.xdco.nn1"])
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flicker == pytest.approx(2e-17, rel=1e-6)


def test_device_noise_reads_devices_not_their_parts(tmp_path):
    for point in range(2):
        for node in range(3):
            (tmp_path / f"noise_{point}_{node}.raw").write_text((CASES / "budget_noise_known.txt").read_text())
    table = budget.device_noise(tmp_path, 2)
    assert sorted(table) == ["n.xdco.nn1", "n.xdco.np1"]
    assert table["n.xdco.nn1"][0][1, 2] == pytest.approx(2e-12, rel=1e-6)


def test_noise_model_glitch_fails(tmp_path):
    lines = (CASES / "budget_noise_known.txt").read_text().splitlines()
    # the fourth value of every point is onoise_n.xdco.np1
    start = lines.index("Values:") + 1
    for row in range(6):
        lines[start + 5 * row + 4] = "\t6.042065240000000e+00"
    for node in range(3):
        (tmp_path / f"noise_0_{node}.raw").write_text("\n".join(lines) + "\n")
    with pytest.raises(BudgetError, match="n.xdco.np1 gives 6.04"):
        budget.device_noise(tmp_path, 1)


def test_failed_points_named(tmp_path):
    good = (CASES / "budget_noise_known.txt").read_text()
    lines = good.splitlines()
    start = lines.index("Values:") + 1
    for row in range(6):
        lines[start + 5 * row + 4] = "\t6.042065240000000e+00"
    for point in range(3):
        for node in range(3):
            text = "\n".join(lines) + "\n" if (point, node) == (1, 2) else good
            (tmp_path / f"noise_{point}_{node}.raw").write_text(text)
    assert budget.failed_points(tmp_path, 3) == [1]
    (tmp_path / "noise_1_2.raw").write_text(good)
    assert budget.failed_points(tmp_path, 3) == []
    with pytest.raises(BudgetError):
        budget.failed_points(tmp_path, 4)


def test_moved_points_replace_only_the_failed_ones():
    isf = {"bias": np.zeros((4, 3)), "bias_phase": np.arange(4) / 4,
           "moved_bias": np.ones((4, 3)), "moved_phase": np.arange(4) / 4 + 1 / 16, "period": 1.0}
    moved = budget.moved_points(isf, [2])
    assert moved["bias"][2].tolist() == [1.0, 1.0, 1.0]
    assert moved["bias"][[0, 1, 3]].sum() == 0
    assert moved["bias_phase"].tolist() == [0.0, 0.25, 0.5 + 1 / 16, 0.75]
    assert isf["bias"].sum() == 0 and isf["bias_phase"][2] == 0.5


def test_garbled_noise_file_fails():
    with pytest.raises(BudgetError):
        budget.read_ascii_raw(CASES / "budget_noise_garbled.txt")


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(BudgetError):
        budget.device_noise(tmp_path, 1)


def test_binary_raw_round_trip(tmp_path):
    names = ["time", "v(ring)", "v(xcore.ckd)", "i(vsup)"]
    table = np.arange(12, dtype=np.float64).reshape(3, 4)
    header = ("Title: case\nDate: none\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 4\n"
              "No. Points: 3\nVariables:\n" + "".join(f"\t{i}\t{name}\tvoltage\n" for i, name in enumerate(names))
              + "Binary:\n")
    path = tmp_path / "all.raw"
    path.write_bytes(header.encode() + table.tobytes())
    vectors = budget.read_binary_raw(path)
    assert np.array_equal(vectors["xcore.ckd"], [2.0, 6.0, 10.0])
    assert budget.held_nodes(vectors) == ["ring", "xcore.ckd"]
    path.write_bytes(header.encode() + table.tobytes()[:-8])
    with pytest.raises(BudgetError):
        budget.read_binary_raw(path)


# -----------------------------------------------------------------------------
# Edge stages
# -----------------------------------------------------------------------------

def test_stage_sigma_random_walk_and_leaky_limits():
    white, capacitance, slope, vdd = 1e-23, 500e-15, 0.5e9, 0.7
    window = (vdd / 2) / slope
    sigma, _ = budget.stage_sigma(white, 0.0, 0.0, capacitance, slope, vdd)
    assert sigma == pytest.approx(math.sqrt(white * window / 2) / capacitance / slope, rel=1e-12)
    # a fast leak reaches the steady state W/(4gC)
    conductance = 1e-2
    sigma, _ = budget.stage_sigma(white, 0.0, conductance, 1e-15, 10e9, vdd)
    assert sigma == pytest.approx(math.sqrt(white / (4 * conductance * 1e-15)) / 10e9, rel=1e-9)


def test_stage_sigma_needs_capacitance_and_slope():
    with pytest.raises(BudgetError):
        budget.stage_sigma(1e-23, 0.0, 0.0, 0.0, 1e9, 0.7)
    with pytest.raises(BudgetError):
        budget.stage_sigma(1e-23, 0.0, 0.0, 1e-15, 0.0, 0.7)


def test_chain_takes_the_first_edge_after_the_start():
    time = np.linspace(0, 2e-9, 2001)
    wave = {"time": time, "a": np.clip((time - 0.5e-9) / 20e-12, 0, 1) * 0.7,
            "b": 0.7 - np.clip((time - 0.52e-9) / 20e-12, 0, 1) * 0.7}
    stages = budget.chain_after(wave, ("a", "b"), 0.4e-9, 0.35)
    assert [stage["edge"] for stage in stages] == ["rise", "fall"]
    assert stages[0]["time"] == pytest.approx(0.51e-9, abs=1e-13)
    assert stages[1]["slope"] == pytest.approx(0.7 / 20e-12, rel=1e-6)


# -----------------------------------------------------------------------------
# Loop model
# -----------------------------------------------------------------------------

def test_integration_of_known_spectra():
    freqs = budget.frequency_grid()
    white = np.full_like(freqs, 2e-30)
    assert budget.integrate_psd(freqs, white, 1e4, 1e8) == pytest.approx(2e-30 * (1e8 - 1e4), rel=1e-9)
    # 1/f^2 integrates to A (1/f1 - 1/f2); log interpolation keeps it within 0.1 %
    walk = 1e-20 / freqs ** 2
    assert budget.integrate_psd(freqs, walk, 1e4, 1e8) == pytest.approx(1e-20 * (1e-4 - 1e-8), rel=1e-3)


def test_integration_band_outside_grid_fails():
    freqs = budget.frequency_grid()
    with pytest.raises(BudgetError):
        budget.integrate_psd(freqs, np.ones_like(freqs), 10.0, 1e8)


def test_sigma_equals_dominant_detector_noise():
    # 10 ps of white noise at the detector and a nearly silent ring: sigma_t is that noise
    quiet = sources(ring_c_s=1e-24, ring_flicker_hz=0.0, dtc_sigma_s=10e-12, refrx_sigma_s=0.0,
                    div_sigma_s=0.0, det_sigma_s=0.0, dtc_lsb_s=0.0)
    step = 1e3 / (F_DCO * F_REF)
    assert budget.solve_sigma(quiet, step, 0.0) == pytest.approx(10e-12, rel=0.01)


def test_sigma_is_self_consistent():
    source = sources()
    step = 0.3e6 / (F_DCO * F_REF)
    sigma = budget.solve_sigma(source, step, 0.02)
    variance = budget._error_variance(sigma, budget.frequency_grid(), source, step, 0.02, 1.0)
    assert math.sqrt(variance) == pytest.approx(sigma, rel=1e-6)


def test_crossover_follows_kpd_formula():
    source = sources()
    result = budget.jitter(source, 0.3e6, 0.0, F_DCO)
    expected = math.sqrt(2 / math.pi) / result["sigma_t"] * result["step_s"] * F_REF / (2 * math.pi)
    assert result["f_c"] == pytest.approx(expected, rel=0.03)
    assert result["f_3db"] > result["f_c"]


def test_quiet_ring_lowers_jitter_and_noisier_ring_raises_it():
    quiet = budget.jitter(sources(ring_c_s=2e-17), 0.3e6, 0.02, F_DCO)
    noisy = budget.jitter(sources(ring_c_s=1e-16), 0.3e6, 0.02, F_DCO)
    assert quiet["rj_s"] < noisy["rj_s"]
    assert quiet["sigma_t"] < noisy["sigma_t"]
    assert set(quiet["rj_by_source_s"]) == set(budget.SOURCES)


def test_unstable_loop_is_reported():
    assert budget.stable(1e12, 1e-14, 0.01)
    assert not budget.stable(1e12, 1e-12, 0.01)


def test_missing_or_garbled_sources_fail():
    source = sources()
    del source["det_sigma_s"]
    with pytest.raises(BudgetError):
        budget.jitter(source, 0.3e6, 0.02, F_DCO)
    with pytest.raises(BudgetError):
        budget.jitter(sources(dtc_sigma_s=float("nan")), 0.3e6, 0.02, F_DCO)
    with pytest.raises(BudgetError):
        budget.jitter(sources(div_sigma_s=-1e-12), 0.3e6, 0.02, F_DCO)
    with pytest.raises(BudgetError):
        budget.jitter(sources(ring_c_s="5e-17"), 0.3e6, 0.02, F_DCO)


@pytest.fixture(scope="module")
def design():
    return budget.design_point(sources())


def test_design_point_lands_on_the_bandwidth(design):
    assert design["f_3db"] == pytest.approx(4.5e6, rel=0.01)
    zero = design["beta_ratio"] * F_REF / (2 * math.pi)
    assert zero == pytest.approx(design["f_c"] / 4, rel=0.01)


def test_time_domain_agrees_with_the_linear_model(design):
    source = sources()
    check = budget.simulate(source, design["alpha_kdco_hz"], design["beta_ratio"], F_DCO, cycles=2 ** 17, seed=7)
    sampled = budget.jitter(source, design["alpha_kdco_hz"], design["beta_ratio"], F_DCO, sampled_output=True)
    assert check["sigma_t"] == pytest.approx(design["sigma_t"], rel=0.15)
    assert check["rj_sampled_s"] == pytest.approx(sampled["rj_s"], rel=0.15)
    assert abs(check["bb_mean"]) < 0.01


def test_time_domain_latency_matters(design):
    # two extra cycles of latency at the same gain raise the detector error
    source = sources()
    short = budget.simulate(source, design["alpha_kdco_hz"], design["beta_ratio"], F_DCO, cycles=2 ** 16, seed=2)
    budget.LATENCY, saved = 4, budget.LATENCY
    try:
        long = budget.simulate(source, design["alpha_kdco_hz"], design["beta_ratio"], F_DCO, cycles=2 ** 16, seed=2)
    finally:
        budget.LATENCY = saved
    assert long["sigma_t"] > 1.1 * short["sigma_t"]


def test_welch_of_white_noise_integrates_to_its_variance():
    rng = np.random.default_rng(5)
    values = 2e-12 * rng.standard_normal(2 ** 17)
    freqs, psd = budget.welch_psd(values)
    total = np.sum(psd[1:]) * (freqs[1] - freqs[0])
    assert total == pytest.approx(4e-24, rel=0.05)


# -----------------------------------------------------------------------------
# Corner records
# -----------------------------------------------------------------------------

def record(corner, rj):
    return {"corner": corner, "nominal": {"rj_s": rj}}


def test_worst_corner_in_both_orders():
    assert budget.worst_corner([record("tt", 1.4e-12), record("ss", 2.1e-12)])["corner"] == "ss"
    assert budget.worst_corner([record("ss", 2.1e-12), record("tt", 1.4e-12)])["corner"] == "ss"


def test_record_missing_a_section_fails():
    with pytest.raises(BudgetError):
        budget.load_record(CASES / "budget_record_missing.json")


def test_record_not_json_fails(tmp_path):
    path = tmp_path / "budget.json"
    path.write_text("{not json")
    with pytest.raises(BudgetError):
        budget.load_record(path)
    with pytest.raises(BudgetError):
        budget.load_record(tmp_path / "absent.json")


def test_record_with_garbled_sources_fails(tmp_path):
    path = tmp_path / "budget.json"
    path.write_text(json.dumps({"corner": "tt", "sources": {"ring_c_s": 1e-17}, "nominal": {}, "flicker10": {},
                                "flicker10_at_nominal_gain": {}}))
    with pytest.raises(BudgetError):
        budget.load_record(path)


def test_noise_run_on_klu_fails():
    assert budget.sparse_noise_log("Using SPARSE 1.3 as Direct Linear Solver\n", "run") is not None
    with pytest.raises(budget.spicerun.SimulationError):
        budget.sparse_noise_log("Using KLU as Direct Linear Solver\n", "run")
    with pytest.raises(budget.spicerun.SimulationError):
        budget.sparse_noise_log("", "run")


def test_time_domain_injects_the_ring_constant(design):
    check = budget.simulate(sources(), design["alpha_kdco_hz"], design["beta_ratio"], F_DCO, cycles=2 ** 16, seed=4)
    assert check["ring_c_injected_s"] == pytest.approx(5e-17, rel=0.05)
