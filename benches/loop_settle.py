# -----------------------------------------------------------------------------
# loop_settle.py  Settling run with behavioural ring and divider
# -----------------------------------------------------------------------------
"""Decks of the loop's settling run and the detector zero point as that run drives it.

The ring is the model's Verilog-A ring with the corner's fit and the divider is the
model's XSPICE chain, while the reference receiver, the DTC and the detector are the
corner's transistors. The divider's two outputs reach the detector through transistor
copies of the last div23 cell's output stages.
"""

import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import loop_runs  # noqa: E402
import measure  # noqa: E402
import run_model  # noqa: E402
import spicerun  # noqa: E402

CODE_PINS = spicerun.CORE_PINS

# Divider drive
# The behavioural b of the last cell reaches the output stages as a 15 ps ramp,
# the clock edge with which the divider and bbpd benches drive their cells.
DRIVE_EDGE = 15e-12

# Zero point
# The bisection starts 10 ps either side of the transistor divider drive's zero and
# stops at a bracket of 0.6 ps or less. The DTC sits at the pattern's middle code.
ZERO_REACH = 10e-12
ZERO_BISECTIONS = 5
ZERO_PRE_SKEW = -30e-12
ZERO_REF_NS = (1.0, 5.0)
ZERO_STOP_NS = 8.6
MIDDLE_RESIDUE = 0.4


# -----------------------------------------------------------------------------
# Shared pieces
# -----------------------------------------------------------------------------

def prepare(folder):
    """Compiles the model's ring into the folder, from which each run folder copies it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run_model.run_tool(["openvaf", str(ROOT / "model" / "dco_va.va"), "-o", str(folder / "dco_va.osdi")])
    return folder


def spice_init():
    """The ambient ngspice start-up lines with the ring's model added.

    ngspice reads the run folder's .spiceinit in place of the one that signoff points it to,
    so that file's lines, the transistor models among them, are carried over.
    """
    ambient = Path(os.environ.get("SPICE_USERINIT_DIR", "/nonexistent")) / ".spiceinit"
    if ambient.is_file():
        lines = ambient.read_text().splitlines()
    else:
        lines = ["set num_threads=1", f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi"]
    return "\n".join(lines + ["osdi ./dco_va.osdi"]) + "\n"


def copy_osdi(source, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy2(Path(source) / "dco_va.osdi", folder / "dco_va.osdi")
    (folder / ".spiceinit").write_text(spice_init())
    return folder


def output_stages():
    """Transistor copies of the divider's output stages: div as in the last div23 cell, divb as in divsync."""
    return """* divider output stages
* div is nand(b, modin) through one inverter with modin high, and divb is div
* through divsync's inverter
Npm1  mb    bs    vdd   vdd pmos_lvt l=20n nfin=1  $ cell's modout gate
Npm2  mb    vdd   vdd   vdd pmos_lvt l=20n nfin=1  $ cell's modout gate, modin high
Nnm1  mb    bs    nm1   0   nmos_lvt l=20n nfin=2  $ cell's modout gate
Nnm2  nm1   vdd   0     0   nmos_lvt l=20n nfin=2  $ cell's modout gate, modin high
Npm3  div   mb    vdd   vdd pmos_lvt l=20n nfin=3  $ cell's div driver
Nnm3  div   mb    0     0   nmos_lvt l=20n nfin=3  $ cell's div driver
Npdb  divb  div   vdd   vdd pmos_lvt l=20n nfin=2  $ divsync's divb inverter
Nndb  divb  div   0     0   nmos_lvt l=20n nfin=2  $ divsync's divb inverter
cw_bs bs 0 {cwire}
cw_mb mb 0 {cwire}
cw_nm1 nm1 0 {cwire}
"""


def retiming_load():
    """The gates that divsync's four flops put on div, with their channels at the rails.

    The retiming flops are behavioural in this run, so div carries only the sixteen
    clock devices of divsync as its load, which costs a third of the transistors.
    """
    lines = ["* divsync's clock gates on div"]
    for flop in range(4):
        for name in ("b", "c"):
            lines.append(f"Npl{flop}{name} vdd div vdd vdd pmos_lvt l=20n nfin=1  $ divsync clock gate")
        for name in ("c", "d"):
            lines.append(f"Nnl{flop}{name} 0 div 0 0 nmos_lvt l=20n nfin=1  $ divsync clock gate")
    return "\n".join(lines) + "\n"


