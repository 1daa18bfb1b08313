#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# loop.py  Closed transistor loop at one corner
# -----------------------------------------------------------------------------
"""Runs the whole transistor deck with the logic in Verilator and prints the loop figures.

Started by signoff as a command bench (or by `make loop CORNER=..`, which calls
`signoff sim`); reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR.
"""

import math
import re
import shutil
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tb" / "cosim"))
import measure  # noqa: E402
import pll_regs  # noqa: E402
import spicerun  # noqa: E402

F_REF = 250e6

# Operating point
N_INT, FRAC = 25, 0.6
PATTERN_CYCLES = 5
PHASE_STEP = 20e-12

# Loop settings
# The run holds a x4 gear throughout: alpha and beta are written at four times
# their calibrated values and the acquire gears are skipped. The logic's acquire
# gears last 64 cycles each, so a run through them to x1 would take some 120
# cycles and overrun the CPU budget, while at x1 alone the 20 ps step takes some
# 130 cycles to slew in.
ALPHA_KDCO = 0.25e6
BETA_PER_ALPHA = 2 * math.pi * (0.75e6) / F_REF
TEST_GEAR = 4
MU = 16
HOLD_CYCLES = 32
RUN_CYCLES = 64
SETTLE_PS = 8.0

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

# Time step
# At ff the trapezoidal rule at 50 steps a DCO period stops with "timestep too
# small" when divb rises into a detector left undecided with both inputs low, so
# every deck of the ff run takes 78 steps a period (doc/fail-loop-ff-timestep.md).
STEPS = {"ff": 78}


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
# Decks and records
# -----------------------------------------------------------------------------

def loop_deck(run, folder, timeline, cycles, period):
    """The transistor deck: core, reference burst and train, logic through d_cosim, supply."""
    outputs = spicerun.CORE_PINS
    # d_cosim takes vector bits most significant first
    digital = " ".join(f"{name}_d" for name in reversed(outputs))
    analog = " ".join(f"{name}_l" for name in reversed(outputs))
    links = "\n".join(f"rl_{name} {name}_l {name} {{1k*kres}}" for name in outputs)
    tstep = period / run.steps_per_period
    stop_ns = timeline.start_ns(cycles) + 0.5
    deck = run.core_deck(f"closed loop at {run.corner}", FIRST_EDGE_NS, reference=timeline.source(cycles + 1))
    return deck + f"""
* control logic
vrst rst 0 pwl(0 {{vdd}} {RESET_NS}n {{vdd}} {RESET_NS + 0.02}n 0)
aadc [div bb rst ckr] [div_d bb_d rst_d ckr_d] adc_logic
adut [div_d bb_d rst_d ckr_d] [{digital}] ctrl
adac [{digital}] [{analog}] dac_logic
{links}
.model adc_logic adc_bridge(in_low={{0.45*vdd}} in_high={{0.55*vdd}} rise_delay=1e-12 fall_delay=1e-12)
.model dac_logic dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1e-15
+ t_rise=20e-12 t_fall=20e-12)
.model ctrl d_cosim simulation="{cosim_library(folder)}" delay=10p

{spicerun.DCO_START}
.tran {tstep:.4g} {stop_ns:.4f}n 0 {tstep:.4g} uic
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(refin) v(xcore.ckdtc) v(div) v(xcore.divb) v(ckout) v(bb) i(vsup)
.endc
.end
"""


def edges(wave, name, level, after=None):
    found = measure.crossings(wave["time"], wave[name], level, "rise")
    return found if after is None else found[found >= after]


def divider_edges(wave, vdd, after):
    """Divider edges as the detector sees them, midway between div rising and divb falling.

    The chain's divb falls some 10 ps before div rises, and between the two both inputs sit
    low, so div - divb hovers near zero and has no clean crossing of its own. The detector
    bench takes its zero point with the same definition.
    """
    falling = measure.crossings(wave["time"], wave["v(xcore.divb)"], vdd / 2, "fall")
    return measure.pair_edges(edges(wave, "v(div)", vdd / 2, after), falling[falling >= after - DIVB_REACH],
                              DIVB_REACH)


def detector_record(wave, vdd, timeline, last_cycle):
    """Reference edges of the record cycles, their detector skews and bb decisions."""
    ref = edges(wave, "v(refin)", vdd / 2)
    expected = timeline.start_ns(last_cycle) * 1e-9
    if len(ref) < last_cycle + 1 or abs(ref[last_cycle] - expected) > 0.2e-9:
        raise spicerun.SimulationError(f"reference edge {last_cycle} is missing or misplaced")
    ref = ref[timeline.first_record:last_cycle]
    skews = measure.detector_skews(edges(wave, "v(xcore.ckdtc)", vdd / 2, ref[0] - 1e-9),
                                   divider_edges(wave, vdd, ref[0] - 2e-9), ref)
    bits = measure.sample_bits(wave["time"], wave["v(bb)"], ref + BB_SAMPLE_NS * 1e-9, vdd)
    return ref, skews, bits


