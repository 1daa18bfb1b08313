#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model.py  Fitted loop model at one corner
# -----------------------------------------------------------------------------
"""Fits the behavioural loop to this corner's block runs, runs it and prints the loop figures.

Started by signoff as a command bench (or by `make model CORNER=..`); reads
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR.
"""

import contextlib
import dataclasses
import hashlib
import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import Future, ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb" / "cosim"))
import bist  # noqa: E402
import figures  # noqa: E402
import fit  # noqa: E402
import lockstats  # noqa: E402
import loop_runs  # noqa: E402
import run_model  # noqa: E402
import spicerun  # noqa: E402
import workers  # noqa: E402

F_REF = 250e6
# Block runs and model runs side by side, at most four at a time; the mismatch seeds
# take half of the bench's workers
WORKERS = 4
SEED = 11

# Run lengths in reference cycles
COLD_START_CYCLES = 17408
# The high run goes on after its calibration settles, so that the bandwidth window spans the trim's wander
HIGH_CYCLES = 25600
BANDWIDTH_CYCLES = 3072
SPUR_CYCLES = 8192
SPUR_SETTLE = 512
SPUR_ACQUIRE = 2048
MONITOR_CYCLES = 8500
MONITOR_GAP = 64
LMS_STATE = 6
TRACK_STATE = 7
MONITOR_STATE = 8
FAIL_STATE = 10
SEGMENT = 256
SPUR_TAPS = 64
SPUR_LEAD = 4
TONE_AMPLITUDE = 0.5e-12
TONE_PERIOD = 60
NOISE_TRANSFER_REACH = 1.4

# Gain-count equivalents of a preset start (alpha = 688 / count in 1/32 LSB, beta = 10 alpha)
GAIN_COUNT_PER_HZ = 21504 / F_REF
ALPHA_COUNT = 688


