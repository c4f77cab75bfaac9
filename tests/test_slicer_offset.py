"""Tests of the slicer offset bench's netlist handling, draws, bisection and statistics."""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from lane.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("slicer_offset", ROOT / "benches" / "slicer_offset.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def threshold_decider(thresholds, calls=None):
    """Decides high wherever the input lies above a known threshold."""
    thresholds = np.asarray(thresholds)

    def decides(points):
        if calls is not None:
            calls.append(np.array(points))
        return points > thresholds

    return decides


# netlist reading

def test_reads_devices_fins_and_gates():
    cell = bench.read_cell((CASES / "slicer_offset_cell.sp").read_text(), "latch")
    assert cell.ports == ("inp", "inn", "out", "vdd", "vss")
    assert [(device.name, device.gate, device.fins) for device in cell.devices] == [
        ("Ninp", "inp", 24), ("Ninn", "inn", 6), ("Nload", "mid", 1)]


def test_reads_the_real_slicers():
    data = bench.read_cell((ROOT / "circuits" / "slicer.sp").read_text(), "slicer")
    error = bench.read_cell((ROOT / "circuits" / "slicer_err.sp").read_text(), "slicer_err")
    assert len(data.devices) == 19
    assert len(error.devices) == 22
    assert [device.name for device in data.devices if device.gate == "inp"] == ["Ninp"]


def test_no_device_fails():
    with pytest.raises(bench.NetlistError, match="no device"):
        bench.read_cell((CASES / "slicer_offset_no_device.sp").read_text(), "latch")


def test_garbled_line_fails():
    with pytest.raises(bench.NetlistError, match="not a parameter"):
        bench.read_cell((CASES / "slicer_offset_garbled.sp").read_text(), "latch")


@pytest.mark.parametrize("text, message", [
    ("", "0 definitions"),
    (".subckt latch a vss\nN1 a a vss vss nmos_slvt nfin=2\n", "no .ends"),
    (".subckt latch a vss\nN1 a a vss vss nmos_slvt l=20n\n.ends\n", "no nfin"),
    (".subckt latch a vss\nN1 a a vss vss nmos_slvt nfin=two\n.ends\n", "not a number"),
    (".subckt latch a vss\nN1 a a vss vss nmos_slvt nfin=2 delvtrand=1m\n.ends\n", "already"),
    (".subckt latch a vss\nN1 a a vss vss nmos_slvt nfin=2\nX1 a vss inv\n.ends\n", "cannot read"),
    (".subckt latch a vss\nN1 a a vss\n.ends\n", "too few"),
    (".subckt latch a vss\nN1 a a vss vss resistor nfin=2\n.ends\n", "FinFET"),
    (".subckt latch a\n.ends\n.subckt latch a\n.ends\n", "2 definitions"),
])
def test_unreadable_cells_fail(text, message):
    with pytest.raises(bench.NetlistError, match=message):
        bench.read_cell(text, "latch")


def test_shifted_cell_adds_delvtrand_to_named_devices_only():
    cell = bench.read_cell((CASES / "slicer_offset_cell.sp").read_text(), "latch")
    text = bench.shifted_cell(cell, "latch_seed07", {"Ninp": 2.5e-3, "Nload": -1e-3})
    lines = text.splitlines()
    assert lines[0] == ".subckt latch_seed07 inp inn out vdd vss"
    assert lines[-1] == ".ends latch_seed07"
    assert [line for line in lines if "delvtrand" in line] == [
        "Ninp out inp tail vss nmos_slvt l=20n nfin=24  asej={24*ajfin} adej={24*ajfin} delvtrand=2.500000e-03",
        "Nload out mid vdd vdd pmos_slvt l=20n nfin=1 delvtrand=-1.000000e-03"]

    # the copy reads back with the same devices
    again = bench.read_cell(text.replace("delvtrand", "mult"), "latch_seed07")
    assert again.devices == cell.devices


# draws

def test_draws_repeat_for_a_seed_and_differ_between_seeds():
    assert bench.draw(3, "slicer", "Ninp", 24) == bench.draw(3, "slicer", "Ninp", 24)
    assert bench.draw(3, "slicer", "Ninp", 24) != bench.draw(4, "slicer", "Ninp", 24)
    assert bench.draw(3, "slicer", "Ninp", 24) != bench.draw(3, "slicer", "Ninn", 24)


@pytest.mark.parametrize("fins, expected", [(1, 10e-3), (4, 5e-3), (24, 10e-3 / np.sqrt(24))])
def test_draw_sigma_is_10_mv_over_the_root_of_the_fins(fins, expected):
    values = [bench.draw(seed, "slicer", "Nlnp", fins) for seed in range(4000)]
    assert np.std(values) == pytest.approx(expected, rel=0.05)
    assert abs(np.mean(values)) < 0.1 * expected


def test_resizing_one_device_leaves_the_others():
    cell = bench.read_cell((CASES / "slicer_offset_cell.sp").read_text(), "latch")
    resized = bench.read_cell((CASES / "slicer_offset_cell.sp").read_text().replace("nfin=1", "nfin=4"), "latch")
    before, after = bench.seed_shifts(cell, 5), bench.seed_shifts(resized, 5)
    assert before["Ninp"] == after["Ninp"]
    assert after["Nload"] == pytest.approx(before["Nload"] / 2)


# bisection

def test_bisection_finds_known_thresholds_within_the_resolution():
    thresholds = [-3.3e-3, 0.7e-3, 12.1e-3, -24.9e-3]
    calls = []
    found = bench.bisect_all(threshold_decider(thresholds, calls), [-0.025] * 4, [0.025] * 4, 0.4e-3)
    assert np.all(np.abs(found - thresholds) <= 0.2e-3)

    # two ends, then halving 50 mV down to 0.39 mV
    assert len(calls) == 2 + 7


def test_bisection_keeps_each_range():
    found = bench.bisect_all(threshold_decider([0.08, -0.01]), [-0.05, -0.03], [0.25, 0.02], 0.1e-3)
    assert found == pytest.approx([0.08, -0.01], abs=0.05e-3)


def test_bisection_direction_is_low_to_high():
    # a decision that is high below its threshold has no change from low to high
    with pytest.raises(ValueError, match="instances \\[0\\]"):
        bench.bisect_all(lambda points: points < 0.003, [-0.025], [0.025], 0.4e-3)


@pytest.mark.parametrize("thresholds, outside", [([0.03, 0.0], [0]), ([0.0, -0.03], [1])])
def test_bisection_fails_outside_the_range(thresholds, outside):
    with pytest.raises(ValueError, match=re.escape(f"instances {outside}")):
        bench.bisect_all(threshold_decider(thresholds), [-0.025] * 2, [0.025] * 2, 0.4e-3)


def test_bisection_asks_ends_only_for_the_ends():
    ends, middles = [], []
    bench.bisect_all(threshold_decider([0.001], middles), [-0.025], [0.025], 0.4e-3,
                     ends=threshold_decider([0.001], ends))
    assert [points.tolist() for points in ends] == [[-0.025], [0.025]]
    assert len(middles) == 7


@pytest.mark.parametrize("answer", [lambda points: (points > 0).astype(int), lambda points: (points > 0)[:1], lambda points: None])
def test_bisection_refuses_a_garbled_decision(answer):
    with pytest.raises(ValueError):
        bench.bisect_all(answer, [-0.025, -0.025], [0.025, 0.025], 0.4e-3)


@pytest.mark.parametrize("low, high, resolution", [([0.0], [0.0], 1e-3), ([0.01], [-0.01], 1e-3), ([0.0], [1.0], 0),
                                                   ([np.nan], [1.0], 1e-3), ([], [], 1e-3), ([0.0], [1.0, 2.0], 1e-3)])
def test_bisection_refuses_bad_ranges(low, high, resolution):
    with pytest.raises(ValueError):
        bench.bisect_all(threshold_decider([0.5]), low, high, resolution)


# statistics

def test_sigma_of_known_values():
    assert bench.sigma([1.0, 2.0, 3.0, 4.0, 5.0]) == pytest.approx(np.sqrt(2.5))
    assert bench.sigma([-2e-3, 2e-3]) == pytest.approx(2 * np.sqrt(2) * 1e-3)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, np.nan], [[1.0, 2.0]]])
