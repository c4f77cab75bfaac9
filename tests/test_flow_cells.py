import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

FLOW = Path(__file__).resolve().parent.parent / "flow"

_spec = importlib.util.spec_from_file_location("flow_cells", FLOW / "cells.py")
cells = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cells)

CASES = Path(__file__).resolve().parent / "cases" / "flow"

# each module with the cells of its submodules, its own cells and its instances, from synth_stat_hier.txt
KNOWN = {
    "deser2": (2876, 2876, 1),
    "adapt": (2163, 2163, 1),
    "gamma_table": (4380, 4380, 1),
    "map_est": (2281 + 140 + 137 + 137, 2281, 1),
    "recip_table": (140 + 137 + 137, 140 + 137 + 137, 3),
    "pi_decoder": (27, 27, 1),
    "sequencer": (378, 378, 1),
    "regs": (5731, 5731, 1),
    "prbs_gen": (298, 298, 1),
    "prbs_check": (864, 864, 1),
    "rx_logic": (19619, 207, 1),
}


def case(name):
    return (CASES / name).read_text()


@pytest.mark.parametrize("module", sorted(KNOWN))
def test_cells_of_each_module(module):
    found = cells.by_module(case("synth_stat_hier.txt"))[module]
    assert (found["cells"], found["own"], found["instances"]) == KNOWN[module]


def test_submodules_are_named():
    found = cells.by_module(case("synth_stat_hier.txt"))
    assert found["map_est"]["within"] == {"recip_table"}
    assert found["regs"]["within"] == set()
    assert found["rx_logic"]["within"] == set(cells.MODULES) - {"rx_logic"}


def test_printed_figures():
    text = cells.table(cells.by_module(case("synth_stat_hier.txt")), 16665)
    lines = text.splitlines()
    assert "cells_map_est = 2695" in lines
    assert "cells_rx_logic = 19619" in lines
    assert "cells_rx_logic_glue = 207" in lines
    assert "cells_flat = 16665" in lines
    assert len([line for line in lines if line.startswith("cells_")]) == len(cells.MODULES) + 2


def work_with(tmp_path, hierarchical, flat):
    for name, stat in [("hierarchical", hierarchical), ("flat", flat)]:
        report = tmp_path.joinpath("cells", name, "reports", *cells.bench.RUN, "synth_stat.txt")
        report.parent.mkdir(parents=True)
        report.write_text(stat)
    return tmp_path / "cells"


def test_flat_total_from_its_own_run(tmp_path):
    work = work_with(tmp_path, case("synth_stat_hier.txt"), case("synth_stat.txt"))
    result, flat = cells.figures(work)
    assert (result["map_est"]["cells"], flat) == (2695, 121375)


def test_instances_multiply_their_cells():
    stat = case("synth_stat_hier.txt")
    stat = stat.replace("        3        - submodules\n        1        -   recip_table$rx_logic.estimator.ratio",
                        "        4        - submodules\n        2        -   recip_table$rx_logic.estimator.ratio")
    stat = stat.replace("    19619 2.21E+03 cells", "    19759 2.21E+03 cells")
    found = cells.by_module(stat)
    assert found["map_est"]["cells"] == 2695 + 140
    assert (found["recip_table"]["cells"], found["recip_table"]["instances"]) == (554, 4)
    assert found["rx_logic"]["cells"] == 19759


def test_module_left_out_fails():
    # pi_decoder folded into rx_logic, as a flattening keep size would do
    stat = case("synth_stat_hier.txt")
    start = stat.index("=== pi_decoder")
    stat = stat[:start] + stat[stat.index("=== prbs_check"):]
    stat = stat.replace("        1        -   pi_decoder$rx_logic.decoder\n", "")
    stat = stat.replace("        9        - submodules", "        8        - submodules")
    stat = stat.replace("      207   29.889 cells", "      234   29.889 cells")
    with pytest.raises(cells.ReportError, match="pi_decoder"):
        cells.by_module(stat)


def test_module_without_statistics_fails():
    stat = case("synth_stat_hier.txt")
    start = stat.index("=== map_est")
    stat = stat[:start] + stat[stat.index("=== pi_decoder"):]
    with pytest.raises(cells.ReportError, match="map_est"):
        cells.by_module(stat)


def test_flat_synthesis_fails():
    with pytest.raises(cells.ReportError):
        cells.by_module(case("synth_stat.txt"))


@pytest.mark.parametrize("change", [
    ("     2281  240.847 cells", "     2281  240.847 cels"),
    ("     2281  240.847 cells", "     22 81  240.847 cells"),
    ("     2281  240.847 cells", "     4562  240.847 cells"),
    ("        1        -   recip_table$rx_logic.estimator.sigma_table", "        1        -"),
    ("        1        -   recip_table$rx_logic.estimator.sigma_table", "        one      -   recip_table$x"),
    ("        3        - submodules", "        6        - submodules"),
    ("    19619 2.21E+03 cells", "    39238 2.21E+03 cells"),
    ("=== design hierarchy ===", "=== design hierarchy ===\n=== rx_logic ==="),
])
def test_garbled_statistics_fail(change):
    stat = case("synth_stat_hier.txt")
    assert change[0] in stat
    with pytest.raises(cells.ReportError):
        cells.by_module(stat.replace(*change, 1))


def test_cut_statistics_fail():
    stat = case("synth_stat_hier.txt")
    with pytest.raises(cells.ReportError):
        cells.by_module(stat[:stat.index("=== design hierarchy ===")])


@pytest.mark.parametrize("left_out", ["hierarchical", "flat"])
def test_missing_report_exits_non_zero(tmp_path, left_out):
    work = work_with(tmp_path, case("synth_stat_hier.txt"), case("synth_stat.txt"))
    work.joinpath(left_out, "reports", *cells.bench.RUN, "synth_stat.txt").unlink()
    done = subprocess.run([sys.executable, str(FLOW / "cells.py"), "--read"], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "missing or empty" in done.stderr
    assert "cells_" not in done.stdout
