#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# loop.py  Closed loop at one corner, settling and transistor runs
# -----------------------------------------------------------------------------
"""Runs the loop's settling run and its transistor run, compares the model, prints the figures.

Started by signoff as a command bench (or by `make loop CORNER=..`, which calls
`signoff sim`); reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR.
"""

import math
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb" / "cosim"))
import fit as fitting  # noqa: E402
import loop_runs  # noqa: E402
import loop_settle  # noqa: E402
import measure  # noqa: E402
import pll_regs  # noqa: E402
import spicerun  # noqa: E402
import workers  # noqa: E402

F_REF = 250e6

# Operating point
N_INT, FRAC = 25, 0.6
PATTERN_CYCLES = 5
PHASE_STEP = 20e-12

# Loop settings
# The runs hold a x4 gear throughout: alpha and beta are written at four times
# their calibrated values and the acquire gears are skipped. The logic's acquire
# gears last 64 cycles each, so a run through them to x1 would take some 120
# cycles, while at x1 alone the 20 ps step takes some 130 cycles to slew in.
ALPHA_KDCO = 0.25e6
BETA_PER_ALPHA = 2 * math.pi * (0.75e6) / F_REF
TEST_GEAR = 4
MU = 16
HOLD_CYCLES = 32
RUN_CYCLES = 64
TRANSISTOR_CYCLES = 10
SETTLE_PS = 8.0
SIGN_MARGIN = 0.5e-12
TRANSISTOR_SIGN_MARGIN = 1.0e-12

# Start-up
# The register writes are clocked by a 1 GHz burst of the reference, which saves
# some 30 ns of simulated ring a run. The last two writes and everything after
# them run at 250 MHz.
RESET_NS = 1.0
FIRST_EDGE_NS = 2.0
BURST_NS = 1.0
TRAIN_GAP_NS = 3.0
FINE_WRITE_CYCLE = 3
HELD_CYCLES = 6
DIVB_REACH = 50e-12
BB_SAMPLE_NS = 3.0
PROGRAM_SAMPLE = 20e-12

# Time step
# A corner listed here takes its own count of time steps a DCO period in place
# of spicerun's 50. None needs one since the detector's inner nodes carry
# capacitors (doc/fail-loop-ff-divb-rise.md).
STEPS = {}

# Detector and DTC runs beside the ring points, then the transistor and settling runs,
# at most three at a time
WORKERS = 3


# -----------------------------------------------------------------------------
# Logic set-up
# -----------------------------------------------------------------------------

def cosim_library(folder):
    """The shared logic library, copied into the run folder so a rebuild cannot disturb the run."""
    path = ROOT / "build" / "cosim" / "pll_ctrl_cosim.so"
    if not path.exists():
        raise SystemExit(f"loop: {path} is missing; run 'make cosim' first")
    copy = folder / "pll_ctrl_cosim.so"
    shutil.copy2(path, copy)
    return copy


def register_fields(preset, hold):
    cb, fbi, g, alpha, beta = preset
    fields = {
        "enable": 1, "preset_start": 1, "hold": int(hold), "trim_enable": 0,
        "n_int": N_INT, "frac": FRAC, "cb_preset": cb, "fbi_preset": fbi, "g_preset": g,
        "alpha": alpha, "beta": beta, "mu": MU, "mu_start": MU, "mu_cycles": 0,
        "gear_top": 0, "gear_cycles": 0,
    }

    # Fields at their reset codes are left out, because each write costs a reference cycle.
    return {name: value for name, value in fields.items()
            if name in ("enable", "preset_start", "hold")
            or pll_regs.FIELDS[name].code(value) != pll_regs.FIELDS[name].reset}


def logic_lines(folder):
    """The control logic in d_cosim, its outputs through 1 kOhm onto the code pins."""
    outputs = spicerun.CORE_PINS
    # d_cosim takes vector bits most significant first
    digital = " ".join(f"{name}_d" for name in reversed(outputs))
    analog = " ".join(f"{name}_l" for name in reversed(outputs))
    links = "\n".join(f"rl_{name} {name}_l {name} {{1k*kres}}" for name in outputs)
    return f"""* control logic
vrst rst 0 pwl(0 {{vdd}} {RESET_NS}n {{vdd}} {RESET_NS + 0.02}n 0)
aadc [div bb rst ckr] [div_d bb_d rst_d ckr_d] adc_logic
adut [div_d bb_d rst_d ckr_d] [halt_d {digital}] ctrl
adac [{digital}] [{analog}] dac_logic
{links}
.model adc_logic adc_bridge(in_low={{0.45*vdd}} in_high={{0.55*vdd}} rise_delay=1e-12 fall_delay=1e-12)
.model dac_logic dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1e-15
+ t_rise=20e-12 t_fall=20e-12)
.model ctrl d_cosim simulation="{cosim_library(folder)}" delay=10p
"""