def test_sigma_refuses_too_few_or_bad_values(values):
    with pytest.raises(ValueError):
        bench.sigma(values)


def test_worst_in_both_orders():
    assert bench.worst({3: 4e-3, 9: -7e-3}) == (9, -7e-3)
    assert bench.worst({9: -7e-3, 3: 4e-3}) == (9, -7e-3)
    assert bench.worst({3: -4e-3, 9: 7e-3}) == (9, 7e-3)
    assert bench.worst({9: 7e-3, 3: -4e-3}) == (9, 7e-3)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        bench.worst({})


def test_centre_and_memory():
    centre, memory = bench.centre_and_memory({"x_after_high": 86e-3, "x_after_low": 78e-3}, "x")
    assert centre == pytest.approx(82e-3)
    assert memory == pytest.approx(4e-3)


# deck and readings

def units(cells, after="high"):
    return [bench.Unit(f"u{index}", cell, cell, after) for index, cell in enumerate(cells)]


def readings(history, decision, label="u0"):
    return {f"history_q_{label}": history, f"history_qb_{label}": 0.0,
            f"decision_q_{label}": max(decision, 0.0), f"decision_qb_{label}": max(-decision, 0.0)}


def test_groups_hold_one_cell_and_at_most_the_deck_size():
    cells = ["slicer"] * 23 + ["slicer_err"] * 4
    spans = list(bench.groups(units(cells)))
    assert spans == [(0, 10), (10, 20), (20, 23), (23, 27)]


