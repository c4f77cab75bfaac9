import importlib.util
import sys
from pathlib import Path

import pytest

FLOW = Path(__file__).resolve().parent.parent / "flow"
sys.path.insert(0, str(FLOW))

# loaded under its own name, because the channel's tests import channel/bench.py as bench
_spec = importlib.util.spec_from_file_location("flow_bench", FLOW / "bench.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# route violations

def test_violations_of_the_last_iteration():
    assert bench.route_violations(case("route.log")) == 0


def test_violations_left_after_routing():
    log = case("route.log") + "[INFO DRT-0199]   Number of violations = 17.\n"
    assert bench.route_violations(log) == 17


@pytest.mark.parametrize("log", ["", "[INFO DRT-0198] Complete detail routing.\n",
                                 "[INFO DRT-0199]   Number of violations = many.\n"])
def test_route_log_without_a_count_fails(log):
    with pytest.raises(bench.ReportError):
        bench.route_violations(log)


# slack

def test_slack_in_ns_at_its_own_corner():
    report = case("timing.rpt")
    assert bench.worst_slack(report, "setup", "slow") == pytest.approx(0.0125, rel=1e-6)
    assert bench.worst_slack(report, "hold", "fast") == pytest.approx(0.00375, rel=1e-6)


def test_negative_slack_keeps_its_sign():
    report = case("timing.rpt").replace("setup_slack slow 12.5", "setup_slack slow -12.5")
    assert bench.worst_slack(report, "setup", "slow") == pytest.approx(-0.0125, rel=1e-6)


def test_slack_follows_the_time_unit():
    report = case("timing.rpt").replace("9.999999960041972e-13", "1e-09")
    assert bench.worst_slack(report, "setup", "slow") == pytest.approx(12.5)


def test_corners_are_not_swapped():
    lines = case("timing.rpt").splitlines()
    report = "\n".join([lines[0], *reversed(lines[1:])])
    assert bench.worst_slack(report, "setup", "slow") == pytest.approx(0.0125, rel=1e-6)
    assert bench.worst_slack(report, "hold", "fast") == pytest.approx(0.00375, rel=1e-6)


@pytest.mark.parametrize("change", [
    ("time_unit_s 9.999999960041972e-13\n", ""),
    ("time_unit_s 9.999999960041972e-13", "time_unit_s ps"),
    ("hold_slack fast 3.75\n", ""),
    ("hold_slack fast 3.75", "hold_slack fast"),
    ("hold_slack fast 3.75", "hold_slack fast INF"),
    ("setup_slack slow 12.5", "setup_slack slow 1.0000000190432691e+42"),
])
def test_slack_report_missing_or_garbled_fails(change):
    report = case("timing.rpt").replace(*change)
    with pytest.raises(bench.ReportError):
        bench.worst_slack(report, "setup", "slow")
        bench.worst_slack(report, "hold", "fast")


# derate

def test_derate_is_the_smallest_applied():
    assert bench.derate_percent(case("applied.sdc")) == pytest.approx(4.0)


def test_derate_written_for_both_kinds_at_once():
    sdc = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert bench.derate_percent(sdc) == pytest.approx(5.0)


@pytest.mark.parametrize("sdc", [
    "set_timing_derate -early 0.9000\nset_timing_derate -late 1.0500\n",
    "set_timing_derate -late 1.0500\nset_timing_derate -early 0.9000\n",
])
def test_derate_picks_the_smaller_in_either_order(sdc):
    assert bench.derate_percent(sdc) == pytest.approx(5.0)


def test_swapped_derate_is_negative():
    sdc = "set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n"
    assert bench.derate_percent(sdc) == pytest.approx(-5.0)


@pytest.mark.parametrize("sdc", [
    "",
    "set_timing_derate -late 1.0500\n",
    "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -late 1.0500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late -data 1.0500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late high\n",
    "set_timing_derate -early -sideways 0.9500\nset_timing_derate -late 1.0500\n",
])
def test_derate_missing_or_garbled_fails(sdc):
    with pytest.raises(bench.ReportError):
        bench.derate_percent(sdc)


# files

def test_missing_report_fails(tmp_path):
    with pytest.raises(bench.ReportError):
        bench.figures(tmp_path)


def test_other_slacks_are_kept_apart():
    report = case("timing.rpt")
    assert bench.worst_slack(report, "map_est_setup", "slow") == pytest.approx(-19.1765, rel=1e-6)
    assert bench.worst_slack(report, "bus_hold", "fast") == pytest.approx(0.0065, rel=1e-6)
    assert bench.worst_slack(report, "setup", "slow") == pytest.approx(0.0125, rel=1e-6)


# capture edge

def test_first_capture_edge_after_each_launch():
    import capture_edge
    delays = capture_edge.next_edges([100e-12, 350e-12, 600e-12], [80e-12, 180e-12, 305e-12, 430e-12])
    assert delays == pytest.approx([80e-12, 80e-12])


def test_capture_edge_at_the_launch_is_not_taken():
    import capture_edge
    assert capture_edge.next_edges([100e-12], [100e-12, 225e-12]) == pytest.approx([125e-12])


def test_no_capture_clock_fails():
    import capture_edge
    with pytest.raises(ValueError):
        capture_edge.next_edges([100e-12], [])


# cells

def test_cell_count_from_synthesis_statistics():
    assert bench.cell_count(case("synth_stat.txt")) == 121375


def test_cell_count_missing_fails():
    with pytest.raises(bench.ReportError):
        bench.cell_count("=== rx_logic ===\n")


# bus arrival window

def test_bus_window_in_ns_at_its_own_corner():
    report = case("timing.rpt")
    assert bench.bus_window(report, "slow") == pytest.approx((0.1315, 0.262), rel=1e-6)
    assert bench.bus_window(report, "fast") == pytest.approx((0.08825, 0.171), rel=1e-6)


def test_bus_window_ends_before_it_starts_fails():
    report = case("timing.rpt").replace("bus_arrival_latest fast 171.0", "bus_arrival_latest fast 71.0")
    with pytest.raises(bench.ReportError):
        bench.bus_window(report, "fast")


@pytest.mark.parametrize("change", [
    ("bus_arrival_latest slow 262.0\n", ""),
    ("bus_arrival_earliest slow 131.5", "bus_arrival_earliest slow 1e+30"),
    ("bus_arrival_earliest slow 131.5", "bus_arrival_earliest slow early"),
    ("bus_arrival_earliest slow 131.5", "bus_arrival_earliest typical 131.5"),
])
def test_bus_window_missing_or_garbled_fails(change):
    report = case("timing.rpt").replace(*change)
    with pytest.raises(bench.ReportError):
        bench.bus_window(report, "slow")


def test_figure_twice_in_the_report_fails():
    report = case("timing.rpt") + "hold_slack fast 90.0\n"
    with pytest.raises(bench.ReportError):
        bench.worst_slack(report, "hold", "fast")


# step times

def test_step_times_with_hours():
    wall, cpu = bench.step_times(case("step.log"))
    assert wall == pytest.approx(3723.5)
    assert cpu == pytest.approx(9012.5)


def test_step_times_under_an_hour():
    log = "Elapsed time: 2:48.56[h:]min:sec. CPU time: user 173.49 sys 2.90 (104%). Peak memory: 805220KB.\n"
    assert bench.step_times(log) == pytest.approx((168.56, 176.39))


@pytest.mark.parametrize("log", ["", "[INFO DRT-0198] Complete detail routing.\n",
                                 "Elapsed time: 2:48.56[h:]min:sec. CPU time: user many sys 2.90 (104%).\n"])
def test_step_without_times_fails(log):
    with pytest.raises(bench.ReportError):
        bench.step_times(log)


def test_stage_times_in_flow_order(tmp_path):
    (tmp_path / "5_2_route.log").write_text(case("step.log"))
    (tmp_path / "1_2_yosys.log").write_text(
        "Elapsed time: 0:10.00[h:]min:sec. CPU time: user 9.00 sys 1.00 (100%). Peak memory: 1KB.\n")
    times = bench.stage_times(tmp_path)
    assert list(times) == ["1_2_yosys", "5_2_route"]
    assert times["1_2_yosys"] == pytest.approx((10.0, 10.0))


def test_stage_times_without_logs_fails(tmp_path):
    with pytest.raises(bench.ReportError):
        bench.stage_times(tmp_path)


def test_stage_with_an_unfinished_log_fails(tmp_path):
    (tmp_path / "1_2_yosys.log").write_text(case("step.log"))
    (tmp_path / "2_1_floorplan.log").write_text("[INFO IFP-0001] Added 1000 rows.\n")
    with pytest.raises(bench.ReportError):
        bench.stage_times(tmp_path)


def test_figures_of_a_finished_run(tmp_path):
    logs = tmp_path.joinpath("logs", *bench.RUN)
    reports = tmp_path.joinpath("reports", *bench.RUN)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(case("route.log"))
    (reports / "6_prakal_timing.rpt").write_text(case("timing_full.rpt"))
    (reports / "6_prakal_applied.sdc").write_text(case("applied.sdc"))
    (reports / "synth_stat.txt").write_text(case("synth_stat.txt"))
    found = bench.figures(tmp_path)
    assert found["route_violations"] == 0
    assert found["setup_slack_ns"] == pytest.approx(-17.4625, rel=1e-6)
    assert found["hold_slack_ns"] == pytest.approx(0.00375, rel=1e-6)
    assert found["setup_slack_fast_ns"] == pytest.approx(-8.0, rel=1e-6)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.04125, rel=1e-6)
    assert found["bus_hold_slack_fast_ns"] == pytest.approx(0.00825, rel=1e-6)
    assert found["bus_earliest_fast_ns"] == pytest.approx(0.08825, rel=1e-6)
    assert found["bus_latest_slow_ns"] == pytest.approx(0.262, rel=1e-6)
    assert found["derate_percent"] == pytest.approx(4.0)
    assert found["cells"] == 121375


def test_figures_without_the_bus_window_fail(tmp_path):
    logs = tmp_path.joinpath("logs", *bench.RUN)
    reports = tmp_path.joinpath("reports", *bench.RUN)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(case("route.log"))
    (reports / "6_prakal_timing.rpt").write_text(case("timing_full.rpt").replace("bus_arrival_latest fast 171.0\n", ""))
    (reports / "6_prakal_applied.sdc").write_text(case("applied.sdc"))
    (reports / "synth_stat.txt").write_text(case("synth_stat.txt"))
    with pytest.raises(bench.ReportError):
        bench.figures(tmp_path)
