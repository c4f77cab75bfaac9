"""The transistor lane run's length and deck, and the CPU record of every ngspice run."""

import re
from pathlib import Path

import numpy as np
import pytest

from lane import lane, measure, ngspice

ROOT = Path(__file__).resolve().parents[1]
UI = 62.5e-12
PERIOD = 2 * UI


# run length

def test_stop_has_a_known_value():
    # 16 settling bits, 380 ps to the pulse peak, 8 clk periods, 16 ck2 periods and 1 clk period
    assert lane.lane_stop(380e-12) == pytest.approx(10505e-12, abs=1e-15)


def test_stop_follows_the_peak_delay():
    assert lane.lane_stop(500e-12) - lane.lane_stop(380e-12) == pytest.approx(120e-12, abs=1e-15)


@pytest.mark.parametrize("phase", np.linspace(0, 4 * PERIOD, 17, endpoint=False))
def test_last_compared_window_falls_before_the_stop_at_any_ck2_phase(phase):
    peak = 380e-12
    falls = phase + 4 * PERIOD * np.arange(60)
    windows = falls[falls > lane.SETTLE_BITS * UI + peak + 8 * PERIOD][:lane.COMPARED_WORDS]
    assert len(windows) == lane.COMPARED_WORDS
    assert windows[-1] + PERIOD < lane.lane_stop(peak)


@pytest.mark.parametrize("peak", [0.0, -380e-12, float("nan"), float("inf")])
def test_stop_refuses_a_garbled_peak(peak):
    with pytest.raises(ValueError):
        lane.lane_stop(peak)


# deck

def test_source_edges_keep_their_time_after_ten_ns():
    bits = [0] * 161 + [1] * 3
    points = [float(value) for value in lane.bit_source(bits, 0.0, 0.5, -0.5).split()]
    times = points[0::2]
    assert times[-2:] == pytest.approx([161 * UI, 161 * UI + lane.EDGE], abs=1e-16)


def lane_body():
    bits = measure.prbs7(220)
    body, columns = lane.lane_deck(bits, 0.48, 40, 33, 200 * UI, 4.25 * PERIOD, {"xlane.slp": 0.46})
    return body, columns


def test_deck_saves_every_vector_it_writes():
    body, columns = lane_body()
    lines = body.splitlines()
    saved = next(line for line in lines if line.startswith("save ")).split()[1:]
    written = next(line for line in lines if line.startswith("wrdata ")).split()[2:]
    assert len(written) == columns
    needed = [node for vector in written for node in re.findall(r"v\(([^)]+)\)", vector)]
    needed += [f"{source}#branch" for vector in written for source in re.findall(r"i\(([^)]+)\)", vector)]
    assert len(needed) == columns + 1
    assert set(needed) <= set(saved)


def test_deck_runs_at_the_lane_step():
    body, _ = lane_body()
    tran = next(line for line in body.splitlines() if line.startswith(".tran")).split()
    assert float(tran[1]) == pytest.approx(lane.LANE_STEP)
    assert float(tran[4]) == pytest.approx(lane.LANE_STEP)
    assert float(tran[2]) == pytest.approx(200 * UI)


# CPU record

@pytest.fixture
def corner(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(ngspice, "COSTS", {})
    return tmp_path


RC = "v1 a 0 pulse(0 1 0 10p 10p 50p 120p)\nr1 a b 1k\nc1 b 0 10f\n.tran 1p 1n\n.meas tran vb find v(b) at=1n"


def test_every_run_leaves_its_cpu_seconds_in_its_log(corner):
    ngspice.run(RC, corner, "rc")
    ngspice.run(RC, corner, "rc")
    last = (corner / "rc.log").read_text().strip().splitlines()[-1]
    assert last.startswith(ngspice.CPU_LINE)
    assert float(last.split()[-1]) >= 0
    assert list(ngspice.COSTS) == ["rc"]
    assert ngspice.COSTS["rc"] >= float(last.split()[-1])


def test_a_broken_deck_still_leaves_its_log_and_raises(corner):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("r1 a 0 1k\nxmissing a b nosuchcell\n.tran 1p 1n", corner, "broken")
    assert ngspice.CPU_LINE in (corner / "broken.log").read_text()


# start state

def test_source_rests_at_the_common_mode_before_the_first_bit():
    points = [float(value) for value in lane.bit_source([1, 1, 0], 0.0, 0.7, 0.2, rest=0.45).split()]
    assert points[:6] == pytest.approx([0.0, 0.45, 0.0, 0.45, lane.EDGE, 0.7])
    assert points[6:] == pytest.approx([2 * UI, 0.7, 2 * UI + lane.EDGE, 0.2])


def test_front_end_keeps_the_analog_blocks_of_the_lane():
    top = (ROOT / "circuits/rx_lane.sp").read_text()
    front = lane.front_end(top)
    lines = front.splitlines()
    cells = [line.split()[-1] for line in lines if line.startswith("x")]
    assert sorted(cells) == sorted(["rx_term", "bias", "ctle", "slicer", "slicer", "slicer_err", "thr_dac",
                                    "slicer_err"])
    assert lines[0].split()[2:] == lane.FRONT_PORTS
    assert "Cw_slp slp vss {0.15f*cscale*wscale}" in lines
    assert not any("piout" in line or "ck4" in line for line in lines)


def test_front_end_refuses_a_top_without_slicers():
    with pytest.raises(ValueError):
        lane.front_end(".subckt rx_lane a b vdd vss\nxterm a b vcm vdd vss rx_term\n.ends rx_lane\n")


START_LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
iref = 2.7505788985e-01
l.xchannel.xlegn.x1.lext#branch = -3.670697560e-09
n.xlane.xbias.ndiode#di = 7.9019736746e-08
vdd = 7.0000000000e-01
vdd#branch = -1.2e-03
xlane.nbias = 2.7505788290e-01
xlane.sln = 4.5852080219e-01
xlane.slp = 4.5852080217e-01
xlane.vcm = 4.8330038177e-01
xlane.xctle.src_n = 1.9753981230e-01
"""


def test_start_state_reads_nodes_and_leaves_out_branches_and_device_nodes():
    state = lane.start_state(START_LOG)
    assert state["xlane.slp"] == pytest.approx(0.45852080217)
    assert state["xlane.xctle.src_n"] == pytest.approx(0.1975398123)
    assert state["iref"] == pytest.approx(0.27505788985)
    assert len(state) == 7
    assert not any("#" in name for name in state)


def test_start_state_without_the_slicer_inputs_raises():
    with pytest.raises(ngspice.SimulationError):
        lane.start_state(START_LOG.replace("xlane.slp", "xlane.slq"))
    with pytest.raises(ngspice.SimulationError):
        lane.start_state("Error: no convergence\n")


def test_deck_starts_from_the_given_state():
    body, _ = lane.lane_deck(measure.prbs7(220), 0.48, 40, 33, 200 * UI, 4.25 * PERIOD,
                             lane.start_state(START_LOG))
    lines = body.splitlines()
    assert ".ic v(xlane.slp)=0.4585208022" in lines
    assert next(line for line in lines if line.startswith(".tran")).split()[-1] == "uic"