def test_decisions_follow_the_sign_inside_the_range():
    assert bench.read_decisions(readings(0.66, 0.2), units(["slicer"]), 0.665, clear=False).tolist() == [True]
    assert bench.read_decisions(readings(0.66, -0.1), units(["slicer"]), 0.665, clear=False).tolist() == [False]


def test_unclear_decision_at_an_end_fails():
    with pytest.raises(SimulationError, match="undecided"):
        bench.read_decisions(readings(0.66, 0.2), units(["slicer"]), 0.665, clear=True)


@pytest.mark.parametrize("history", [-0.66, 0.1])
def test_missed_history_fails(history):
    with pytest.raises(SimulationError, match="forced edges"):
        bench.read_decisions(readings(history, 0.66), units(["slicer"]), 0.665, clear=False)


def test_missing_reading_fails():
    found = readings(0.66, 0.66)
    del found["decision_qb_u0"]
    with pytest.raises(SimulationError, match="decision_qb_u0"):
        bench.read_decisions(found, units(["slicer"]), 0.665, clear=False)


def test_input_steps_from_the_forced_level_to_the_probe_before_the_deciding_edge():
    points = bench.differential_pwl(0.004, -0.025)
    assert points[0] == (0.0, -0.025)
    assert points[1][1] == -0.025 and points[2][1] == 0.004
    deciding = bench.FIRST_EDGE + bench.FORCED_EDGES * bench.PERIOD
    forced_last = deciding - bench.PERIOD
    assert forced_last + bench.PERIOD / 2 < points[1][0] < points[2][0] < deciding - 20e-12


# figures

def thresholds_for(data_offsets, error_offsets, memory=1e-3, error_centre=82e-3, check=-10e-3):
    """Thresholds after high and after low decisions that give known offsets, memories and check."""
    found = {}

    def put(label, centre):
        found[f"{label}_after_high"] = centre + memory
        found[f"{label}_after_low"] = centre - memory

    put("data_nominal", 0.2e-3)
    put("error_nominal", error_centre)
    put("data_check", 0.2e-3 + check)
    for seed, offset in data_offsets.items():
        put(f"data_seed{seed:02d}", 0.2e-3 + offset)
    for seed, offset in error_offsets.items():
        put(f"error_seed{seed:02d}", error_centre + offset)
    return found


