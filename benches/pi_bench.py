"""Interpolator testbench: both copies held at every code, then one chain of stepper moves at the lane's rate."""

import resource
import sys
from pathlib import Path

import numpy as np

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


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    header, netlist = ngspice.corner_files()
    text = netlist.read_text().lower()
    includes = [path for cell, path in CELLS.items() if f".subckt {cell} " not in text]
    folder = ngspice.workdir()

    sweep = pi_phase.simulate_held(folder, loads=LOADS, includes=includes)
    held_seconds = cpu_seconds()
    print(f"codes_measured = {min(sweep.codes_measured, sweep.codes_measured_b)}")
    print(f"codes_measured_clk = {sweep.codes_measured}")
    print(f"codes_measured_clkb = {sweep.codes_measured_b}")
    print(f"duty_clk_pct = {sweep.duty_pct:.3f}")
    print(f"duty_clkb_pct = {sweep.duty_b_pct:.3f}")
    print(f"spacing_error_ps = {sweep.spacing_error_ps:.3f}")
    print(f"held_cpu_seconds = {held_seconds:.1f}")
    for code, (phase, phase_b) in enumerate(zip(sweep.phases_ps, sweep.phases_b_ps)):
        print(f"# code {code:2d} clk {phase:7.2f} ps clkb {phase_b:7.2f} ps")

    copies = {}
    for name, phases, count in (("clk", sweep.phases_ps, sweep.codes_measured),
                                ("clkb", sweep.phases_b_ps % (pi_phase.PERIOD * 1e12), sweep.codes_measured_b)):
        if count != pi_phase.CODES:
            missing = [code for code, phase in enumerate(phases) if phase != phase]
            print(f"codes not held still on {name}: {missing}", file=sys.stderr)
            continue
        copies[name] = pi_phase.linearity(phases)
        for figure in ("inl_deg", "dnl_deg", "nonmonotonic_codes"):
            value = copies[name][figure]
            print(f"{figure}_{name} = {value:.3f}" if isinstance(value, float) else f"{figure}_{name} = {value}")
    # Without every held-still phase of both copies no linearity or step figure is printed, and the rows
    # that read them stay unmeasured.
    if len(copies) != 2:
        print("no step run: a held-still phase is missing", file=sys.stderr)
        return 0
    print(f"inl_deg = {max(copy['inl_deg'] for copy in copies.values()):.3f}")
    print(f"nonmonotonic_codes = {max(copy['nonmonotonic_codes'] for copy in copies.values())}")

    steps = pi_phase.simulate_lane_steps(folder, sweep, loads=LOADS, includes=includes)
    clk, clkb = steps["clk"], steps["clkb"]
    print(f"steps = {len(steps['changes'])}")
    print(f"shortest_pulse_ps = {min(clk['pulse'], clkb['pulse']):.2f}")
    print(f"longest_period_ps = {max(clk['period'], clkb['period']):.2f}")
    print(f"settling_error_ps = {max(clk['errors'].max(), clkb['errors'].max()):.3f}")
    states = steps["states"]
    for name, copy in (("clk", clk), ("clkb", clkb)):
        print(f"shortest_pulse_ps_{name} = {copy['pulse']:.2f}")
        print(f"longest_period_ps_{name} = {copy['period']:.2f}")
        print(f"settling_error_ps_{name} = {copy['errors'].max():.3f}")
        print(f"arrivals_shown_{name} = {copy['shown']}")
        print(f"latency_min_ps_{name} = {copy['latency'].min() * 1e12:.1f}")
        print(f"latency_max_ps_{name} = {copy['latency'].max() * 1e12:.1f}")
        print(f"moved_edge_min_{name} = {copy['edges'].min()}")
        print(f"moved_edge_max_{name} = {copy['edges'].max()}")
        worst = int(np.argmax(copy["errors"]))
        print(f"# {name}: worst settling on state {states[worst + 1]} after {states[worst]}, step {worst + 1}")
    for index, (old, new) in enumerate(zip(states[:-1], states[1:])):
        errors = [f"{copy['errors'][index]:5.2f}" if index < len(copy["errors"]) else "  -  " for copy in (clk, clkb)]
        print(f"# step {index + 1:2d} {old} to {new}: change {steps['changes'][index] * 1e12:8.1f} ps,"
              f" edges {clk['edges'][index]}, {clkb['edges'][index]}, settling error {errors[0]}, {errors[1]} ps")
    print(f"step_cpu_seconds = {cpu_seconds() - held_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