class Timeline:
    """Reference edges of a run: a 1 GHz burst for the register writes, then 250 MHz.

    With n writes, enable lands on ckr edge n and the modulator runs from edge n + 2.
    Edge e is the ckr edge of reference cycle e - 1. The burst stays at fixed times and only
    the 250 MHz train moves with the shift, so the DCO codes are written at the same instants
    in every run and the ring reaches the modulator start with the same phase.
    """

    def __init__(self, writes, shift_ns):
        self.writes = writes
        self.burst = max(0, writes - 2)
        self.shift = shift_ns
        self.first_record = writes + 3

    def start_ns(self, cycle):
        if cycle < self.burst:
            return FIRST_EDGE_NS + cycle * BURST_NS
        return FIRST_EDGE_NS + self.burst * BURST_NS + TRAIN_GAP_NS + self.shift + (cycle - self.burst) * 4.0

    def period_ns(self, cycle):
        return BURST_NS if cycle < self.burst else 4.0

    def source(self, cycles):
        points = ["0 0"]
        for cycle in range(cycles):
            start, period = self.start_ns(cycle), self.period_ns(cycle)
            points += [f"{start:.6f}n 0", f"{start + 0.1:.6f}n {{vdd}}",
                       f"{start + period / 2:.6f}n {{vdd}}", f"{start + period / 2 + 0.1:.6f}n 0"]
        return "vref refsrc 0 pwl(" + " ".join(points) + ")"


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

class TransistorDecks:
    """The corner's whole transistor core with the logic."""

    name, folder_name = "transistor", "transistor"
    ckdtc, divb = "v(xcore.ckdtc)", "v(xcore.divb)"

    def __init__(self, run, period):
        self.run, self.period = run, period

    def deck(self, folder, timeline, cycles):
        run = self.run
        tstep = self.period / run.steps_per_period
        stop_ns = timeline.start_ns(cycles) + 0.5
        programs = " ".join(f"v(p{i})" for i in range(4))
        vectors = f"v(refin) v(xcore.ckdtc) v(div) v(xcore.divb) v(ckout) v(bb) i(vsup) {programs}"
        deck = run.core_deck(f"closed loop at {run.corner}", FIRST_EDGE_NS, reference=timeline.source(cycles + 1))
        return deck + f"""
{logic_lines(folder)}
{spicerun.DCO_START}
{spicerun.transient(tstep, f"{stop_ns:.4f}n", vectors)}.end
"""

    def dco_edges(self, wave):
        return edges(wave, "v(ckout)", self.run.vdd / 2)


class SettleDecks:
    """Fitted ring and XSPICE divider with the transistor receiver, DTC and detector."""

    name, folder_name = "settling", "settle"
    ckdtc, divb = "v(ckdtc)", "v(divb)"

    def __init__(self, run, corner, period, osdi_folder, steps):
        self.run, self.corner, self.period = run, corner, period
        self.osdi, self.steps = osdi_folder, steps

    def deck(self, folder, timeline, cycles):
        loop_settle.copy_osdi(self.osdi, folder)
        stop_ns = timeline.start_ns(cycles) + 0.5
        return loop_settle.settle_deck(self.run, self.corner, f"settling run at {self.run.corner}",
                                       timeline.source(cycles + 1), logic_lines(folder), stop_ns,
                                       self.period / self.steps)

    def dco_edges(self, wave):
        return loop_runs.run_model.ring_edges(wave["time"], wave["v(cyc)"])


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def edges(wave, name, level, after=None):
    found = measure.crossings(wave["time"], wave[name], level, "rise")
    return found if after is None else found[found >= after]


def divider_edges(wave, vdd, after, divb):
    """Divider edges as the detector sees them, midway between div rising and divb falling.

    divb falls a few picoseconds after div rises, through divsync's inverter, so div - divb
    crosses zero between the two. The detector bench takes its zero point with the same
    definition.
    """
    falling = measure.crossings(wave["time"], wave[divb], vdd / 2, "fall")
    return measure.pair_edges(edges(wave, "v(div)", vdd / 2, after), falling[falling >= after - DIVB_REACH],
                              DIVB_REACH)


