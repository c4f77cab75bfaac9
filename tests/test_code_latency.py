import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lane.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("code_latency", ROOT / "benches" / "code_latency.py")
script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(script)

PERIOD = 125e-12


def level(time, edges):
    """0 to 0.7 V, toggling at each edge with a 1 ps ramp."""
    wave = np.zeros_like(time)
    for index, edge in enumerate(edges):
        ramp = np.clip((time - edge) / 1e-12, 0, 1)
        wave += ramp if index % 2 == 0 else -ramp
    return 0.7 * wave


def write_lane(folder, ck2_delay):
    time = np.arange(0, 40 * PERIOD, 0.5e-12)
    clk_edges = [edge for period in range(40) for edge in (period * PERIOD, period * PERIOD + PERIOD / 2)]
    ck2_edges = [2 * period * PERIOD + ck2_delay for period in range(20)]
    columns = [np.zeros_like(time) for _ in range(script.LANE_COLUMNS)]
    columns[script.LANE_CLK] = level(time, clk_edges)
    columns[script.LANE_CK2] = level(time, ck2_edges)
    data = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(folder / "lane.dat", data)


@pytest.mark.parametrize("delay", [40e-12, 70e-12])
def test_ck2_delay_known_answer(tmp_path, capsys, delay):
    write_lane(tmp_path, delay)
    script.ck2_delay(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ck2_delay_min_ps"]) == pytest.approx(delay * 1e12, abs=0.1)
    assert float(printed["ck2_delay_max_ps"]) == pytest.approx(delay * 1e12, abs=0.1)


def test_ck2_delay_missing_or_garbled_lane_fails(tmp_path):
    with pytest.raises(SimulationError):
        script.ck2_delay(tmp_path)
    np.savetxt(tmp_path / "lane.dat", np.zeros((10, 6)))
    with pytest.raises(SimulationError):
        script.ck2_delay(tmp_path)


def test_step_table_without_a_step_run_fails(tmp_path):
    with pytest.raises(SimulationError):
        script.step_table(tmp_path)