def test_summary_takes_offsets_against_the_seed_free_cells():
    data = {1: 2e-3, 2: -2e-3, 3: 4e-3}
    error = {1: -6e-3, 2: 3e-3, 3: 0.0}
    figures, lines = bench.summary(thresholds_for(data, error), (1, 2, 3))
    assert figures["data_sigma_mv"] == pytest.approx(np.std([2, -2, 4], ddof=1))
    assert figures["error_sigma_mv"] == pytest.approx(np.std([-6, 3, 0], ddof=1))
    assert figures["error_nominal_mv"] == pytest.approx(82.0)
    assert figures["error_nominal_memory_mv"] == pytest.approx(1.0)
    assert figures["check_offset_mv"] == pytest.approx(-10.0)
    assert figures["seeds"] == 3
    assert lines[0] == "# seed  1: slicer   +2.00 mV, memory +1.00 mV; slicer_err   -6.00 mV, memory +1.00 mV"


def test_summary_picks_the_larger_sigma_and_worst_in_both_orders():
    wide = {1: 9e-3, 2: -8e-3, 3: 0.0}
    narrow = {1: 1e-3, 2: -1e-3, 3: 0.5e-3}
    for data, error, cell, seed in ((wide, narrow, "slicer", 1), (narrow, wide, "slicer_err", 1)):
        figures, lines = bench.summary(thresholds_for(data, error), (1, 2, 3))
        assert figures["offset_sigma_mv"] == pytest.approx(np.std([9, -8, 0], ddof=1))
        assert figures["worst_offset_mv"] == pytest.approx(9.0)
        assert figures["worst_seed"] == seed
        assert lines[-1] == f"# worst offset: {cell} seed {seed}, +9.00 mV"


def test_summary_fails_on_a_missing_threshold():
    found = thresholds_for({1: 1e-3, 2: 2e-3}, {1: 1e-3, 2: 2e-3})
    del found["error_seed02_after_low"]
    with pytest.raises(KeyError):
        bench.summary(found, (1, 2))


# other threshold codes, run by hand on an earlier run's folder

def test_code_defaults_to_the_rows_own_and_stays_in_range():
    assert bench.arguments([]).code == 32
    assert bench.arguments(["--code", "48"]).code == 48
    for code in ("64", "-1", "x"):
        with pytest.raises(SystemExit):
            bench.arguments(["--code", code])


def test_code_lines_put_the_high_bits_on_c4_and_c5_for_code_48():
    levels = {line.split()[0]: line.split()[-1] for line in bench.code_lines(48) if line.startswith("V")}
    assert levels == {"Vcode0": "0", "Vcode1": "0", "Vcode2": "0", "Vcode3": "0", "Vcode4": "{vdd}", "Vcode5": "{vdd}"}


def run_folder(root, header=".param vdd=0.665\n", cells=True):
    folder = root / "run" / "spec" / "slicer_offset" / "ss"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* ss\n.temp 100\n" + header)
    if cells:
        (folder / "cells.spice").write_text(".subckt slicer a b\n.ends slicer\n")
    return folder


@pytest.fixture
def clean_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"):
        monkeypatch.delenv(name, raising=False)


def test_use_run_reads_vdd_and_points_at_the_runs_files(tmp_path, clean_environment):
    folder = run_folder(tmp_path)
    assert bench.use_run(folder) == pytest.approx(0.665)
    header, netlist = bench.ngspice.corner_files()
    assert (header, netlist) == (folder / "header.spice", folder / "cells.spice")
    assert bench.os.environ["SPICE_USERINIT_DIR"] == str(tmp_path / "run" / "spice")


@pytest.mark.parametrize("header, cells", [(".param vdd=0.665\n", False), ("", True),
                                           (".param vdd=0.665\n.param vdd=0.7\n", True)])
def test_use_run_fails_without_cells_or_one_vdd(tmp_path, clean_environment, header, cells):
    with pytest.raises(SimulationError):
        bench.use_run(run_folder(tmp_path, header, cells))