def detector_record(wave, vdd, timeline, last_cycle, decks, follow=False):
    """Reference edges of the record cycles, their detector skews and bb decisions."""
    ref = edges(wave, "v(refin)", vdd / 2)
    expected = timeline.start_ns(last_cycle) * 1e-9
    if len(ref) < last_cycle + 1 or abs(ref[last_cycle] - expected) > 0.2e-9:
        raise spicerun.SimulationError(f"reference edge {last_cycle} is missing or misplaced")
    ref = ref[timeline.first_record:last_cycle]
    skews = measure.detector_skews(edges(wave, decks.ckdtc, vdd / 2, ref[0] - 1e-9),
                                   divider_edges(wave, vdd, ref[0] - 2e-9, decks.divb), ref, follow)
    bits = measure.sample_bits(wave["time"], wave["v(bb)"], ref + BB_SAMPLE_NS * 1e-9, vdd)
    return ref, skews, bits


def write_lock_record(path, first_cycle, ref, skews, bits, zero_skew):
    with open(path, "w") as handle:
        handle.write("cycle,ref_cycle,t_ref_ns,skew_ps,error_ps,bb\n")
        for index, (edge, skew, bit) in enumerate(zip(ref, skews, bits)):
            handle.write(f"{index},{first_cycle + index},{edge * 1e9:.6f},{skew * 1e12:.4f},"
                         f"{(skew - zero_skew) * 1e12:.4f},{bit}\n")


# -----------------------------------------------------------------------------
# Count and correction checks
# -----------------------------------------------------------------------------

def division_counts(div_rises, dco_rises, ckdtc, reach):
    """DCO rising edges between the divider edge of each cycle and the next divider edge.

    ckdtc holds one detector clock edge a cycle; the divider edge nearest it (within reach)
    opens the cycle's division. Returns the counts and the opening edges.
    """
    div = np.asarray(div_rises, dtype=float)
    dco = np.asarray(dco_rises, dtype=float)
    ckdtc = np.asarray(ckdtc, dtype=float)
    if len(ckdtc) == 0 or len(div) < 2 or len(dco) < 2:
        raise measure.MeasureError("too few edges to count a division")
    if np.any(np.diff(div) <= 0) or np.any(np.diff(dco) <= 0) or not np.all(np.isfinite(ckdtc)):
        raise measure.MeasureError("edge times must rise and be finite")
    counts, opening = [], []
    for edge in ckdtc:
        index = int(np.argmin(np.abs(div - edge)))
        if abs(div[index] - edge) > reach:
            raise measure.MeasureError(f"no divider edge within {reach * 1e12:.0f} ps of {edge:.6e} s")
        if index + 1 >= len(div):
            raise measure.MeasureError(f"the division opened at {div[index]:.6e} s has no closing edge")
        if dco[0] > div[index] or dco[-1] < div[index + 1]:
            raise measure.MeasureError(f"the DCO record does not cover the division at {div[index]:.6e} s")
        counts.append(int(np.count_nonzero((dco >= div[index]) & (dco < div[index + 1]))))
        opening.append(div[index])
    return np.array(counts), np.array(opening)


def programs_at(t, levels, times, vdd):
    """Program word p (p0 first in levels) read just before each time, as 16 + p moduli."""
    bits = [measure.sample_bits(t, level, np.asarray(times) - PROGRAM_SAMPLE, vdd) for level in levels]
    return 16 + sum(bit << index for index, bit in enumerate(bits))


def count_errors(counts, moduli):
    counts, moduli = np.asarray(counts), np.asarray(moduli)
    if counts.shape != moduli.shape or len(counts) == 0:
        raise measure.MeasureError(f"{len(counts)} counts against {len(moduli)} moduli")
    return int(np.count_nonzero(counts != moduli))


def pattern_fall_ps(skews_s, zero_skew_s, pattern):
    """Mean error over the first pattern less that over the last, in ps; positive when it falls."""
    errors = np.asarray(skews_s, dtype=float) - zero_skew_s
    if len(errors) < 2 * pattern or not np.all(np.isfinite(errors)):
        raise measure.MeasureError(f"{len(errors)} cycles, {2 * pattern} needed")
    return float(np.mean(errors[:pattern]) - np.mean(errors[-pattern:])) * 1e12


def least_fall_ps(alpha, kdco, f_target, pattern):
    """Half the fall that the proportional path alone gives over the cycles between two patterns."""
    return 0.5 * pattern * TEST_GEAR * alpha * kdco / f_target / F_REF * 1e12