def receiving_blocks(run, reference, codes=None):
    """Models, cells, supply, reference, and the transistor receiver, DTC and detector with their loads.

    codes, when given, holds static pin levels (0 or 1) for the d and p pins; otherwise the
    pins are left to the logic's outputs.
    """
    static = ""
    if codes is not None:
        static = spicerun.static_sources(codes, sorted(codes))
    wires = "\n".join(f"cw_{net} {net} 0 {{cwire}}" for net in
                      ["refin", "ckref", "ckr", "ckdtc", "div", "divb", "bb"] + CODE_PINS[17:])
    d_pins = " ".join(f"d{i}" for i in range(10))
    return f""".include "{run.header}"
.include "{run.netlist}"
.options {run.integration}

* supply and reference
vsup vdd 0 {{vdd}}
{reference}
rref refsrc refin {{200*kres}}
{static}

* transistor blocks
xrefrx refin ckref ckr vdd 0 refrx
xdtc   ckref {d_pins} ckdtc vdd 0 dtc
xbbpd  ckdtc div divb ckr bb vdd 0 bbpd
cl_ckr ckr 0 {{1f*kcap}}
cl_bb  bb  0 {{0.5f*kcap}}
cl_div div 0 {{0.5f*kcap}}
{wires}

{retiming_load()}
{output_stages()}"""


def ring_model(corner, stop_s):
    """The fitted ring's .model line, with the model's own parameter mapping."""
    params = loop_runs.deck_params(corner, corner.dtc, stop_s)
    names = [key[len("ring_"):] for key in params
             if key.startswith("ring_") and key not in ("ring_rise", "ring_phase0")]
    values = " ".join(f"{name}={params['ring_' + name]:.12g}" for name in names)
    return f".model ringdco dco_va {values} trise={params['ring_rise']:.6g} phase0=0", params


def divider_lines(params):
    """The model's XSPICE divider chain, its last b flop ramped onto the output stages."""
    div_delay = params["div_delay"]
    return f"""* behavioural divider, the model's Vaucher chain of four 2/3 cells
Ackd  [ring] [ckd] adc_ring
Asw0  [b0 m1 q0d] s0 gate3
Anr0  [a0 s0] n0 nor2
Afa0  n0 ckd null null a0 null cell_flop
Afb0  a0 ckd null null b0 null cell_flop
Asw1  [b1 m2 q1d] s1 gate3
Anr1  [a1 s1] n1 nor2
Afa1  n1 a0 null null a1 null cell_flop
Afb1  a1 a0 null null b1 null cell_flop
Amo1  [b1 m2] m1 gate2
Asw2  [b2 b3 q2d] s2 gate3
Anr2  [a2 s2] n2 nor2
Afa2  n2 a1 null null a2 null cell_flop
Afb2  a2 a1 null null b2 null cell_flop
Amo2  [b2 b3] m2 gate2
Asw3  [b3 q3d] s3 gate2
Anr3  [a3 s3] n3 nor2
Afa3  n3 a2 null null a3 null cell_flop
Afb3  a3 a2 null null b3 null cell_flop
Aq0   p0_d b3 null null q0d null sync_flop
Aq1   p1_d b3 null null q1d null sync_flop
Aq2   p2_d b3 null null q2d null sync_flop
Aq3   p3_d b3 null null q3d null sync_flop
Adiv  b3 bq div_out
Aramp [bq] [bs] ramp
.model adc_ring  adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={params['ckd_delay']:.6g}
+ fall_delay={params['ckd_delay']:.6g}
.model cell_flop d_dff clk_delay={params['cell_delay']:.6g} set_delay=1p reset_delay=1p ic=0
+ rise_delay={params['cell_delay']:.6g} fall_delay={params['cell_delay']:.6g}
.model sync_flop d_dff clk_delay=10p set_delay=1p reset_delay=1p ic=0 rise_delay=10p fall_delay=10p
.model gate2 d_and rise_delay={params['gate_delay']:.6g} fall_delay={params['gate_delay']:.6g}
.model gate3 d_and rise_delay={params['gate_delay']:.6g} fall_delay={params['gate_delay']:.6g}
.model nor2 d_nor rise_delay={params['gate_delay']:.6g} fall_delay={params['gate_delay']:.6g}
.model div_out d_buffer rise_delay={div_delay:.6g} fall_delay={div_delay:.6g}
.model ramp dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1e-15
+ t_rise={DRIVE_EDGE:.4g} t_fall={DRIVE_EDGE:.4g}
"""


def settle_deck(run, corner, title, reference, logic, stop_ns, tstep):
    """Settling-run deck: fitted ring, XSPICE divider, transistor receiver, DTC and detector, logic."""
    model_line, params = ring_model(corner, stop_ns * 1e-9)
    cb = " ".join(f"cb{i}" for i in range(7))
    fb = " ".join(f"fb{i}" for i in range(10))
    ring_wires = "\n".join(f"cw_{pin} {pin} 0 {{cwire}}" for pin in CODE_PINS[:17])
    return f"""* {title}
{receiving_blocks(run, reference)}
* fitted ring
{ring_wires}
vfn fn 0 0
Ndco {cb} {fb} fn ring cyc vdd 0 ringdco
{model_line}

{divider_lines(params)}
{logic}
{spicerun.transient(tstep, f"{stop_ns:.4f}n", "v(refin) v(ckdtc) v(div) v(divb) v(cyc) v(bb)")}.end
"""


# -----------------------------------------------------------------------------
# Zero point of the detector with this drive
# -----------------------------------------------------------------------------