def write_lock_record(path, first_cycle, ref, skews, bits, zero_skew):
    with open(path, "w") as handle:
        handle.write("cycle,ref_cycle,t_ref_ns,skew_ps,error_ps,bb\n")
        for index, (edge, skew, bit) in enumerate(zip(ref, skews, bits)):
            handle.write(f"{index},{first_cycle + index},{edge * 1e9:.6f},{skew * 1e12:.4f},"
                         f"{(skew - zero_skew) * 1e12:.4f},{bit}\n")


# -----------------------------------------------------------------------------
# Presets
# -----------------------------------------------------------------------------

def detector_zero(run, bisections=10):
    """zero_skew_ps of the bbpd bench at this corner, in s, from its bracket and bisection runs alone.

    The polarity, decision-time and power runs are left to the bbpd bench itself, and ten steps
    leave a bracket of 0.05 ps on the divider drive.
    """
    deck = run.bench_deck("bbpd")
    plan = re.compile(r"^let nbisect\s*=\s*\d+\s*$", re.M)
    loop = re.compile(r"^while run le pwrrun\s*$", re.M)
    if len(plan.findall(deck)) != 1 or len(loop.findall(deck)) != 1:
        raise spicerun.SimulationError("the bbpd bench deck has no single bisection count and run loop")
    deck = loop.sub("while run lt polrun", plan.sub(f"let nbisect = {bisections}", deck))
    folder = run.folder("bench_bbpd_zero")
    text = run.ngspice(folder, deck, "bbpd")
    values = re.findall(r"^\s*zero_skew_ps\s*=\s*(\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise spicerun.SimulationError(f"the bbpd runs printed {len(values)} zero_skew_ps lines; see {folder}")
    zero = float(values[0])
    if not math.isfinite(zero) or not -10 < zero < 40:
        raise spicerun.SimulationError(f"zero_skew_ps = {zero} lies outside the divider bracket; see {folder}")
    return zero * 1e-12


def pattern_residues():
    code = pll_regs.FIELDS["frac"].code(FRAC)
    return np.array([(cycle * code) % 65536 / 65536 for cycle in range(PATTERN_CYCLES)])


def dtc_preset(run, period):
    """DTC gain at the loop's own codes: the g that keeps the detector skew flat over the pattern."""
    residues = pattern_residues()
    ends = run.dtc_delays([0, 1023], "ends")
    g_line = period / ((ends[1023] - ends[0]) / 1023)

    # three codes about each phase's code, covering g within 10 % of the straight line
    codes = sorted({min(1023, round(g_line * (1 - residue) * scale))
                    for residue in residues for scale in (0.88, 1.0, 1.12)})
    delays = run.dtc_delays(codes, "pattern")
    g, ripple = measure.pattern_gain(codes, [delays[code] for code in codes], period, residues,
                                     0.9 * g_line, 1.1 * g_line)

    # the exact codes of that g, for the ripple that the preset leaves
    used = [min(1023, math.floor(g * (1 - residue) + 0.5)) for residue in residues]
    exact = run.dtc_delays(sorted(set(used)), "used")
    skews = np.array([exact[code] for code in used]) + residues * period
    print(f"loop: DTC gain {g:.2f} codes at the loop's codes ({g_line:.2f} from the end codes), "
          f"pattern ripple {(skews.max() - skews.min()) / 2 * 1e12:.3f} ps measured at codes {used}, "
          f"{ripple * 1e12:.3f} ps interpolated")
    return g


# -----------------------------------------------------------------------------
# Alignment and loop
# -----------------------------------------------------------------------------

def held_run(run, preset, kdco, zero_skew, period):
    """One held run that sets the shift of the 250 MHz train and the integral preset.

    The held logic runs the modulator, the DTC code and the divider program with the filter at
    its preset, so the skew that it shows is the skew that the loop starts from. A later
    train delays the detector clock, so the skew falls by as much, and the preset is
    corrected by the frequency that the run shows with the loop's own activity.
    """
    folder = run.folder("held")
    writes = pll_regs.write_image(folder / "pll_regs.mem", register_fields(preset, hold=True))
    timeline = Timeline(len(writes), 0.0)
    last = timeline.first_record + HELD_CYCLES
    wave = run.simulate(folder, loop_deck(run, folder, timeline, last + 1, period), "held")
    ref, skews, _ = detector_record(wave, run.vdd, timeline, last)
    ckout = edges(wave, "v(ckout)", run.vdd / 2)
    ppm = measure.freq_error_ppm(ckout, ref[0], ref[-1], 1 / period, PATTERN_CYCLES, F_REF)

    # The corrected preset slows or speeds the ring from the fine-code write on, which
    # moves the first recorded skew by ppm times that time.
    since_write = (timeline.start_ns(timeline.first_record) - timeline.start_ns(FINE_WRITE_CYCLE)) * 1e-9
    error = skews[0] + ppm * 1e-6 * since_write - zero_skew - PHASE_STEP
    print(f"loop: held run: {len(writes)} writes, skews {np.round(skews * 1e12, 2).tolist()} ps, "
          f"off by {error * 1e12:.2f} ps and {ppm:.1f} ppm", flush=True)

    # The train moves by the error itself, never by a wrapped period. A move of a whole
    # period carries the ckr edges past a divider edge, so the program word lands one
    # division cycle off and the modulator pattern no longer matches the DTC code.
    shift = error * 1e9
    if shift < 0.5 - TRAIN_GAP_NS:
        raise SystemExit(f"loop: the held skew is {error * 1e12:.0f} ps off, beyond the reach of the train")
    cb, fbi, *rest = preset
    return shift, (cb, fbi - ppm * 1e-6 / (period * kdco), *rest), ppm


def closed_loop(run, preset, kdco, zero_skew, f_target):
    """Sets the phase step and the preset, runs the loop and prints its figures."""
    period = 1 / f_target
    shift, preset, preset_ppm = held_run(run, preset, kdco, zero_skew, period)

    folder = run.folder("loop")
    writes = pll_regs.write_image(folder / "pll_regs.mem", register_fields(preset, hold=False))
    timeline = Timeline(len(writes), shift)
    last = timeline.first_record + RUN_CYCLES
    wave = run.simulate(folder, loop_deck(run, folder, timeline, last + 1, period), "loop")
    ref, skews, bits = detector_record(wave, run.vdd, timeline, last)
    write_lock_record(folder / "lock_record.csv", timeline.first_record, ref, skews, bits, zero_skew)

    hold = measure.hold_error_ps(skews, zero_skew, HOLD_CYCLES)
    mean = measure.hold_mean_ps(skews, zero_skew, HOLD_CYCLES)
    ripple = measure.pattern_amplitude_ps(skews, zero_skew, HOLD_CYCLES, PATTERN_CYCLES)
    ones = measure.ones_pct(bits[-HOLD_CYCLES:])
    wrong = measure.sign_disagreements(skews[-HOLD_CYCLES:], zero_skew, bits[-HOLD_CYCLES:], 0.5e-12)
    settle = measure.settle_cycle(skews, zero_skew, SETTLE_PS * 1e-12, HOLD_CYCLES)
    t_hold, t_end = ref[-HOLD_CYCLES], wave["time"][-1]
    ppm = measure.freq_error_ppm(edges(wave, "v(ckout)", run.vdd / 2), t_hold, t_end, f_target,
                                 PATTERN_CYCLES, F_REF)
    power = measure.average_power_mw(wave["time"], wave["i(vsup)"], run.vdd, t_hold, t_end)

    print(f"step_ps = {(skews[0] - zero_skew) * 1e12:.3f}")
    print(f"hold_err_ps = {hold:.3f}")
    print(f"hold_mean_ps = {mean:.3f}")
    print(f"hold_ripple_ps = {ripple:.3f}")
    print(f"bb_ones_pct = {ones:.1f}")
    print(f"bb_sign_errors = {wrong}")
    print(f"freq_err_ppm = {abs(ppm):.2f}")
    print(f"freq_err_signed_ppm = {ppm:.2f}")
    print(f"power_mw = {power:.3f}")
    print(f"preset_err_ppm = {preset_ppm:.1f}")
    print(f"settle_cycles = {settle if settle is not None else -1}")
    return bits[-HOLD_CYCLES:]


def main():
    sys.stdout.reconfigure(line_buffering=True)
    started = time.process_time()
    run = spicerun.Run.from_environment(ROOT)
    run.steps_per_period = STEPS.get(run.corner, run.steps_per_period)

    zero_skew = detector_zero(run)
    f_target = (N_INT + FRAC) * F_REF
    period = 1 / f_target
    g = dtc_preset(run, period)
    cb, fbi, kdco = run.dco_search(f_target)
    alpha = math.floor(ALPHA_KDCO / kdco * 32 + 0.5) / 32
    beta = alpha * BETA_PER_ALPHA
    print(f"loop: preset cb {cb}, fb {fbi:.3f}, g {g:.2f} codes, K_DCO {kdco / 1e6:.4f} MHz, "
          f"alpha {alpha:.4f}, beta {beta:.6f} LSB at x1, run at x{TEST_GEAR}, "
          f"zero skew {zero_skew * 1e12:.3f} ps (divider drive)")
    alpha, beta = alpha * TEST_GEAR, beta * TEST_GEAR
    hold_bits = closed_loop(run, (cb, fbi, g, alpha, beta), kdco, zero_skew, f_target)
    cpu = (time.process_time() - started + run.child_seconds()) / 60
    print(f"cpu_minutes = {cpu:.2f}")

    if not measure.both_signs(hold_bits):
        raise SystemExit(f"loop: bb stays {hold_bits[0]} over the last {HOLD_CYCLES} cycles, "
                         f"so the loop is slewing, not locked")


if __name__ == "__main__":
    main()