def log(text):
    print(text, file=sys.stderr, flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# -----------------------------------------------------------------------------
# Sources and budget
# -----------------------------------------------------------------------------

def budget_module():
    try:
        import budget
    except ImportError:
        return None
    return budget


def noise_sources(spice_run, budget):
    if budget is None or not hasattr(budget, "measure_sources"):
        log("model: model/budget.py has no measure_sources; placeholder ring noise "
            f"({'-82' if spice_run.corner == 'ss' else '-84'} dBc/Hz at 1 MHz)")
        return fit.placeholder_sources(spice_run.corner), "placeholder"
    sources = budget.measure_sources(spice_run)
    if sources.get("ring_moved_points"):
        log(f"model: ring noise bias points {sources['ring_moved_points']} moved a quarter step later, "
            "where the device noise model had failed")
    return sources, "budget"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def fraction_target(n_int, fraction):
    code = math.floor(fraction * 65536 + 0.5)
    return (n_int + code / 65536) * F_REF, code / 65536


def first_state(record, state):
    rows = np.flatnonzero(record.trace["state"] == state)
    if len(rows) == 0:
        raise run_model.ModelError(f"{record.name}: the logic never reached state {state}; "
                                   f"last state {record.trace['state'][-1]}, cal_fail "
                                   f"{record.trace['cal_fail'][-1]}")
    return int(rows[0])


def frequency_windows(record, f_target, fraction):
    """Window starts and frequency errors in ppm over the whole run, from reset release."""
    window = figures.window_cycles(fraction) / F_REF
    starts, freqs = figures.window_frequencies(record.ring_edges, loop_runs.RESET, record.end, window)
    return starts, (freqs / f_target - 1) * 1e6


def lock_times(record, f_target, fraction):
    starts, ppm = frequency_windows(record, f_target, fraction)
    return figures.lock_times(starts, ppm, record.trace_times, record.trace["g"] / 256, record.trace["lock"],
                              loop_runs.RESET)


def noise_transfer(record, zero_skew, start_time, end_time):
    """Closed-loop transfer from the injected ring noise to the detector error, over a window."""
    noise = record.noise
    keep = (record.ckdtc >= start_time) & (record.ckdtc < end_time)
    times, errors = record.ckdtc[keep], record.skews[keep] - zero_skew
    drive = -figures.held_integral(noise["times"], noise["ring"], times)
    freqs, error_transfer, coherence = figures.cross_transfer(drive, errors, SEGMENT)
    closed = figures.smooth(np.abs(1 - error_transfer), 3)
    band = freqs <= 40e6
    f_3db, peaking = figures.bandwidth_peaking(freqs[band], closed[band])
    return f_3db, peaking, float(np.std(errors)), float(np.median(coherence[band])), freqs, closed


def high_run(folder, corner, logic, seed=SEED):
    registers = {"enable": 1, "n_int": 25, "frac": 0.6}
    return loop_runs.run(folder, "high", corner, registers, HIGH_CYCLES, seed=seed,
                         tone=(TONE_AMPLITUDE, TONE_PERIOD), logic=logic)


def calibrated_window(record):
    """Trace rows of the bandwidth window, from the calibration's first settled window to its next coarse step."""
    if "rho" not in record.trace:
        raise run_model.ModelError(f"{record.name}: the trace has no rho column to follow the calibration")
    track = record.trace["cycle"][first_state(record, TRACK_STATE)]
    return figures.settled_span(record.trace["cycle"], record.trace["rho"], record.trace["alpha"], track,
                                BANDWIDTH_CYCLES)


def model_kdco(corner, band):
    return (fit.ring_frequency_model(corner.ring, band, 768) - fit.ring_frequency_model(corner.ring, band, 256)) / 512


def preset_registers(corner, dtc, n_int, fraction):
    """Preset start at the fitted band and fine code, with the gains that the gain counts would set.

    The band search, FLL and gain counts are skipped. The acquire gears are
    kept, because the fit between its measured bands can be further off than
    the x1 gear's proportional step holds, and the LMS gears too, because at a
    slow fraction the LMS at its final step takes longer than the run to pull
    g from its preset.
    """
    f_target, _ = fraction_target(n_int, fraction)
    cb, fb = fit.band_for(corner.ring, f_target)
    count = max(1, round(model_kdco(corner, cb) * GAIN_COUNT_PER_HZ))
    alpha = max(1, round(ALPHA_COUNT / count))
    return {"enable": 1, "preset_start": 1, "n_int": n_int, "frac": fraction, "cb_preset": cb,
            "fbi_preset": fb, "g_preset": abs(1 / f_target / fit.dtc_slope(dtc)), "kdco_preset": count, "alpha": alpha / 32, "beta": 10 * alpha / 16384}


def low_run(folder, corner, logic, seed=SEED + 1):
    registers = {"enable": 1, "n_int": 19, "frac": 0.2}
    return loop_runs.run(folder, "low", corner, registers, COLD_START_CYCLES, seed=seed, logic=logic)


def monitor_run(folder, corner, logic, seed=SEED + 4):
    """Preset start straight into tracking at 6.4 GHz, then one monitor request.

    The monitor runs only on a request in tracking, and the register image is
    taken from reset on, so the gear and LMS timers are set to zero, which
    passes through acquisition at once, and the request follows after the gap.
    """
    f_target, _ = fraction_target(25, 0.6)
    cb, fb = fit.band_for(corner.ring, f_target)
    gain = abs(1 / f_target / fit.dtc_slope(corner.dtc))
    registers = {"enable": 1, "preset_start": 1, "n_int": 25, "frac": 0.6, "cb_preset": cb,
                 "fbi_preset": fb, "g_preset": gain, "gear_cycles": 0, "mu_cycles": 0}
    request = {"enable": 1, "preset_start": 1, "monitor": 1}
    return loop_runs.run(folder, "monitor", corner, registers, MONITOR_CYCLES, seed=seed,
                         later=request, gap=MONITOR_GAP, logic=logic)


def spur_run(folder, corner, dtc, n_int, seed, logic):
    """Preset start at n_int + 1/64 with the worst seed's DTC; the LMS calibrates g from its preset."""
    registers = preset_registers(corner, dtc, n_int, 1 / 64)
    return loop_runs.run(folder, f"spur{n_int}", corner, registers, SPUR_ACQUIRE + SPUR_SETTLE + SPUR_CYCLES + 64,
                         dtc=dtc, seed=seed, logic=logic)


def spur_window(record):
    """Start and whole patterns of the spur window: after calibration, or up to a calibration failure."""
    states = record.trace["state"]
    track = np.flatnonzero(states == TRACK_STATE)
    failed = np.flatnonzero(states == FAIL_STATE)
    if len(track) and not len(failed):
        start = record.trace_times[track[0]] + SPUR_SETTLE / F_REF
        end = record.wave["time"][-1]
    else:
        calibrating = np.flatnonzero((states == LMS_STATE) | (states == TRACK_STATE))
        if len(failed) == 0 or len(calibrating) == 0:
            raise run_model.ModelError(f"{record.name}: calibration neither ended nor failed")
        start, end = record.trace_times[calibrating[0]], record.trace_times[failed[0]]
        log(f"model: {record.name} failed calibration at {end * 1e6:.2f} us; "
            "its spur is read over the LMS run before the failure")
    start = loop_runs.FIRST_EDGE + math.ceil((start - loop_runs.FIRST_EDGE) * F_REF) / F_REF
    patterns = min(int((end - start) * F_REF // 64) - 1, SPUR_CYCLES // 64)
    if patterns < 4:
        raise run_model.ModelError(f"{record.name}: only {patterns} whole patterns to read the spur from")
    return start, patterns


def noise_drives(record, f_out, start, count):
    """The run's ring and time noise in output cycles at the reference edges that the spur fit reads."""
    at = start + np.arange(-SPUR_TAPS, count + SPUR_LEAD) / F_REF
    noise = record.noise
    ring = figures.held_integral(noise["times"], noise["ring"], at) * f_out
    held = np.clip(np.searchsorted(noise["times"], at, side="right") - 1, 0, len(noise["times"]) - 1)
    return [ring, noise["time"][held] * f_out]


def spur_figure(record, n_int):
    f_out, _ = fraction_target(n_int, 1 / 64)
    start, patterns = spur_window(record)
    count = patterns * 64
    at = start + np.arange(count) / F_REF
    if at[-1] + SPUR_LEAD / F_REF > record.wave["time"][-1]:
        raise figures.FigureError(f"{record.name}: the record ends before {patterns} patterns from "
                                  f"{start * 1e6:.3f} us")
    phase = np.interp(at, record.wave["time"], record.wave["v(cyc)"])
    drives = noise_drives(record, f_out, start, count)
    level = figures.line_dbc(figures.pattern_line(phase, 64, drives, SPUR_TAPS, SPUR_LEAD))
    gain = record.trace["g"][record.trace_times >= start] / 256
    drift = (gain.max() - gain.min()) / gain.mean() * 100
    return level, drift, gain.mean(), patterns


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def copy_logic(folder):
    """The shared library is copied once, so a rebuild during the bench cannot reach its runs."""
    shared = ROOT / "build" / "cosim" / "pll_ctrl_cosim.so"
    if not shared.is_file():
        raise run_model.ModelError(f"{shared} is missing; build the co-simulated logic first (make cosim)")
    logic = folder / "pll_ctrl_cosim.so"
    shutil.copyfile(shared, logic)
    return logic


def main():
    if os.environ.get("MODEL_LOCKSTATS"):
        return lockstats_main()
    if os.environ.get("MODEL_BIST"):
        return bist_main()
    started, wall = cpu_seconds(), time.time()
    spice_run = spicerun.Run.from_environment(ROOT)
    folder = spice_run.folder("model_runs")
    logic = copy_logic(folder)
    budget = budget_module()
    os.environ["OMP_NUM_THREADS"] = "1"
    breakdown, printed, missing = {}, {}, []
    seed = SEED + loop_runs.seed_offset(os.environ)

    def figure(name, compute, digits=3):
        try:
            value = compute()
        except (run_model.ModelError, fit.FitError, figures.FigureError, ValueError) as error:
            missing.append(name)
            log(f"model: no {name}: {error}")
            return None
        if digits is not None:
            printed[name] = f"{value:.{digits}f}"
        return value

    # The SoC's lock time, and each of its three parts alone
    def lock_figure(name, record, f_target, fraction):
        release = loop_runs.RESET
        figure(f"{name}_flag_us", lambda: (figures.flag_rise(record.trace_times, record.trace["lock"]) - release) * 1e6)

        def settled():
            starts, ppm = frequency_windows(record, f_target, fraction)
            return figures.settled_times(starts, ppm, record.trace_times, record.trace["g"] / 256)

        both = figure(f"{name}_ppm_us and {name}_g_us", settled, None)
        if both is not None:
            printed[f"{name}_ppm_us"] = f"{(both[0] - release) * 1e6:.3f}"
            printed[f"{name}_g_us"] = f"{(both[1] - release) * 1e6:.3f}"
        times = figure(f"{name}_us", lambda: lock_times(record, f_target, fraction), None)
        if times is not None:
            printed[f"{name}_us"] = f"{times.soc * 1e6:.3f}"
            log(f"model: {name}_us {times.soc * 1e6:.3f} set by the {times.latest} (flag {times.flag * 1e6:.3f}, "
                f"50 ppm {times.frequency * 1e6:.3f}, g {times.gain * 1e6:.3f} us)")

    # Block runs side by side: noise sources, detector and DTC on the pool while the ring points
    # run here, then the mismatch seeds; each model run starts as soon as what it needs is in.
    mark = cpu_seconds()
    records, failed_runs = {}, []
    worker_count = workers.bench_workers(WORKERS)
    log(f"model: {worker_count} workers")
    with ThreadPoolExecutor(worker_count) as pool:
        sources_job = pool.submit(noise_sources, spice_run, budget)
        fitted = loop_runs.CornerFit(spice_run, pool, log)
        f_high, frac_high = fraction_target(25, 0.6)
        gain_codes = abs(1 / f_high / fit.dtc_slope(fitted.dtc))
        # Each mismatch seed is a job of this pool, so the seeds take every worker that the
        # fit and the model runs leave free.
        seed_runs = fit.seed_jobs(spice_run, gain_codes, pool.submit)
        sources, source_kind = sources_job.result()
        (Path(spice_run.base) / "noise_sources.json").write_text(json.dumps(sources, indent=1, default=str))
        corner = fitted.corner(sources)
        sources.setdefault("dtc_lsb_s", abs(fit.dtc_slope(corner.dtc)))

        # The longest run first
        jobs = {
            "high": pool.submit(high_run, folder, corner, logic, seed),
            "low": pool.submit(low_run, folder, corner, logic, seed + 1),
            "monitor": pool.submit(monitor_run, folder, corner, logic, seed + 4),
        }
        screened = {mismatch: job.result() for mismatch, job in seed_runs.items()}
        worst, tone, tones, first_tones, table = fit.held_worst_seed(spice_run, screened, gain_codes, pool.submit)
        worst_dtc = fit.fit_dtc_with_prior(table[0], table[1] * 1e12, corner.dtc)
        log(f"model: worst DTC seed {worst}, 1/64 tone {tone * 1e15:.1f} fs with the code held "
            f"(seeds {', '.join(str(key) for key in tones)} held: {min(tones.values()) * 1e15:.1f} to "
            f"{max(tones.values()) * 1e15:.1f} fs; all seeds at the first edge: "
            f"{min(first_tones.values()) * 1e15:.1f} to {max(first_tones.values()) * 1e15:.1f} fs)")
        breakdown["block runs and fit"] = cpu_seconds() - mark
        jobs["spur20"] = pool.submit(spur_run, folder, corner, worst_dtc, 20, seed + 2, logic)
        jobs["spur25"] = pool.submit(spur_run, folder, corner, worst_dtc, 25, seed + 3, logic)
        for name in ("high", "low", "monitor", "spur20", "spur25"):
            try:
                records[name] = jobs[name].result()
            except run_model.ModelError as error:
                failed_runs.append(name)
                log(f"model: run {name} failed: {error}")
    model_cpu = sum(record.seconds for record in records.values())
    breakdown["model runs"] = model_cpu
    simulated_us = sum(record.end for record in records.values()) * 1e6
    for name, record in records.items():
        log(f"model: run {name}: {record.end * 1e6:.2f} us in {record.seconds / 60:.2f} CPU min, "
            f"{len(record.wave['time'])} points, "
            f"{len(record.wave['time']) / record.wave['v(cyc)'][-1]:.2f} a DCO cycle, "
            f"cal_fail {int(record.trace['cal_fail'][-1])}, last state {int(record.trace['state'][-1])}")
        if record.end < record.params["tstop"] * (1 - 1e-5):
            log(f"model: run {name} halted at {record.end * 1e6:.2f} of {record.params['tstop'] * 1e6:.2f} us, "
                f"{run_model.HALT_CYCLES} cycles after the logic entered its terminal FAIL state")

    # Cold start at 6.4 GHz, then the noisy bandwidth window once the gain calibration has settled
    high = records.get("high")
    if high is not None:
        lock_figure("lock_high", high, f_high, frac_high)

        def bandwidth():
            first, last = calibrated_window(high)
            start, end = high.trace_times[first], high.trace_times[last]
            alphas = high.trace["alpha"][first:last + 1] / 32
            betas = high.trace["beta"][first:last + 1] / 16384
            alpha, beta = float(np.mean(alphas)), float(np.mean(betas))
            kdco = model_kdco(corner, int(high.trace["cb"][first]))
            inside = (high.ckdtc >= start) & (high.ckdtc < end)
            sigma_t = figures.robust_sigma(high.skews[inside] - corner.zero_skew)
            f_3db, peaking = figures.linear_bandwidth(sigma_t, alpha * kdco, beta / alpha, f_high)
            log(f"model: gain calibration settled at {(start - loop_runs.RESET) * 1e6:.2f} us from reset "
                f"(cycle {high.trace['cycle'][first]}); window of {high.trace['cycle'][last] - high.trace['cycle'][first]} "
                f"cycles with alpha "
                f"{alphas.min():.3f} to {alphas.max():.3f} LSB, K_DCO {kdco / 1e6:.4f} MHz, detector error "
                f"{sigma_t * 1e12:.2f} ps rms")

            # The measured noise transfer checks the linearised loop over the same window.
            measured = noise_transfer(high, corner.zero_skew, start, end)
            ratio = measured[0] / f_3db
            log(f"model: noise transfer over the window: f_3dB {measured[0] / 1e6:.2f} MHz, peaking "
                f"{measured[1]:.2f} dB, median coherence {measured[3]:.2f}; linearised loop "
                f"{f_3db / 1e6:.2f} MHz, {peaking:.2f} dB")
            if not 1 / NOISE_TRANSFER_REACH <= ratio <= NOISE_TRANSFER_REACH:
                raise figures.FigureError(f"the measured noise transfer's f_3dB is {ratio:.2f} times the "
                                          "linearised loop's, outside the check's reach")
            if budget is not None and hasattr(budget, "jitter"):
                expected = budget.jitter(sources, alpha * kdco, beta / alpha, f_high)
                log(f"model: budget at the window's gain: f_3dB {expected['f_3db'] / 1e6:.2f} MHz, peaking "
                    f"{expected['peaking_db']:.2f} dB, sigma_t {expected['sigma_t'] * 1e12:.2f} ps")
            return f_3db, peaking, sigma_t, measured, start, end, alpha, beta, kdco

        bw = figure("bandwidth", bandwidth, None)
        if bw is not None:
            printed["bw_mhz"] = f"{bw[0] / 1e6:.3f}"
            printed["peaking_db"] = f"{bw[1]:.3f}"
            printed["sigma_t_ps"] = f"{bw[2] * 1e12:.3f}"
            printed["bw_noise_mhz"] = f"{bw[3][0] / 1e6:.3f}"
            printed["trim_settled_us"] = f"{(bw[4] - loop_runs.RESET) * 1e6:.3f}"

            def tone_check():
                start = loop_runs.FIRST_EDGE + math.ceil((bw[4] - loop_runs.FIRST_EDGE) * F_REF) / F_REF
                periods = int((bw[5] - start) * F_REF // TONE_PERIOD)
                gain = figures.tone_gain(high.wave["time"], high.wave["v(cyc)"], f_high, start, periods,
                                         TONE_PERIOD, TONE_AMPLITUDE, loop_runs.FIRST_EDGE)
                f_tone = F_REF / TONE_PERIOD
                linear = abs(figures.closed_loop([f_tone], bw[2], bw[6] * bw[8], bw[7] / bw[6], f_high)[0])
                log(f"model: tone check at {f_tone / 1e6:.3f} MHz over {periods} periods: "
                    f"{20 * math.log10(gain):.2f} dB from the tone, {20 * math.log10(linear):.2f} dB "
                    "from the linearised loop")
                return 20 * math.log10(gain) - 20 * math.log10(linear)

            figure("tone_check_db", tone_check)

    # Cold start at 4.8 GHz
    low = records.get("low")
    if low is not None:
        f_low, frac_low = fraction_target(19, 0.2)
        lock_figure("lock_low", low, f_low, frac_low)

    # Monitor on request, against short transistor runs in the same band
    monitor = records.get("monitor")
    if monitor is not None:

        def monitor_error():
            import pll_regs
            row = first_state(monitor, MONITOR_STATE)
            steps = monitor.trace["mon_step"][row:]
            done = np.flatnonzero(steps > 0)
            if len(done) == 0:
                raise run_model.ModelError("monitor: the logic gave no monitor step")
            monitor_hz = steps[done[0]] * pll_regs.MONITOR_STEP_HZ
            band = int(monitor.trace["cb"][row])
            # The fit's ring points are the same runs where it measured this band at these codes.
            mark = cpu_seconds()
            measured = {(cb, fb): f for cb, fb, f in corner.extra.get("ring_points", [])}
            bench_low = measured.get((band, 256)) or fit.ring_frequency(spice_run, band, 256, f_high)
            bench_high = measured.get((band, 768)) or fit.ring_frequency(spice_run, band, 768, f_high)
            breakdown["monitor reference runs"] = cpu_seconds() - mark
            log(f"model: monitor step {steps[done[0]]} in band {band}: {monitor_hz / 1e3:.2f} kHz a code "
                f"against {(bench_high - bench_low) / 512 / 1e3:.2f} kHz from the transistor ring")
            return figures.monitor_error_pct(monitor_hz, bench_low, bench_high)

        figure("monitor_err_pct", monitor_error)

    # Spurs with the worst seed's DTC
    levels = []
    for n_int in (20, 25):
        record = records.get(f"spur{n_int}")
        if record is None:
            continue
        result = figure(f"spur at {n_int} + 1/64", lambda: spur_figure(record, n_int), None)
        if result is not None:
            levels.append(result[0])
            log(f"model: spur at {n_int} + 1/64 {result[0]:.2f} dBc over {result[3]} patterns, "
                f"g {result[2]:.2f} codes, drift {result[1]:.2f} %")
    if len(levels) == 2:
        printed["spur_dbc"] = f"{max(levels):.3f}"
    else:
        missing.append("spur_dbc")

    # Calibrated gain, the budget and the hold
    # The calibrated gain is the mean over the bandwidth window, because the calibration
    # still wanders by single coarse steps after it, and the run's end where there is no window.
    if high is not None:
        if bw is not None:
            alpha, beta, kdco = bw[6], bw[7], bw[8]
        else:
            alpha = high.trace["alpha"][-1] / 32
            beta = high.trace["beta"][-1] / 16384
            kdco = model_kdco(corner, int(high.trace["cb"][-1]))
        printed["alpha_lsb"] = f"{alpha:.4f}"
        printed["kdco_mhz"] = f"{kdco / 1e6:.4f}"
        printed["alpha_kdco_mhz"] = f"{alpha * kdco / 1e6:.4f}"
        if budget is not None and hasattr(budget, "jitter") and alpha > 0:
            def random_jitter():
                result = budget.jitter(sources, alpha * kdco, beta / alpha, f_high)
                log(f"model: budget with this gain: f_3dB {result['f_3db'] / 1e6:.2f} MHz, peaking "
                    f"{result['peaking_db']:.2f} dB, sigma_t {result['sigma_t'] * 1e12:.2f} ps")
                return result["rj_s"] * 1e12

            figure("rj_ps", random_jitter, 4)
        else:
            missing.append("rj_ps")
            log("model: no rj_ps, because model/budget.py has no jitter function")
        figure("hold_err_ps", lambda: float(np.max(np.abs(high.skews[-32:] - corner.zero_skew))) * 1e12)

        def frequency_error():
            window = figures.window_cycles(frac_high) / F_REF
            start = high.trace_times[first_state(high, TRACK_STATE)]
            _, freqs = figures.window_frequencies(high.ring_edges, start, high.end, window)
            return abs(np.mean(freqs) / f_high - 1) * 1e6

        figure("freq_err_ppm", frequency_error)

    printed["dtc_worst_seed"] = f"{worst}"
    printed["noise_seed"] = f"{seed}"
    if model_cpu > 0:
        printed["us_per_cpu_minute"] = f"{simulated_us / (model_cpu / 60):.3f}"
    printed["cpu_minutes"] = f"{(cpu_seconds() - started) / 60:.2f}"
    log("model: CPU minutes by part: " + ", ".join(f"{name} {seconds / 60:.2f}" for name, seconds in breakdown.items())
        + f"; wall {(time.time() - wall) / 60:.1f} min; noise from the {source_kind}")
    for name, value in printed.items():
        print(f"{name} = {value}")
    if missing:
        log(f"model: not measured: {', '.join(missing)}")
    return 1 if failed_runs else 0


# -----------------------------------------------------------------------------
# Lock statistics (MODEL_LOCKSTATS=1, make lockstats)
# -----------------------------------------------------------------------------

class InlinePool:
    """Runs each job at once in the caller's thread, where one worker is all there is."""

    def submit(self, function, *args):
        job = Future()
        try:
            job.set_result(function(*args))
        except Exception as error:
            job.set_exception(error)
        return job


def logic_identity(library):
    """Commit of the RTL that the library was built from, as git gives it."""
    def git(*args):
        done = subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True, check=False)
        if done.returncode != 0:
            raise run_model.ModelError(f"git {' '.join(args)} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    sources = ["rtl", "tb/cosim/pll_ctrl_cosim.sv", "tb/build_cosim.sh"]
    return {"head": git("rev-parse", "HEAD"), "rtl_commit": git("log", "-1", "--format=%H", "--", *sources),
            "rtl_changed": bool(git("status", "--porcelain", "--", *sources)),
            "library_sha256": hashlib.sha256(Path(library).read_bytes()).hexdigest()}


def lockstats_run(folder, corner, plan, logic, ramp=0.0):
    shifted = dataclasses.replace(corner, zero_skew=corner.zero_skew + plan.zero_shift_ps * 1e-12)
    registers = {"enable": 1, "n_int": plan.n_int, "frac": plan.fraction}
    tone = (TONE_AMPLITUDE, TONE_PERIOD) if plan.tone else None
    record = loop_runs.run(folder, plan.name, shifted, registers, plan.cycles, seed=plan.seed, tone=tone, logic=logic,
                           ramp=ramp)
    f_target, fraction = fraction_target(plan.n_int, plan.fraction)
    starts, ppm = frequency_windows(record, f_target, fraction)
    entry = lockstats.entry(plan, record.trace_times, record.trace["state"], record.trace["lock"],
                            record.trace["g"] / 256, starts, ppm, loop_runs.RESET)
    return entry, record.seconds, record.end


def fit_alone(spice_run, budget, workers):
    """The corner's fit and noise sources without the mismatch seeds, for the runs that need no spur."""
    # The pool is one worker short, because the ring points run in this thread beside it
    with (ThreadPoolExecutor(workers - 1) if workers > 1 else contextlib.nullcontext(InlinePool())) as pool:
        sources_job = pool.submit(noise_sources, spice_run, budget)
        fitted = loop_runs.CornerFit(spice_run, pool, log)
        sources, source_kind = sources_job.result()
        return fitted.corner(sources), source_kind


def side_setup(folder_name):
    """Run folder, logic copy and its identity, and the budget module of a make-target mode."""
    spice_run = spicerun.Run.from_environment(ROOT)
    folder = spice_run.folder(folder_name)
    logic = copy_logic(folder)
    os.environ["OMP_NUM_THREADS"] = "1"
    return spice_run, folder, logic, logic_identity(logic), budget_module()


def lockstats_main():
    started, wall = cpu_seconds(), time.time()
    seed_count, workers = lockstats.settings(os.environ)
    ramp = lockstats.ramp_setting(os.environ)
    spice_run, folder, logic, identity, budget = side_setup("lockstats_runs")

    corner, source_kind = fit_alone(spice_run, budget, workers)
    fit_minutes = (cpu_seconds() - started) / 60
    log(f"model: lockstats at {corner.name}, {seed_count} seeds, {workers} workers; fit and block runs "
        f"{fit_minutes:.2f} CPU min, noise from the {source_kind}"
        + (f", warming ramp {ramp:+.1f} ppm/us" if ramp else ""))

    # Cold starts, the longest first
    plans = lockstats.plan(corner.name, seed_count, SEED)
    runs, failed, model_seconds, simulated = [], [], 0.0, 0.0
    with ThreadPoolExecutor(workers) as pool:
        jobs = {pool.submit(lockstats_run, folder, corner, plan, logic, ramp): plan for plan in plans}
        for job in as_completed(jobs):
            plan = jobs[job]
            try:
                entry, seconds, stop = job.result()
            except (run_model.ModelError, figures.FigureError) as error:
                failed.append(plan.name)
                runs.append({"name": plan.name, "failed": str(error)})
                log(f"model: run {plan.name} failed: {error}")
                continue
            runs.append(entry)
            model_seconds += seconds
            simulated += stop
            log(f"model: run {plan.name}: flag {lockstats.number(entry['flag_us'], 'us')}, 50 ppm "
                f"{lockstats.number(entry['ppm_us'], 'us')}, g {lockstats.number(entry['g_us'], 'us')}, SoC "
                f"{lockstats.number(entry['soc_us'], 'us')} in {seconds / 60:.2f} CPU min")
            if plan.zero_shift_ps:
                changes = ([(when, "state", lockstats.state_name(before), lockstats.state_name(after))
                            for when, before, after in entry["states"]]
                           + [(when, "lock", before, after) for when, before, after in entry["flags"]])
                for when, signal, before, after in sorted(changes, key=lambda change: change[0]):
                    log(f"model: {plan.name} {when:9.3f} us  {signal:<5} {before} -> {after}")
    runs.sort(key=lambda run: [plan.name for plan in plans].index(run["name"]))

    cpu_minutes = (cpu_seconds() - started) / 60
    record = {"corner": corner.name, "logic": identity, "seed_count": seed_count, "workers": workers,
              "fit": {"zero_skew_ps": corner.zero_skew * 1e12, "divb_lead_ps": -corner.divider_skew * 1e12,
                      "noise": source_kind},
              "cpu_minutes": cpu_minutes, "runs": runs}
    if ramp:
        record["ramp_ppm_us"] = ramp
    (Path(spice_run.base) / "lockstats.json").write_text(json.dumps(record, indent=1))
    if failed:
        log(f"model: lockstats runs failed: {', '.join(failed)}")
        return 1

    # Worst and median of each end
    for end, _, _ in lockstats.ENDS:
        seeds = lockstats.seed_runs(record, end)
        last, middle = lockstats.worst(seeds), lockstats.median(seeds)
        if last["soc_us"] is not None:
            print(f"lock_{end}_worst_us = {last['soc_us']:.3f}")
        if middle is not None:
            print(f"lock_{end}_median_us = {middle:.3f}")
        log(f"model: lockstats {end}: worst {lockstats.number(last['soc_us'], 'us')} (seed {last['seed']}), "
            f"median {lockstats.number(middle, 'us')} over {len(seeds)} seeds")
    for run in runs:
        if run["zero_shift_ps"] and run["soc_us"] is not None:
            side = "minus" if run["zero_shift_ps"] < 0 else "plus"
            print(f"lock_zero_{side}_us = {run['soc_us']:.3f}")
    if model_seconds > 0:
        print(f"us_per_cpu_minute = {simulated * 1e6 / (model_seconds / 60):.3f}")
    print(f"cpu_minutes = {cpu_minutes:.2f}")
    log(f"model: wall {(time.time() - wall) / 60:.1f} min")
    return 0


# -----------------------------------------------------------------------------
# Monitor self-test (MODEL_BIST=1, make bist)
# -----------------------------------------------------------------------------

# From the preset start lock rises near cycle 1,000, in the LMS gears. The request comes
# well after that, and the run then holds the monitor, a relock allowance and the window of
# g after the relock.
BIST_REQUEST = 5000
BIST_MONITOR_CYCLES = 8210
BIST_RELOCK_ALLOWANCE = 2048
BIST_CYCLES = BIST_REQUEST + BIST_MONITOR_CYCLES + BIST_RELOCK_ALLOWANCE + bist.AFTER_CYCLES
BIST_SEED = SEED + 4


def bist_plan(corner):
    """Registers of the self-test: the spur runs' preset start, then the request from edge BIST_REQUEST."""
    import pll_regs
    start = preset_registers(corner, corner.dtc, 25, 0.6)
    request = {"enable": 1, "preset_start": 1, "monitor": 1}
    used = len(pll_regs.register_writes(start)) + len(pll_regs.register_writes(request))
    plan = {"name": "bist", "cycles": BIST_CYCLES, "seed": BIST_SEED, "n_int": 25, "fraction": 0.6,
            "band_preset": int(start["cb_preset"]), "fine_preset": float(start["fbi_preset"]), "writes": used,
            "later_edge": BIST_REQUEST}
    return start, request, plan


def bist_run(folder, corner, start, request, plan, logic):
    """loop_runs.run with the request held back to the plan's edge."""
    folder = Path(folder) / plan["name"]
    run_model.prepare(folder, logic)
    stop = run_model.stop_time(loop_runs.FIRST_EDGE + (plan["cycles"] + 1) / F_REF)
    params = loop_runs.deck_params(corner, corner.dtc, stop)
    loop_runs.write_noise(folder, corner, plan["cycles"], plan["seed"])
    run_model.write_registers(folder, start, later=request, at=plan["later_edge"])
    wave, seconds = run_model.simulate(folder, plan["name"], params)
    trace = run_model.read_trace(folder / f"{plan['name']}.pll_trace.csv", ("cycle", "state", "cb", "g", "lock",
                                                                            "mon_step"))
    return folder, trace, seconds, float(wave["time"][-1])


def bist_main():
    started, wall = cpu_seconds(), time.time()
    worker_count = bist.workers(os.environ)
    spice_run, folder, logic, identity, budget = side_setup("bist_runs")

    corner, source_kind = fit_alone(spice_run, budget, worker_count)
    log(f"model: self-test at {corner.name}, {worker_count} workers; fit and block runs "
        f"{(cpu_seconds() - started) / 60:.2f} CPU min, noise from the {source_kind}")

    start, request, plan = bist_plan(corner)
    f_high, _ = fraction_target(25, 0.6)
    measured = {(cb, fb): frequency for cb, fb, frequency in corner.extra.get("ring_points", [])}

    # Transistor ring at the monitor's codes, from the fit's points where it ran them
    def reference(band):
        try:
            pair = []
            for code in bist.MONITOR_CODES:
                if (band, code) not in measured:
                    log(f"model: transistor ring at band {band}, fine code {code} for the self-test's reference")
                    measured[(band, code)] = fit.ring_frequency(spice_run, band, code, f_high)
                pair.append(measured[(band, code)])
        except (fit.FitError, spicerun.SimulationError) as error:
            raise bist.BistError(f"no transistor ring frequency in band {band}: {error}") from None
        return pair

    try:
        run_folder, trace, seconds, end = bist_run(folder, corner, start, request, plan, logic)
        writes = bist.image_writes(run_folder / "pll_regs.mem")
        figures_read, extra, reasons = bist.measure(trace, writes, reference)
        log(f"model: run bist: {end * 1e6:.2f} us in {seconds / 60:.2f} CPU min, last state {trace['state'][-1]}")
    except (run_model.ModelError, bist.BistError) as error:
        figures_read = {name: None for name in bist.FIGURES}
        extra, reasons = bist.empty_extra(), [f"run: {error}"]
    failures = bist.verdict(figures_read, reasons)

    cpu_minutes = (cpu_seconds() - started) / 60
    result = {"corner": corner.name, "logic": identity, "workers": worker_count, "run": plan,
              "fit": {"zero_skew_ps": corner.zero_skew * 1e12, "divb_lead_ps": -corner.divider_skew * 1e12,
                      "noise": source_kind},
              "figures": figures_read, "extra": extra, "failures": failures, "cpu_minutes": cpu_minutes}
    (Path(spice_run.base) / "bist.json").write_text(json.dumps(result, indent=1))
    for reason in failures:
        log(f"model: self-test failed: {reason}")

    for name, value in figures_read.items():
        if value is not None:
            print(f"bist_{name} = {int(value) if isinstance(value, bool) else f'{value:.4f}'}")
    print(f"cpu_minutes = {cpu_minutes:.2f}")
    log(f"model: wall {(time.time() - wall) / 60:.1f} min")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (run_model.ModelError, fit.FitError, figures.FigureError, spicerun.SimulationError,
            lockstats.LockstatsError, bist.BistError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
