"""Interpolator testbench: both copies held at every code, then one chained run of code steps."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lane import ngspice, pi_phase  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELLS = {name: ROOT / "circuits" / f"{name}.sp" for name in ("slicer", "slicer_err", "divider")}

# The lane's clock loads: the even and error slicers and the divider's input on clk, the odd slicer and
# the dummy error slicer on clkb. Slicer inputs sit 10 mV apart at the CTLE's output level (0.62 vdd),
# and 3 fF on each clock stands for the demux latches.
LOADS = """
Vcmp slicer_inp 0 {0.62*vdd+0.005}
Vcmn slicer_inn 0 {0.62*vdd-0.005}
Vthp slicer_thp 0 {0.62*vdd}
Vthn slicer_thn 0 {0.62*vdd}
Xeven slicer_inp slicer_inn clk even_q even_qb vdd 0 slicer
Xerror slicer_inp slicer_inn slicer_thp slicer_thn clk error_q error_qb vdd 0 slicer_err
Xodd slicer_inp slicer_inn clkb odd_q odd_qb vdd 0 slicer
Xdummy slicer_inp slicer_inn slicer_thp slicer_thn clkb dummy_q dummy_qb vdd 0 slicer_err
Vrstb divider_rstb 0 {vdd}
Xdivider clk divider_rstb divider_ck4 divider_ck4b divider_ck2 vdd 0 divider
Cclk clk 0 {3f*cscale}
Cclkb clkb 0 {3f*cscale}
"""


def main():
    header, netlist = ngspice.corner_files()
    text = netlist.read_text().lower()
    includes = [path for cell, path in CELLS.items() if f".subckt {cell} " not in text]
    folder = ngspice.workdir()

    sweep = pi_phase.simulate_held(folder, loads=LOADS, includes=includes)
    print(f"codes_measured = {sweep.codes_measured}")
    print(f"codes_measured_clkb = {sweep.codes_measured_b}")
    print(f"duty_clk_pct = {sweep.duty_pct:.3f}")
    print(f"duty_clkb_pct = {sweep.duty_b_pct:.3f}")
    print(f"spacing_error_ps = {sweep.spacing_error_ps:.3f}")
    for code, (phase, phase_b) in enumerate(zip(sweep.phases_ps, sweep.phases_b_ps)):
        print(f"# code {code:2d} clk {phase:7.2f} ps clkb {phase_b:7.2f} ps")

    complete = True
    for suffix, phases, count in (("", sweep.phases_ps, sweep.codes_measured),
                                  ("_clkb", sweep.phases_b_ps % (pi_phase.PERIOD * 1e12), sweep.codes_measured_b)):
        if count != pi_phase.CODES:
            missing = [code for code, phase in enumerate(phases) if phase != phase]
            print(f"codes not held still on clk{suffix[1:] and 'b'}: {missing}", file=sys.stderr)
            complete = False
            continue
        result = pi_phase.linearity(phases)
        print(f"inl_deg{suffix} = {result['inl_deg']:.3f}")
        print(f"dnl_deg{suffix} = {result['dnl_deg']:.3f}")
        print(f"nonmonotonic_codes{suffix} = {result['nonmonotonic_codes']}")
    # The step run is judged against the held-still phases of both copies. Without all of them its
    # figures are not printed, and the rows that read them stay unmeasured.
    if not complete:
        print("no step run: a held-still phase is missing", file=sys.stderr)
        return 0

    steps = pi_phase.simulate_steps(folder, sweep, loads=LOADS, includes=includes)
    print(f"shortest_pulse_ps = {steps.shortest_pulse_ps:.2f}")
    print(f"settling_periods = {max(steps.settling_periods, steps.settling_periods_b)}")
    print(f"settling_periods_clk = {steps.settling_periods}")
    print(f"settling_periods_clkb = {steps.settling_periods_b}")
    print(f"steps = {steps.steps}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
