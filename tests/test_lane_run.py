"""The transistor lane run's length and deck, and the CPU record of every ngspice run."""

import re

import numpy as np
import pytest

from lane import lane, measure, ngspice

UI = 62.5e-12
PERIOD = 2 * UI


# run length

def test_stop_has_a_known_value():
    # 32 settling bits, 380 ps to the pulse peak, 8 clk periods, 17 ck2 periods and 2 clk periods
    assert lane.lane_stop(380e-12) == pytest.approx(12130e-12, abs=1e-15)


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
    body, columns = lane.lane_deck(bits, 0.48, 40, 33, 200 * UI, 4.25 * PERIOD)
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
