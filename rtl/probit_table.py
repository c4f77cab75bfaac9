#!/usr/bin/env python3
"""Writes rtl/probit_table.sv, the score and observed information of one error-slicer sign."""

import math
from pathlib import Path

ENTRIES = 64
STEP = 1 / 8          # u from -4 to +4 - 1/8
SCORE_FRACTION = 5    # Q3.5
WEIGHT_FRACTION = 8   # Q0.8


def phi(u):
    return math.exp(-u * u / 2) / math.sqrt(2 * math.pi)


def cdf(u):
    return 0.5 * math.erfc(-u / math.sqrt(2))


def entry(index):
    """Score lambda(u) = phi(u)/Phi(u) and information lambda(u)(u + lambda(u)) at the bin's centre."""
    u = (index - ENTRIES // 2 + 0.5) * STEP
    score = phi(u) / cdf(u)
    return u, score, score * (u + score)


def main():
    lines = [
        "// Score and observed information of an error-slicer sign, written by rtl/probit_table.py",
        "//",
        "// u is the sign times z, the sample's predicted distance above its threshold in noise sigmas,",
        "// in steps of 1/8 from -4 to +4. score is phi(u)/Phi(u) in Q3.5 and weight is the negative second",
        "// derivative of log Phi(u) in Q0.8.",
        "",
        "module probit_table (",
        "  input  logic [5:0] index,     // u * 8 + 32",
        "  output logic [7:0] score,",
        "  output logic [7:0] weight",
        ");",
        "",
        "  always_comb begin",
        "    unique case (index)",
    ]
    for index in range(ENTRIES):
        _, score, weight = entry(index)
        s = min(255, round(score * 2 ** SCORE_FRACTION))
        w = min(255, round(weight * 2 ** WEIGHT_FRACTION))
        lines.append(f"      6'd{index}: {{score, weight}} = {{8'd{s}, 8'd{w}}};")
    lines += [
        "      default: {score, weight} = '0;",
        "    endcase",
        "  end",
        "",
        "endmodule",
    ]
    Path(__file__).with_suffix(".sv").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
