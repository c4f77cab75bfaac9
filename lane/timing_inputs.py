"""Figures of the timing budget at the lane's corner."""

import sys

import numpy as np

from budget import timing_budget
from lane import measure, ngspice, pi_phase

PERIOD = 125e-12
EDGE = 15e-12
SMALL_SWING = 5e-3  # the smallest input the slicers must resolve
INSTANT_RESOLUTION = 0.05e-12
CLOCK_EDGE = 200e-12
# Settling error (ps) of the last edge of a code before the next step, worse copy, from the pi bench's
# lane-rate step run at each lane condition (corner, wscale), the slow one the worse of 0 C and 100 C.
# Benches share no results, so the lane takes it from here. Runs: signoff sim signoff/prakal.toml pi
# --corner tt --at temp=25 --at wscale=1 and --corner ff --at temp=0 --at wscale=1 on commit dd86739,
# and --corner ss --at temp=0,100 --at wscale=1 and --corner ss --at temp=100 --at wscale=2 on a copy of
# commit 828dd40 with the stepper of commit 1de06c6, which the pi bench of dd86739 equals. The tt and
# doubled-wire runs lost clock periods, which these figures include.
STEP_SETTLING_PS = {("tt", 1.0): 3.174, ("ss", 1.0): 6.103, ("ss", 2.0): 16.998, ("ff", 1.0): 0.873}


def instant_deck(cm_in, swing, offset):
    """A differential step of swing volts, centred offset seconds after the clock's source edge, against
    one data slicer."""
    if not (np.isfinite(swing) and swing > 0):
        raise ValueError(f"step swing {swing!r} must be positive")
    step = CLOCK_EDGE + offset
    low, high = cm_in - swing / 2, cm_in + swing / 2
    return "\n".join([
        "vdd vdd 0 {vdd}",
        f"vclk clks 0 pulse(0 {{vdd}} {CLOCK_EDGE - EDGE / 2:.5e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.5e} {PERIOD:.5e})",
        "rclk clks clk 100",
        f"vinp inp 0 pwl(0 {low} {step - 5e-12:.5e} {low} {step + 5e-12:.5e} {high})",
        f"vinn inn 0 pwl(0 {high} {step - 5e-12:.5e} {high} {step + 5e-12:.5e} {low})",
        "xs inp inn clk q qb vdd 0 slicer", "cq q 0 1f", "cqb qb 0 1f",
        f".tran 0.25p {CLOCK_EDGE + 100e-12:.5e} 0 0.5p",
        f".meas tran vq find v(q) at={CLOCK_EDGE + 90e-12:.5e}",
        ".meas tran tclk when v(clk)={vdd/2} rise=1",
    ])


def sampling_instant(folder, cm_in, vdd, swing, resolution=INSTANT_RESOLUTION, name="budget_instant"):
    """The slicer's sampling instant after its clock's 50 % crossing, for a step of swing volts."""
    crossing = []

    def decides_low(offset):
        values = ngspice.values(ngspice.run(instant_deck(cm_in, swing, offset), folder, name))
        crossing.append(values["tclk"])
        return values["vq"] < vdd / 2

    # a step before the sampling instant is seen as high
    offset = measure.bisect(decides_low, -40e-12, 30e-12, resolution)
    return CLOCK_EDGE + offset - crossing[-1]


def spread(instants):
    """Largest less smallest instant, in seconds."""
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or len(instants) < 2 or not np.all(np.isfinite(instants)):
        raise ValueError(f"need two or more finite sampling instants, not {instants!r}")
    return float(instants.max() - instants.min())


def interpolator_figures(sweep):
    """Held-still INL of the worse copy in degrees, and the clk to clkb spacing error in ps."""
    if sweep.codes_measured != pi_phase.CODES or sweep.codes_measured_b != pi_phase.CODES:
        raise ValueError("the interpolator did not hold every code still on both copies")
    inl = max(pi_phase.linearity(phases)["inl_deg"] for phases in (sweep.phases_ps, sweep.phases_b_ps))
    if not (np.isfinite(sweep.spacing_error_ps) and sweep.spacing_error_ps >= 0):
        raise ValueError(f"bad spacing error {sweep.spacing_error_ps!r}")
    return {"inl": inl, "spacing_error": float(sweep.spacing_error_ps)}


def step_settling(corner, wscale):
    """The committed step settling error of a lane condition. A condition the pi bench has not run takes
    the largest one, since no figure of its own exists."""
    if (corner, float(wscale)) in STEP_SETTLING_PS:
        return STEP_SETTLING_PS[corner, float(wscale)]
    print(f"no pi bench step settling at {corner} with wscale {wscale}, the largest committed one is taken",
          file=sys.stderr)
    return max(STEP_SETTLING_PS.values())


def model_figures(track):
    """Jitter in UI rms, tracking error in UI rms and the code step a word at the run's largest slope, from
    one track run."""
    missing = {"jitter_ui_rms", "tracking_rms_codes", "slope_peak_codes"} - set(track)
    if missing:
        raise ValueError(f"the model's track run printed no {', '.join(sorted(missing))}")
    return {"jitter": track["jitter_ui_rms"], "tracking": track["tracking_rms_codes"] * timing_budget.UNITS["codes"],
            "code_step": track["slope_peak_codes"]}


def worst_seed(tracks, sweep, instants, settling):
    """The seed whose track run needs the widest eye, with its figures and rows; tracks maps seed to the
    run's printed figures."""
    if not tracks:
        raise ValueError("no track runs of the model")
    fixed = {**interpolator_figures(sweep), "step_settling": settling, "aperture": spread(instants) * 1e12}
    results = {}
    for seed, track in tracks.items():
        figures = {**model_figures(track), **fixed}
        results[seed] = figures, timing_budget.budget(**figures)
    seed = max(results, key=lambda seed: (results[seed][1]["eye_width_needed_ui"], -seed))
    return (seed, *results[seed])


def budget_lines(tracks, sweep, instants, settling):
    """The worst seed's figures and rows as printed name and value pairs, eye_width_needed_ui last.
    settling is the step settling error in ps."""
    seed, figures, rows = worst_seed(tracks, sweep, instants, settling)
    units = {"jitter": "ui_rms", "tracking": "ui_rms", "code_step": "codes", "inl": "deg", "spacing_error": "ps",
             "step_settling": "ps", "aperture": "ps"}
    lines = [("budget_seed", seed)]
    lines += [(f"budget_{name}_{units[name]}", value) for name, value in figures.items()]
    lines += [(f"budget_{name}", value) for name, value in rows.items() if name != "eye_width_needed_ui"]
    return lines + [("eye_width_needed_ui", rows["eye_width_needed_ui"])]
