"""Timing budget a side of the eye at the slicer input, recomputed from block figures."""

import argparse
import re
import sys

import numpy as np

UI_PS = 62.5
PERIOD_PS = 125.0
CODES = 64
Q = 4.9  # 1e6 error-free bits
INL_PASSES = 1.5

# UI in one of each unit
UNITS = {"ui": 1.0, "ps": 1 / UI_PS, "deg": PERIOD_PS / 360 / UI_PS, "codes": PERIOD_PS / CODES / UI_PS}

# each figure's unit in budget(), the units the command line takes for it, and its meaning
FIGURES = {
    "jitter": ("ui", ("ui",), "random jitter, rms"),
    "tracking": ("ui", ("ui", "codes"), "tracking error at the (L+1)-word prediction, rms"),
    "code_step": ("codes", ("codes",), "code step a word at the largest slope of the run"),
    "inl": ("deg", ("deg",), "held-still interpolator INL, worse copy"),
    "spacing_error": ("ps", ("ps",), "clk to clkb spacing error"),
    "step_settling": ("ps", ("ps",), "settling error of the edge before the next code step, worse copy"),
    "aperture": ("ps", ("ps",), "slicer aperture uncertainty"),
}

ROWS = {
    "random_ui": "Random jitter and tracking, summed in rms, times Q",
    "sawtooth_ui": "Code sawtooth and quantisation",
    "inl_ui": f"Interpolator INL, passed {INL_PASSES:g} times",
    "spacing_ui": "clk to clkb spacing error",
    "settling_ui": "Interpolator step settling",
    "aperture_ui": "Slicer aperture uncertainty",
    "side_ui": "Total a side",
}


def budget(jitter, tracking, code_step, inl, spacing_error, step_settling, aperture):
    """Rows in UI a side and the eye width needed. Units are those of FIGURES."""
    given = {"jitter": jitter, "tracking": tracking, "code_step": code_step, "inl": inl,
             "spacing_error": spacing_error, "step_settling": step_settling, "aperture": aperture}
    for name, value in given.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise ValueError(f"{name} must be a number, not {value!r}")
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"{name} must be finite and not negative, not {value!r}")

    rows = {
        "random_ui": Q * float(np.hypot(jitter, tracking)),
        # four steps a word keep the phase within an eighth of the word's step of a straight line
        "sawtooth_ui": (code_step / 8 + 0.5) * UNITS["codes"],
        "inl_ui": INL_PASSES * inl * UNITS["deg"],
        "spacing_ui": spacing_error * UNITS["ps"],
        # the last edge of a code before the next step still carries what is left of its own step
        "settling_ui": step_settling * UNITS["ps"],
        "aperture_ui": aperture * UNITS["ps"],
    }
    rows["side_ui"] = sum(rows.values())
    rows["eye_width_needed_ui"] = 2 * rows["side_ui"]
    return rows


def figure(text, name):
    """One command-line figure with its unit (6deg, 1.7codes), in the unit that budget() takes."""
    unit, accepted, _ = FIGURES[name]
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([A-Za-z]+)\s*", text)
    if not match:
        raise ValueError(f"{name}: {text!r} is not a number followed by one of {', '.join(accepted)}")
    if match[2].lower() not in accepted:
        raise ValueError(f"{name}: {text!r} must be given in {' or '.join(accepted)}")
    return float(match[1]) * UNITS[match[2].lower()] / UNITS[unit]


def table(figures, rows):
    lines = ["| Item | Figure | UI |", "|---|---|---|"]
    given = {
        "random_ui": f"{figures['jitter']:.4f} and {figures['tracking']:.4f} UI rms, Q = {Q:g}",
        "sawtooth_ui": f"{figures['code_step']:.2f} codes a word",
        "inl_ui": f"{figures['inl']:.2f} degrees",
        "spacing_ui": f"{figures['spacing_error']:.3f} ps",
        "settling_ui": f"{figures['step_settling']:.3f} ps",
        "aperture_ui": f"{figures['aperture']:.3f} ps",
        "side_ui": "",
    }
    for key, label in ROWS.items():
        lines.append(f"| {label} | {given[key]} | {rows[key]:.3f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Timing budget a side of the eye at the slicer input.",
                                     epilog="Every figure carries its unit, for example --inl 6deg.")
    for name, (_, accepted, meaning) in FIGURES.items():
        parser.add_argument(f"--{name.replace('_', '-')}", required=True, metavar="VALUE",
                            help=f"{meaning}, in {' or '.join(accepted)}")
    arguments = vars(parser.parse_args(argv))
    try:
        figures = {name: figure(arguments[name], name) for name in FIGURES}
        rows = budget(**figures)
    except ValueError as error:
        parser.error(str(error))
    print(table(figures, rows))
    print(f"eye_width_needed_ui = {rows['eye_width_needed_ui']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
