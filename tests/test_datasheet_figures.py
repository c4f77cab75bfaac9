"""The datasheet's energy breakdown and margin scan on inputs with known answers."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from doc.energy_breakdown import RunError, breakdown, spice_value
from doc.plots.make_plots import margin_scan, wrap_offset

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "tests/cases/energy_run"
UI = 62.5e-12


# energy breakdown

@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "tt"
    shutil.copytree(RUN, folder)
    return folder


def edit(folder, name, old, new):
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_breakdown_of_known_run():
    # 0.25 mA and 0.05 mA at 1 V, and 10 uA of reference, all at 16 Gb/s
    shares = breakdown(RUN)
    assert shares["xdiv"] == pytest.approx(0.015625)
    assert shares["xdrv"] == pytest.approx(0.003125)
    assert shares["iref"] == pytest.approx(0.000625)
    assert shares["xclk"] == 0
    assert shares["rest"] == pytest.approx(0.05 - 0.019375)
    assert shares["total"] == 0.05


def test_resistor_into_a_low_driver_counts_once(run):
    # the load now runs from vdd into the driver held low: 0.05 mA from vdd, not twice and not none
    edit(run, "cells.spice", "Rload y vss", "Rload y vdd")
    edit(run, "lane_start.log", "xlane.out = 1.0000000000e+00", "xlane.out = 0.0000000000e+00")
    assert breakdown(run)["xdrv"] == pytest.approx(0.003125)


def test_low_driver_into_ground_draws_nothing(run):
    edit(run, "lane_start.log", "xlane.out = 1.0000000000e+00", "xlane.out = 0.0000000000e+00")
    assert breakdown(run)["xdrv"] == 0


def test_supply_and_rscale_scale_the_share(run):
    edit(run, "header.spice", "rscale=2", "rscale=1")
    assert breakdown(run)["xdiv"] == pytest.approx(2 * 0.015625)


@pytest.mark.parametrize("text, value", [("1k*rscale", 2e3), ("{17.36k*rscale}", 34.72e3), ("2e-05", 2e-5),
                                         ("1meg", 1e6), ("8f*cscale", 8e-15)])
def test_spice_values(text, value):
    assert spice_value(text, {"rscale": 2, "cscale": 1}) == pytest.approx(value)


def test_unknown_parameter_fails():
    with pytest.raises(RunError):
        spice_value("1k*wscale", {"rscale": 1})


@pytest.mark.parametrize("name, old, new", [
    ("lane_start.log", "vdd = 1.0000000000e+00", "vdd_wrong = 1"),
    ("lane_start.log", "xlane.mid = 5.0000000000e-01", "xlane.mid = garbled"),
    ("command.log", "energy_pj_per_bit = 0.05", "energy = 0.05"),
    ("command.log", "energy_pj_per_bit = 0.05", "energy_pj_per_bit = 0.01"),
    ("lane_start.sp", "xlane c iref vdd 0 rx_front", "* no instance"),
    ("cells.spice", ".subckt divider_cell", ".subckt other_cell"),
])
def test_garbled_run_fails(run, name, old, new):
    edit(run, name, old, new)
    with pytest.raises(RunError):
        breakdown(run)


def test_missing_file_fails(run):
    (run / "lane_start.log").unlink()
    with pytest.raises(RunError):
        breakdown(run)


def test_command_line_fails_on_a_missing_folder(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "doc/energy_breakdown.py"), str(tmp_path / "none")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr


# margin scan

def trapezoid_nrz(bits, amplitude, edge, delay=0.0, step=0.1e-12):
    """NRZ with linear edges of the given width centred on the bit boundaries, shifted by delay."""
    time = np.arange(0, len(bits) * UI, step)
    position = (time - delay) / UI
    index = np.clip(np.floor(position).astype(int), 0, len(bits) - 1)
    level = np.where(np.asarray(bits)[index] > 0, amplitude, -amplitude)
    previous = np.where(np.asarray(bits)[np.clip(index - 1, 0, None)] > 0, amplitude, -amplitude)
    following = np.where(np.asarray(bits)[np.clip(index + 1, None, len(bits) - 1)] > 0, amplitude, -amplitude)
    into = (position - index) * UI
    volts = level.astype(float)
    early = into < edge / 2
    volts[early] = (previous[early] + (level[early] - previous[early]) * (0.5 + into[early] / edge))
    late = into > UI - edge / 2
    volts[late] = (level[late] + (following[late] - level[late]) * (into[late] - UI + edge / 2) / edge)
    return time, volts


BITS = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0]


def test_margin_scan_of_trapezoid_nrz():
    # 50 mV a side and 20 ps edges: 100 mVppd flat over the middle 42.5 ps, falling to zero at the boundary
    time, volts = trapezoid_nrz(BITS, 0.05, 20e-12)
    offsets = np.array([0.0, 15e-12, -15e-12, 26.25e-12, -26.25e-12, 31.25e-12])
    eye, openings = margin_scan(time, volts, UI, 2 * UI, 30 * UI, offsets)
    assert eye.width_ui == pytest.approx(1.0, abs=0.01)
    assert openings[:3] == pytest.approx([0.1, 0.1, 0.1], abs=1e-4)
    # 5 ps from the boundary on a 20 ps edge: half the swing
    assert openings[3:5] == pytest.approx([0.05, 0.05], abs=1e-3)
    assert openings[5] == pytest.approx(0.0, abs=1e-3)


def test_margin_scan_follows_a_delayed_eye():
    # the same signal 20 ps later: the centre moves from 31.25 to 51.25 ps, and the scan about it stays
    time, volts = trapezoid_nrz(BITS, 0.05, 20e-12, delay=20e-12)
    eye, openings = margin_scan(time, volts, UI, 2 * UI, 30 * UI, [0.0, 26.25e-12])
    assert eye.centre_s == pytest.approx(51.25e-12, abs=0.5e-12)
    assert openings == pytest.approx([0.1, 0.05], abs=1e-3)


def test_margin_scan_goes_negative_past_the_crossing():
    # a slow 60 ps edge crosses zero at the boundary, so a sample 5 ps inside the next bit reads wrong
    time, volts = trapezoid_nrz(BITS, 0.05, 60e-12)
    _, openings = margin_scan(time, volts, UI, 2 * UI, 30 * UI, [0.0, 31.25e-12])
    assert openings[0] > 0.05
    assert openings[1] == pytest.approx(0.0, abs=2e-3)


def test_wrap_offset_keeps_its_sign():
    assert wrap_offset(25e-12, 20e-12, UI) == pytest.approx(5e-12)
    assert wrap_offset(15e-12, 20e-12, UI) == pytest.approx(-5e-12)
    assert wrap_offset(60e-12, 2e-12, UI) == pytest.approx(-4.5e-12)


def test_margin_scan_refuses_bad_input():
    time, volts = trapezoid_nrz(BITS, 0.05, 20e-12)
    with pytest.raises(ValueError):
        margin_scan(time, volts, UI, 2 * UI, 30 * UI, [UI])
    with pytest.raises(ValueError):
        margin_scan(time, np.full_like(volts, 0.05), UI, 2 * UI, 30 * UI, [0.0])
    with pytest.raises(ValueError):
        margin_scan(time, volts, UI, 2 * UI, 6 * UI, [0.0])