# -----------------------------------------------------------------------------
# Presets
# -----------------------------------------------------------------------------

def pattern_residues():
    code = pll_regs.FIELDS["frac"].code(FRAC)
    return np.array([(cycle * code) % 65536 / 65536 for cycle in range(PATTERN_CYCLES)])


def dtc_preset(corner, period, log):
    """DTC gain at the loop's codes from the corner's short DTC table: the g that keeps the skew flat."""
    codes, delays = corner.extra["dtc_table"]
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float) * 1e-12
    g_line = period / ((delays[-1] - delays[0]) / (codes[-1] - codes[0]))
    g, ripple = measure.pattern_gain(codes, delays, period, pattern_residues(), 0.9 * g_line, 1.1 * g_line)
    log(f"loop: DTC gain {g:.2f} codes at the loop's codes ({g_line:.2f} from the end codes), "
        f"pattern ripple {ripple * 1e12:.3f} ps interpolated from {len(codes)} codes")
    return g


def ring_preset(corner, f_target):
    """Band and fine code of the fitted ring at the target, and its fine gain there."""
    cb, fb = fitting.band_for(corner.ring, f_target)
    kdco = (fitting.ring_frequency_model(corner.ring, cb, fb + 8)
            - fitting.ring_frequency_model(corner.ring, cb, fb - 8)) / 16
    if not kdco > 0:
        raise spicerun.SimulationError(f"the fitted ring falls with the fine code in band {cb}")
    return cb, float(fb), float(kdco)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def held_run(run, decks, preset, kdco, zero_skew, log):
    """One held run that sets the shift of the 250 MHz train and the integral preset.

    The held logic runs the modulator, the DTC code and the divider program with the filter at
    its preset, so the skew that it shows is the skew that the loop starts from. A later
    train delays the detector clock, so the skew falls by as much, and the preset is
    corrected by the frequency that the run shows with the loop's own activity.
    """
    period = decks.period
    folder = run.folder(f"{decks.folder_name}_held")
    writes = pll_regs.write_image(folder / "pll_regs.mem", register_fields(preset, hold=True))
    timeline = Timeline(len(writes), 0.0)
    last = timeline.first_record + HELD_CYCLES
    wave = run.simulate(folder, decks.deck(folder, timeline, last + 1), "held")
    # The held skew can lie anywhere in the reference period, half a period included.
    ref, skews, _ = detector_record(wave, run.vdd, timeline, last, decks, follow=True)
    # The held run does not depend on the detector's zero point, so a zero point still being
    # measured is waited for only here.
    zero_skew = zero_skew() if callable(zero_skew) else zero_skew
    # The window is whole reference periods from the first recorded edge, because the measured
    # last edge can fall a few femtoseconds short of a whole pattern.
    t_end = ref[0] + (len(ref) - 1) / F_REF
    ppm = measure.freq_error_ppm(decks.dco_edges(wave), ref[0], t_end, 1 / period, PATTERN_CYCLES, F_REF)

    # The corrected preset slows or speeds the ring from the fine-code write on, which
    # moves the first recorded skew by ppm times that time.
    since_write = (timeline.start_ns(timeline.first_record) - timeline.start_ns(FINE_WRITE_CYCLE)) * 1e-9
    error = skews[0] + ppm * 1e-6 * since_write - zero_skew - PHASE_STEP
    log(f"loop: {decks.name} held run: {len(writes)} writes, skews {np.round(skews * 1e12, 2).tolist()} ps, "
        f"off by {error * 1e12:.2f} ps and {ppm:.1f} ppm")

    # The train moves by the error itself, never by a wrapped period. A move of a whole
    # period carries the ckr edges past a divider edge, so the program word lands one
    # division cycle off and the modulator pattern no longer matches the DTC code.
    shift = error * 1e9
    if shift < 0.5 - TRAIN_GAP_NS:
        raise spicerun.SimulationError(f"the {decks.name} held skew is {error * 1e12:.0f} ps off, "
                                       f"beyond the reach of the train")
    cb, fbi, *rest = preset
    return shift, (cb, fbi - ppm * 1e-6 / (period * kdco), *rest), ppm


