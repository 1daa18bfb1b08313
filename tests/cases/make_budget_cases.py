#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# make_budget_cases.py  Writes the noise budget's test inputs
# -----------------------------------------------------------------------------
from pathlib import Path

HERE = Path(__file__).resolve().parent
FREQS = (1e4, 1e5, 1e6, 1e7, 1e8, 1e9)
WHITE = 4e-24
FLICKER = 2e-17


def raw(names, rows):
    lines = ["Title: * budget test case", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def main():
    # one device of white 4e-24 A^2/Hz and flicker 2e-17 A^2, one that is silent
    names = ["frequency", "onoise_spectrum", "onoise_n.xdco.nn1", "onoise_n.xdco.nn1_1overf", "onoise_n.xdco.np1"]
    rows = [[f, (WHITE + FLICKER / f) ** 0.5, (WHITE + FLICKER / f) ** 0.5, (FLICKER / f) ** 0.5, 0.0]
            for f in FREQS]
    (HERE / "budget_noise_known.txt").write_text(raw(names, rows))

    # the same file cut short in its values
    text = raw(names, rows).splitlines()
    (HERE / "budget_noise_garbled.txt").write_text("\n".join(text[:-7]) + "\n\tnot-a-number\n")

    (HERE / "budget_record_missing.json").write_text('{"corner": "ss", "sources": {}}\n')


if __name__ == "__main__":
    main()
