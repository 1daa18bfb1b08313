#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# make_bist_cases.py  Known self-test trace, image and records
# -----------------------------------------------------------------------------
import json
from pathlib import Path

HERE = Path(__file__).resolve().parent / "bist"
CYCLES = 3000
REQUEST = 1500
STEP_HZ = 16 * 250e6 / (4096 * 512)
LOGIC = {"head": "1111111aaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaa", "rtl_commit": "2222222bbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbb",
         "rtl_changed": False, "library_sha256": "3" * 64}


# -----------------------------------------------------------------------------
# Trace
# -----------------------------------------------------------------------------

def state(cycle):
    if cycle < 10:
        return 0
    if cycle <= REQUEST:
        return 7
    if cycle <= 1600:
        return 8
    if cycle <= 1650:
        return 5
    return 7


def lock(cycle):
    return int(200 <= cycle < 251 or 420 <= cycle <= REQUEST or 1800 <= cycle < 1850 or cycle >= 1900)


def gain(cycle):
    dither = 100 if cycle % 2 else -100
    if REQUEST - 1024 <= cycle < REQUEST:
        return 80000 + dither
    if 1900 <= cycle < 2924:
        return 81200 + dither
    if cycle < REQUEST:
        return 70000
    if cycle < 1900:
        return 95000
    return 60000


def trace_lines():
    lines = ["cycle,state,cb,g,bb,lock,mon_step"]
    for cycle in range(CYCLES):
        step = 146 if cycle > 1600 else 0
        lines.append(f"{cycle},{state(cycle)},93,{gain(cycle)},{cycle % 2},{lock(cycle)},{step}")
    return lines


# -----------------------------------------------------------------------------
# Register images
# -----------------------------------------------------------------------------

def image_lines():
    start = ["01 0019", "02 999a", "03 005d", "0e 0000", "00 0013"]
    filler = ["00 0013"] * 10
    return start + filler + [f"0e 0080 {REQUEST - 1:x}", "00 001b"]


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def record(corner, figures, extra, failures, cpu_minutes):
    return {"corner": corner, "logic": LOGIC, "workers": 2, "cpu_minutes": cpu_minutes,
            "run": {"name": "bist", "cycles": 14282, "seed": 15, "n_int": 25, "fraction": 0.6, "band_preset": 93,
                    "fine_preset": 508.33, "writes": 12, "later_edge": 3000},
            "fit": {"zero_skew_ps": 19.18, "divb_lead_ps": 9.4, "noise": "budget"},
            "figures": figures, "extra": extra, "failures": failures}


def extra(request, rise, count, relocked, windows, reference=(6.0e9, 6.13824e9)):
    return {"request_cycle": request, "lock_rise_cycle": rise, "monitor_cycles": [request + 1, request + 8209],
            "count": count, "window": [40, 200], "band": 93, "reference_hz": list(reference),
            "relock_cycle": relocked, "g_windows": windows}


def main():
    HERE.mkdir(exist_ok=True)
    (HERE / "trace.csv").write_text("\n".join(trace_lines()) + "\n")
    (HERE / "regs.mem").write_text("\n".join(image_lines()) + "\n")
    (HERE / "regs_garbled.mem").write_text("\n".join(image_lines()[:4] + ["0e 0O80"]) + "\n")

    tt = record("tt", {"step_khz": 278.4729, "error_pct": 3.1381, "monitor_fail": False, "relock_us": 36.2,
                       "g_change_pct": 0.25},
                extra(3001, 1180, 146, 12051, [[1977, 3000], [12051, 13074]]), [], 14.2)
    ss = record("ss", {"step_khz": 255.5869, "error_pct": -12.5, "monitor_fail": False, "relock_us": 38.1,
                       "g_change_pct": None},
                extra(1001, None, 134, 10526, None, (6.0e9, 6.0e9 + 512 * 134 * STEP_HZ / 0.875)),
                ["lock before the request: the request was written at cycle 1001 while lock was low "
                 "(it had not risen since reset)",
                 "g: the trace holds 1001 cycles before the request, fewer than the 1024 of the window",
                 "error: −12.50 % lies outside the specification's 10 %"], 16.0)
    for name, value in (("known_tt.json", tt), ("known_ss.json", ss)):
        (HERE / name).write_text(json.dumps(value, indent=1) + "\n")
    (HERE / "garbled.json").write_text(json.dumps(tt, indent=1)[:700] + "\n")


if __name__ == "__main__":
    main()
