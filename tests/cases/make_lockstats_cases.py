#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# make_lockstats_cases.py  Known lockstats records for the report tests
# -----------------------------------------------------------------------------
import json
from pathlib import Path

HERE = Path(__file__).resolve().parent / "lockstats"
LOGIC = {"head": "1111111aaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaa", "rtl_commit": "2222222bbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbb",
         "rtl_changed": False, "library_sha256": "3" * 64}

# A clean cold start: states to tracking, one flag rise
CLEAN_STATES = [[0.2, 1, 2], [6.1, 2, 3], [8.0, 3, 4], [11.0, 4, 5], [11.9, 5, 6], [13.0, 6, 7]]

# One re-entry of acquisition from tracking at 17.3 us
REENTRY_STATES = CLEAN_STATES + [[17.3, 7, 5], [19.0, 5, 6], [20.5, 6, 7]]
REENTRY_FLAGS = [[13.1, 0, 1], [17.3, 1, 0], [24.7, 0, 1]]


def run(name, end, seed, flag, ppm, g, states=CLEAN_STATES, flags=None, shift=0.0, cycles=8192, final=7):
    errors = {}
    if flag is None:
        errors["flag"] = "the lock flag is low at the end of the record (32.768 us)"
    soc = None if flag is None else max(flag, ppm, g)
    flags = flags if flags is not None else ([] if flag is None else [[flag, 0, 1]])
    return {"name": name, "end": end, "n_int": 19 if end == "low" else 25, "fraction": 0.2 if end == "low" else 0.6,
            "seed": seed, "cycles": cycles, "zero_shift_ps": shift, "tone": bool(shift), "flag_us": flag,
            "ppm_us": ppm, "g_us": g, "soc_us": soc, "errors": errors, "states": states, "flags": flags,
            "final_state": final}


def record(corner, runs, cpu_minutes):
    return {"corner": corner, "logic": LOGIC, "seed_count": 2, "workers": 2,
            "fit": {"zero_skew_ps": 19.18, "divb_lead_ps": 9.4, "noise": "budget"},
            "cpu_minutes": cpu_minutes, "runs": runs}


def main():
    HERE.mkdir(exist_ok=True)
    tt = record("tt", [
        run("low_seed31", "low", 31, 14.1, 13.0, 12.5),
        run("low_seed32", "low", 32, 13.0, 15.2, 12.0),
        run("high_seed31", "high", 31, 12.0, 11.0, 16.4),
        run("high_seed32", "high", 32, 24.7, 11.0, 12.0, REENTRY_STATES, REENTRY_FLAGS),
    ], 21.5)
    ss = record("ss", [
        run("high_zero-1ps", "high", 11, 14.0, 13.6, 12.9, shift=-1.0, cycles=17408),
        run("high_zero+1ps", "high", 11, 61.4, 58.0, 55.1, REENTRY_STATES[:-2] + [[57.0, 5, 6], [58.2, 6, 7]],
            [[13.1, 0, 1], [17.3, 1, 0], [61.4, 0, 1]], shift=1.0, cycles=17408),
        run("low_seed31", "low", 31, None, 13.2, 12.8),
        run("low_seed32", "low", 32, 14.9, 13.3, 12.7),
        run("high_seed31", "high", 31, 15.5, 12.0, 13.0),
        run("high_seed32", "high", 32, 14.2, 12.2, 12.9),
    ], 30.2)
    for name, value in (("known_tt.json", tt), ("known_ss.json", ss)):
        (HERE / name).write_text(json.dumps(value, indent=1) + "\n")
    (HERE / "garbled.json").write_text(json.dumps(tt, indent=1)[:900] + "\n")


if __name__ == "__main__":
    main()
