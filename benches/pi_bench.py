"""Interpolator testbench: phase of every code, duty, skew and the shortest pulse over code steps."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lane import ngspice, pi_phase  # noqa: E402

SLICER = Path(__file__).resolve().parents[1] / "circuits" / "slicer.sp"

# Slicer clock inputs on clk (even and error) and clkb (odd). The real slicer cell is used, with its
# inputs held 10 mV apart at the CTLE's output level (0.62 vdd), and 3 fF on each clock stands for
# the divider and the demux latches.
LOADS = """
Vcm slicer_inp 0 {0.62*vdd+0.005}
Vcn slicer_inn 0 {0.62*vdd-0.005}
Xeven slicer_inp slicer_inn clk even_q even_qb vdd 0 slicer
Xerror slicer_inp slicer_inn clk error_q error_qb vdd 0 slicer
Xodd slicer_inp slicer_inn clkb odd_q odd_qb vdd 0 slicer
Cclk clk 0 {3f*cscale}
Cclkb clkb 0 {3f*cscale}
"""


def main():
    header, netlist = ngspice.corner_files()
    includes = [] if ".subckt slicer " in netlist.read_text().lower() else [SLICER]
    folder = ngspice.workdir()

    sweep = pi_phase.simulate(folder, loads=LOADS, includes=includes)

    print(f"codes_measured = {sweep.codes_measured}")
    print(f"duty_pct = {sweep.duty_pct:.3f}")
    print(f"skew_ps = {sweep.skew_ps:.3f}")
    print(f"shortest_pulse_ps = {sweep.shortest_pulse_ps:.2f}")
    if sweep.codes_measured != pi_phase.CODES:
        missing = [code for code, phase in enumerate(sweep.phases_ps) if phase != phase]
        print(f"no settled clk edge for codes {missing}", file=sys.stderr)
        return 1

    result = pi_phase.linearity(sweep.phases_ps)
    print(f"inl_deg = {result['inl_deg']:.3f}")
    print(f"dnl_deg = {result['dnl_deg']:.3f}")
    print(f"nonmonotonic_codes = {result['nonmonotonic_codes']}")
    for code, phase in enumerate(sweep.phases_ps):
        print(f"# code {code:2d} phase {phase:7.2f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