def loop_run(run, decks, preset, kdco, zero_skew, cycles, log):
    """Held run, then the loop from the 20 ps step; returns the wave, the record and the timeline."""
    shift, preset, preset_ppm = held_run(run, decks, preset, kdco, zero_skew, log)
    zero_skew = zero_skew() if callable(zero_skew) else zero_skew
    folder = run.folder(decks.folder_name)
    writes = pll_regs.write_image(folder / "pll_regs.mem", register_fields(preset, hold=False))
    timeline = Timeline(len(writes), shift)
    last = timeline.first_record + cycles
    wave = run.simulate(folder, decks.deck(folder, timeline, last + 1), "loop")
    ref, skews, bits = detector_record(wave, run.vdd, timeline, last, decks)
    write_lock_record(folder / "lock_record.csv", timeline.first_record, ref, skews, bits, zero_skew)
    return wave, ref, skews, bits, preset, preset_ppm


def settling_run(run, corner, preset, kdco, f_target, log):
    """Detector zero with the settling drive, held run and 64-cycle run of the settling deck."""
    period = 1 / f_target
    steps = run.steps_per_period
    osdi = loop_settle.prepare(run.folder("settle_ring"))
    code = loop_settle.middle_code(preset[2])
    zero, bracket, _ = loop_settle.detector_zero(run, "settle_zero", code, corner.zero_skew,
                                                    -corner.divider_skew, period / steps, log)
    decks = SettleDecks(run, corner, period, osdi, steps)
    wave, ref, skews, bits, preset, preset_ppm = loop_run(run, decks, preset, kdco, zero, RUN_CYCLES, log)

    hold_bits = bits[-HOLD_CYCLES:]
    t_hold, t_end = ref[-HOLD_CYCLES], wave["time"][-1]
    ppm = measure.freq_error_ppm(decks.dco_edges(wave), t_hold, t_end, f_target, PATTERN_CYCLES, F_REF)
    settle = measure.settle_cycle(skews, zero, SETTLE_PS * 1e-12, HOLD_CYCLES)
    figures = {
        "step_ps": (skews[0] - zero) * 1e12,
        "hold_err_ps": measure.hold_error_ps(skews, zero, HOLD_CYCLES),
        "hold_mean_ps": measure.hold_mean_ps(skews, zero, HOLD_CYCLES),
        "hold_ripple_ps": measure.pattern_amplitude_ps(skews, zero, HOLD_CYCLES, PATTERN_CYCLES),
        "bb_ones_pct": measure.ones_pct(hold_bits),
        "bb_sign_errors": measure.sign_disagreements(skews[-HOLD_CYCLES:], zero, hold_bits, SIGN_MARGIN),
        "freq_err_ppm": abs(ppm),
        "freq_err_signed_ppm": ppm,
        "preset_err_ppm": preset_ppm,
        "settle_cycles": settle if settle is not None else -1,
        "settle_zero_ps": zero * 1e12,
        "settle_zero_bracket_ps": bracket * 1e12,
        "settle_zero_shift_ps": (zero - corner.zero_skew) * 1e12,
        "settle_steps": steps,
    }
    return figures, hold_bits


def transistor_run(run, zero_of, preset, kdco, f_target, log):
    """Ten cycles of the whole transistor core from lock with the 20 ps step: count and correction.

    zero_of gives the detector's zero skew; it is called once the held run has ended.
    """
    decks = TransistorDecks(run, 1 / f_target)
    wave, ref, skews, bits, preset, preset_ppm = loop_run(run, decks, preset, kdco, zero_of, TRANSISTOR_CYCLES,
                                                          log)
    zero = zero_of()

    ckdtc = edges(wave, decks.ckdtc, run.vdd / 2, ref[0] - 1e-9)
    ckdtc = ckdtc[ckdtc < ref[-1] + 4e-9]
    counts, opening = division_counts(edges(wave, "v(div)", run.vdd / 2), decks.dco_edges(wave), ckdtc,
                                      0.5e-9)
    moduli = programs_at(wave["time"], [wave[f"v(p{i})"] for i in range(4)], opening, run.vdd)
    errors = (skews - zero) * 1e12
    fall = pattern_fall_ps(skews, zero, PATTERN_CYCLES)
    least = least_fall_ps(preset[3] / TEST_GEAR, kdco, f_target, PATTERN_CYCLES)
    log(f"loop: transistor run: counts {counts.tolist()} against moduli {moduli.tolist()}, "
        f"errors {np.round(errors, 2).tolist()} ps, bb {bits.tolist()}")
    figures = {
        "tr_step_ps": errors[0],
        "tr_err_first_ps": errors[0],
        "tr_err_last_ps": errors[-1],
        "tr_fall_ps": fall,
        "tr_least_fall_ps": least,
        "tr_count_errors": count_errors(counts, moduli),
        "tr_sign_errors": measure.sign_disagreements(skews, zero, bits, TRANSISTOR_SIGN_MARGIN),
        "tr_preset_err_ppm": preset_ppm,
        "power_mw": measure.average_power_mw(wave["time"], wave["i(vsup)"], run.vdd, ref[0], wave["time"][-1]),
    }
    return figures


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