def zero_deck(run, code, b_rise_s, tstep):
    """Two reference cycles: the first sets the latch early, the second is judged at b_rise_s."""
    references = []
    for start in ZERO_REF_NS:
        references += [f"{start:.4f}n 0", f"{start + 0.1:.4f}n {{vdd}}", f"{start + 2:.4f}n {{vdd}}",
                       f"{start + 2.1:.4f}n 0"]
    reference = "vref refsrc 0 pwl(0 0 " + " ".join(references) + ")"
    codes = {**spicerun.bits("d", code, 10), **spicerun.bits("p", 9, 4)}

    # b rises, and returns 1.5 ns later
    pre = b_rise_s - (ZERO_REF_NS[1] - ZERO_REF_NS[0]) * 1e-9 + ZERO_PRE_SKEW
    b_points = ["0 0"]
    for rise in (pre, b_rise_s):
        b_points += [f"{rise:.6e} 0", f"{rise + DRIVE_EDGE:.6e} {{vdd}}",
                     f"{rise + 1.5e-9:.6e} {{vdd}}", f"{rise + 1.5e-9 + DRIVE_EDGE:.6e} 0"]
    return f"""* detector zero point with the settling run's divider drive
{receiving_blocks(run, reference, codes)}
vb bs 0 pwl({" ".join(b_points)})

{spicerun.transient(tstep, f"{ZERO_STOP_NS}n", "v(refin) v(ckdtc) v(div) v(divb) v(bs) v(bb)")}.end
"""


def zero_run(run, folder, code, b_rise_s, tstep, name):
    """One judged cycle: its skew, its decision, the div stage's delay and divb's lag behind div."""
    wave = run.simulate(run.folder(f"{folder}/{name}"), zero_deck(run, code, b_rise_s, tstep), "zero")
    half = run.vdd / 2
    judged = ZERO_REF_NS[1] * 1e-9

    def first(vector, edge):
        found = measure.crossings(wave["time"], wave[vector], half, edge)
        found = found[found > judged - 1e-9]
        if len(found) == 0:
            raise spicerun.SimulationError(f"zero run {name}: no {edge} of {vector}")
        return found[0]

    ckdtc, div, divb = first("v(ckdtc)", "rise"), first("v(div)", "rise"), first("v(divb)", "fall")
    skew = (div + divb) / 2 - ckdtc
    bit = measure.sample_bits(wave["time"], wave["v(bb)"], np.array([judged + 3e-9]), run.vdd)[0]
    before = measure.sample_bits(wave["time"], wave["v(bb)"], np.array([judged - 0.5e-9]), run.vdd)[0]
    if before != 1:
        raise spicerun.SimulationError(f"zero run {name}: the early first cycle did not set bb")
    delays = (div - first("v(bs)", "rise"), divb - div)
    return skew, bit, ckdtc, delays


def detector_zero(run, folder, code, transistor_zero, transistor_lead, tstep, log=print):
    """Zero-decision skew of the transistor detector with the settling run's divider drive.

    The first run measures the div stage's delay and divb's lag behind div, which place
    the judged runs. Returns the zero skew in s, its bracket width and divb's lead over div
    in this drive, to be set beside the divider bench's transistor_lead.
    """
    guess = ZERO_REF_NS[1] * 1e-9 + 60e-12
    skew, bit, ckdtc, (div_delay, divb_lag) = zero_run(run, folder, code, guess, tstep, "calibrate")
    offset = -divb_lag / 2

    # Each run's skew corrects the placement of the next, since the skew follows it one for one.
    def judge(target, name):
        nonlocal offset
        placement = ckdtc + target - div_delay + offset
        skew, bit, _, _ = zero_run(run, folder, code, placement, tstep, name)
        offset += target - skew
        return skew, bit

    low, low_bit = judge(transistor_zero - ZERO_REACH, "low")
    high, high_bit = judge(transistor_zero + ZERO_REACH, "high")
    if low_bit != 1 or high_bit != 0:
        raise spicerun.SimulationError(f"the detector with the settling drive decided {low_bit} at "
                                       f"{low * 1e12:.2f} ps and {high_bit} at {high * 1e12:.2f} ps")
    for step in range(ZERO_BISECTIONS):
        skew, bit = judge((low + high) / 2, f"bisect{step}")
        if bit == 1:
            low = max(low, skew)
        else:
            high = min(high, skew)
    if not high > low:
        raise spicerun.SimulationError("the zero bracket of the settling drive closed on itself")
    log(f"loop: settling drive: div stage {div_delay * 1e12:.2f} ps, divb {divb_lag * 1e12:.2f} ps after div "
        f"(the detector bench's chain {-transistor_lead * 1e12:.2f} ps), "
        f"zero skew bracket {low * 1e12:.3f} to {high * 1e12:.3f} ps")
    return (low + high) / 2, high - low, -divb_lag


def middle_code(gain):
    return min(1023, math.floor(gain * (1 - MIDDLE_RESIDUE) + 0.5))
