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
    figures = {"start_word": 100, "flag_no_lock_word": flag_word, "locked_word": -1, "flags": 4}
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
    assert lines[-3:] == ["failures = 1", "cases = 3", "unsuccessful_cases = 1"]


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
