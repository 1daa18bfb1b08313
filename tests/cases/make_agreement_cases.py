#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# make_agreement_cases.py  Loop records for the model comparison tests
# -----------------------------------------------------------------------------
from pathlib import Path

HERE = Path(__file__).resolve().parent / "agreement"
ZERO_SKEW = 12.493
IMAGE = ["03 005d", "04 01f9", "05 037b", "06 4b4b", "07 0001", "08 0074", "09 0460", "0a 0010",
         "0b 0010", "0c 0000", "0d 0000", "0e 0000", "00 0003"]


def record(errors, first_ref_cycle=16, t_first_ns=35.656144):
    lines = ["cycle,ref_cycle,t_ref_ns,skew_ps,error_ps,bb"]
    for cycle, error in enumerate(errors):
        lines.append(f"{cycle},{first_ref_cycle + cycle},{t_first_ns + 4 * cycle:.6f},"
                     f"{error + ZERO_SKEW:.4f},{error:.4f},{int(error < 0)}")
    return "\n".join(lines) + "\n"


def main():
    # ten transistor cycles falling from the 20 ps step by 0.8 a cycle
    transistor = [20 * 0.8 ** cycle for cycle in range(10)]

    # settling run: 1 ps a cycle down to zero, then +-0.5 ps over the last 44 cycles
    settle = [20.0 - cycle for cycle in range(20)] + [0.5 * (-1) ** cycle for cycle in range(44)]

    for name, errors in (("transistor", transistor), ("settle", settle)):
        folder = HERE / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "lock_record.csv").write_text(record(errors))
        (folder / "pll_regs.mem").write_text("\n".join(IMAGE) + "\n")


if __name__ == "__main__":
    main()