FORMATS = {"bb_ones_pct": ".1f", "preset_err_ppm": ".1f", "tr_preset_err_ppm": ".1f", "freq_err_ppm": ".2f",
           "freq_err_signed_ppm": ".2f", "bb_sign_errors": "d", "settle_cycles": "d",
           "tr_count_errors": "d", "tr_sign_errors": "d", "settle_steps": "d"}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:{FORMATS.get(name, '.3f')}}")


def main():
    sys.stdout.reconfigure(line_buffering=True)
    started = time.process_time()
    run = spicerun.Run.from_environment(ROOT)
    run.steps_per_period = STEPS.get(run.corner, run.steps_per_period)
    f_target = (N_INT + FRAC) * F_REF
    period = 1 / f_target

    # Block runs side by side: the detector and DTC runs on the pool while the ring points run
    # here; the transistor run's held run starts before the detector's zero point is in.
    worker_count = workers.bench_workers(WORKERS)
    print(f"loop: {worker_count} workers")
    with ThreadPoolExecutor(worker_count) as pool:
        fitted = loop_runs.CornerFit(run, pool, print)
        g = dtc_preset(fitted, period, print)
        cb, fbi, kdco = ring_preset(fitted, f_target)
        alpha = math.floor(ALPHA_KDCO / kdco * 32 + 0.5) / 32
        beta = alpha * BETA_PER_ALPHA
        preset = (cb, fbi, g, alpha * TEST_GEAR, beta * TEST_GEAR)
        transistor_job = pool.submit(transistor_run, run, lambda: fitted.zero_skew()[0], preset, kdco, f_target,
                                     print)
        corner = fitted.corner()
        print(f"loop: preset cb {cb}, fb {fbi:.3f}, g {g:.2f} codes, K_DCO {kdco / 1e6:.4f} MHz from the fitted "
              f"ring, alpha {alpha:.4f}, beta {beta:.6f} LSB at x1, run at x{TEST_GEAR}, "
              f"zero skew {corner.zero_skew * 1e12:.3f} ps (transistor divider drive)")
        settle_job = pool.submit(settling_run, run, corner, preset, kdco, f_target, print)
        failures = []
        for job in (settle_job, transistor_job):
            try:
                job.result()
            except (spicerun.SimulationError, measure.MeasureError, loop_runs.run_model.ModelError) as error:
                failures.append(str(error))
    if failures:
        raise SystemExit("loop failed: " + "; ".join(failures))
    settle, hold_bits = settle_job.result()
    transistor = transistor_job.result()
    print("loop: settling run, behavioural ring and divider with transistor receiver, DTC and detector")
    print_figures(settle)
    print("loop: transistor run, the whole core on transistors, ten cycles from lock")
    print_figures(transistor)

    # The agreement row is printed last, and a comparison that cannot run fails the bench.
    agreement_error = None
    try:
        import loop_agreement
        result = loop_agreement.compare(run, corner, run.base, log=print)
        print(f"step_err_pct = {result['step_err_pct']:.2f}")
    except Exception as error:  # noqa: BLE001
        agreement_error = f"{type(error).__name__}: {error}"
    print(f"cpu_minutes = {(time.process_time() - started + run.child_seconds()) / 60:.2f}")

    problems = []
    if not measure.both_signs(hold_bits):
        problems.append(f"bb stays {hold_bits[0]} over the last {HOLD_CYCLES} cycles of the settling run, "
                        f"so the loop is slewing, not locked")
    if transistor["tr_count_errors"]:
        problems.append(f"{transistor['tr_count_errors']} transistor cycles miscounted against the program")
    if transistor["tr_sign_errors"]:
        problems.append(f"{transistor['tr_sign_errors']} transistor cycles decided against the error")
    if not transistor["tr_fall_ps"] >= transistor["tr_least_fall_ps"]:
        problems.append(f"the transistor error fell by {transistor['tr_fall_ps']:.2f} ps, "
                        f"less than {transistor['tr_least_fall_ps']:.2f} ps")
    if agreement_error:
        problems.append(f"the model comparison did not run ({agreement_error})")
    if problems:
        raise SystemExit("loop failed: " + "; ".join(problems))


if __name__ == "__main__":
    main()
