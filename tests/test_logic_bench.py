"""Parsing and judging of the logic bench."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic_bench  # noqa: E402
from logic_bench import BenchError, Case, Check  # noqa: E402

GOOD = """words = 8196
start_word = 84
p11_wake = 256
p12_wake = 4.5e-05
step_error_codes = -7.000
- lane_model.sv:701: Verilog $finish
"""


def test_parse_reads_every_figure():
    figures = logic_bench.parse_figures(GOOD)
    assert figures == {"words": 8196, "start_word": 84, "p11_wake": 256, "p12_wake": 4.5e-5,
                       "step_error_codes": -7.0}


@pytest.mark.parametrize("line", ["start_word = 8x4", "start_word =", "start_word 84", "lane_model: no lock",
                                  "start_word = 84 words"])
def test_parse_refuses_a_garbled_line(line):
    with pytest.raises(BenchError):
        logic_bench.parse_figures(GOOD + line + "\n")


def test_parse_refuses_a_repeated_figure_and_an_empty_run():
    with pytest.raises(BenchError):
        logic_bench.parse_figures(GOOD + "words = 1\n")
    with pytest.raises(BenchError):
        logic_bench.parse_figures("- lane_model.sv:701: Verilog $finish\n")


def no_lock_case():
    return next(case for case in logic_bench.cases() if case.name == "no_lock")


@pytest.mark.parametrize("flag_word, failed", [(4196, 0), (4195, 1), (4201, 1), (100 + 2 * 4096, 1), (-1, 1)])
def test_no_lock_window_both_ways(flag_word, failed, capsys):
    figures = {"start_word": 100, "flag_no_lock_word": flag_word, "locked_word": -1, "flags": 4,
               "slope_peak_codes": 12.5}
    assert len(logic_bench.judge(no_lock_case(), figures)) == failed


@pytest.mark.parametrize("peak, failed", [(20.9, 0), (21.0, 0), (21.2, 1), (29.0, 1)])
def test_no_lock_slope_within_the_stepper_reach(peak, failed, capsys):
    figures = {"start_word": 100, "flag_no_lock_word": 4196, "locked_word": -1, "flags": 4,
               "slope_peak_codes": peak}
    assert len(logic_bench.judge(no_lock_case(), figures)) == failed


def test_missing_figure_cannot_be_judged():
    with pytest.raises(BenchError):
        logic_bench.judge(no_lock_case(), {"start_word": 100, "locked_word": -1, "flags": 4})


def test_phase_step_sign_and_size(capsys):
    case = next(case for case in logic_bench.cases() if case.name == "phase_step")
    base = {"step_codes": 8.0, "step_error_codes": -7.0, "relock_words": 40, "phase_moved_codes": 8.2,
            "step_error_words": 3, "state": 4, "flags": 0}
    assert logic_bench.judge(case, base) == []
    for name, value in [("phase_moved_codes", -8.0), ("phase_moved_codes", 16.0), ("step_error_codes", 7.0),
                        ("relock_words", -1)]:
        assert len(logic_bench.judge(case, {**base, name: value})) == 1


def named_case(name):
    return next(case for case in logic_bench.cases() if case.name == name)


LOCKED = {"start_word": 84, "locked_word": 853, "model_lock_word": 632, "code_words_checked": 8193,
          "code_mismatch_words": 0, "threshold_words_checked": 8193, "threshold_mismatch_words": 0,
          "threshold_split_words": 1354, "state": 4, "flags": 0, "flag_no_transitions_word": -1,
          "flag_level_rail_word": -1, "flag_no_lock_word": -1, "prbs_locked": 1, "prbs_errors": 0}


@pytest.mark.parametrize("name, value, failed", [
    ("threshold_mismatch_words", 1, 1), ("threshold_words_checked", 7999, 1), ("threshold_words_checked", 8000, 0),
    ("threshold_split_words", 49, 1), ("threshold_split_words", 50, 0), ("threshold_split_words", 0, 1)])
def test_threshold_pairing_counts(name, value, failed, capsys):
    assert logic_bench.judge(named_case("lock"), LOCKED) == []
    assert len(logic_bench.judge(named_case("lock"), {**LOCKED, name: value})) == failed


def test_threshold_pairing_needs_the_split_count():
    figures = dict(LOCKED)
    del figures["threshold_split_words"]
    with pytest.raises(BenchError):
        logic_bench.judge(named_case("lock"), figures)


# S = 36829 / 65536 gives 256 / (1 + 256 S) = 1.7672
WOKEN = {"wake_error_words": 3, "h0_idle_start": 32, "h0_idle_end": 32, "slope_idle_start": 0.1,
         "slope_idle_end": 0.1, "wake_covariance_seen": 1, "p11_idle": 1.04, "p11_wake": 256, "p22_idle": 0.0,
         "p22_wake": 1.42, "wake_fold_seen": 1, "wake_prior11": 256, "wake_gain1": 1.76562, "wake_info": 36829,
         "wake_lock_words": 452, "state": 4, "flags": 0}


@pytest.mark.parametrize("changes, failed", [
    ({}, 0), ({"wake_gain1": 1.7672 * 1.019}, 0), ({"wake_gain1": 1.7672 * 0.981}, 0),
    ({"wake_gain1": 1.7672 * 1.021}, 1), ({"wake_gain1": 1.7672 * 0.979}, 1),
    ({"wake_gain1": 2 * 1.76562}, 1), ({"wake_gain1": 1.76562 / 2}, 1), ({"wake_gain1": -1.76562}, 1),
    ({"wake_info": 2 * 36829}, 1), ({"wake_prior11": 128}, 1), ({"wake_prior11": 512}, 1),
    ({"wake_fold_seen": 0}, 2)])
def test_wake_prior_and_gain(changes, failed, capsys):
    assert len(logic_bench.judge(named_case("wake"), {**WOKEN, **changes})) == failed


def test_wake_gain_of_a_word_without_information_is_the_prior():
    assert logic_bench.wake_gain({"wake_info": 0}) == 256
    assert logic_bench.wake_gain({"wake_info": 65536}) == pytest.approx(256 / 257)


PULSE_CURSORS = {2: -6.0, 3: -3.0, 4: 2.0, 5: -1.5, 6: 1.0, 7: -0.5}


def cursor_figures(adapted):
    figures = {"state": 4, "flags": 0}
    for k, value in PULSE_CURSORS.items():
        figures[f"pulse_h{k}_mv"] = value
        figures[f"cursor_h{k}_mv"] = adapted(k, value)
    return figures


@pytest.mark.parametrize("adapted, failed", [
    (lambda k, value: value, 0), (lambda k, value: 0.8 * value, 0), (lambda k, value: 0.7 * value, 1),
    (lambda k, value: value + (1.4 if k == 2 else 0.0), 0), (lambda k, value: value + (1.6 if k == 2 else 0.0), 1),
    (lambda k, value: value + (1.6 if k == 7 else 0.0), 1), (lambda k, value: value - (1.6 if k == 7 else 0.0), 1),
    (lambda k, value: 2 * value, 1), (lambda k, value: value / 2, 1), (lambda k, value: -value, 1),
    (lambda k, value: 0.0, 1)])
def test_cursor_error_within_a_quarter_of_the_largest(adapted, failed, capsys):
    assert len(logic_bench.judge(named_case("cursors"), cursor_figures(adapted))) == failed


def test_cursor_check_needs_every_cursor():
    figures = cursor_figures(lambda k, value: value)
    del figures["cursor_h5_mv"]
    with pytest.raises(BenchError):
        logic_bench.judge(named_case("cursors"), figures)
    with pytest.raises(BenchError):
        logic_bench.judge(named_case("cursors"), {**cursor_figures(lambda k, value: value),
                                                  **{f"pulse_h{k}_mv": 0.0 for k in PULSE_CURSORS}})


def test_missing_model_and_failed_run_cannot_run(tmp_path):
    case = Case("probe", "model_clear.params", [], [])
    with pytest.raises(BenchError):
        logic_bench.run_case(case, model=tmp_path / "absent")
    failing = tmp_path / "model"
    failing.write_text("#!/bin/sh\necho 'words = 1'\nexit 2\n")
    failing.chmod(0o755)
    with pytest.raises(BenchError):
        logic_bench.run_case(case, model=failing)


def test_totals_count_failures_and_unsuccessful_cases(monkeypatch, capsys):
    always = Check("always", lambda f: True)
    never = Check("never", lambda f: False)
    cases = [Case("a", "x", [], [always]), Case("b", "x", [], [always], unsuccessful=True),
             Case("c", "x", [], [always, never], unsuccessful=True)]
    monkeypatch.setattr(logic_bench, "cases", lambda: cases)
    monkeypatch.setattr(logic_bench, "run_case", lambda case: {"words": 1})
    logic_bench.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[-4:] == ["failures = 1", "listed_misses = 0", "cases = 3", "unsuccessful_cases = 1"]


def test_listed_miss_is_counted_apart_and_only_when_it_fails(monkeypatch, capsys):
    always = Check("always", lambda f: True)
    never = Check("never", lambda f: False)
    cases = [Case("a", "x", [], [always, never, never], listed_miss="known"), Case("b", "x", [], [never]),
             Case("c", "x", [], [always], listed_miss="known")]
    monkeypatch.setattr(logic_bench, "cases", lambda: cases)
    monkeypatch.setattr(logic_bench, "run_case", lambda case: {"words": 1})
    logic_bench.main()
    out = capsys.readouterr().out.splitlines()
    assert out[-4:] == ["failures = 1", "listed_misses = 2", "cases = 3", "unsuccessful_cases = 0"]
    assert "a: listed miss, known" in out and "c: listed miss, known" not in out


@pytest.mark.parametrize("latency, aligned", [(7, True), (6, False), (8, False), (3, False)])
def test_model_pairs_codes_with_their_samples(latency, aligned):
    # rx_logic assumes a code first sets the sample seven clk periods after its ck2 edge
    subprocess.run(["make", "-C", str(ROOT / "model")], check=True, capture_output=True)
    case = Case("probe", "lane_tt.params", ["+seed=1", "+words=2048", f"+code_latency={latency}"], [])
    figures = logic_bench.run_case(case)
    assert figures["code_words_checked"] > 2000
    if aligned:
        assert figures["code_mismatch_words"] == 0
    else:
        assert figures["code_mismatch_words"] > 1000
