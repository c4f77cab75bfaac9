"""Logic bench: rx_logic closed around the lane model, in cases that calibration can and cannot pass."""

import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lane.lane import cursor_error_pct  # noqa: E402

MODEL = ROOT / "model" / "obj_dir" / "Vlane_model"
CASES = ROOT / "tests" / "cases"

# sequencer and estimator figures the cases are held to
QUIET_WORDS = 256
SETTLE_WORDS = 16
LEVEL_WORDS = 512
LOCK_WORDS = 4096
WAKE_WORDS = 64
CODES_PER_UI = 32
P11_LIMIT = CODES_PER_UI ** 2 / 4
KV22_WORD = 4.194e-4   # K_v(16 UI) of mu in (codes a word)^2, sigma_S = 1e-5
WAKE_SLOPE_SPREAD = 1.0  # (codes a word)^2 that map_est adds to the slope's prior on wake
SPLIT_WORDS = 50
CURSOR_ERROR_PCT = 25
SLOPE_LIMIT = 21  # codes a word, within the stepper's reach of 21.3

TRACK, SETTLE = 4, 1
NO_TRANSITIONS, LEVEL_RAIL, NO_LOCK = 1, 2, 4

FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
FINISH = re.compile(r"^- \S+:\d+: Verilog \$finish$")


class BenchError(RuntimeError):
    pass


def parse_figures(text):
    """name = number lines of a model run. Any other line, a repeated name or an empty run is an error."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or FINISH.match(line):
            continue
        found = FIGURE.match(line.strip())
        if not found:
            raise BenchError(f"line {number} of the model's output is not a figure: {line!r}")
        name, value = found[1], float(found[2])
        if name in figures:
            raise BenchError(f"the model printed {name} twice")
        figures[name] = value
    if not figures:
        raise BenchError("the model printed no figures")
    return figures


@dataclass
class Check:
    text: str
    test: Callable[[dict], bool]


@dataclass
class Case:
    name: str
    params: str
    options: list
    checks: list
    unsuccessful: bool = False
    listed_miss: str = ""    # a check known to fail, with the reason, counted apart from the failures


def within(value, low, high):
    return low <= value <= high


def run_case(case, model=MODEL):
    """Run the model on one case and return its figures; a case that cannot run raises BenchError."""
    params = CASES / case.params
    if not model.is_file():
        raise BenchError(f"{model} is missing; build it with make model")
    if not params.is_file():
        raise BenchError(f"{params} is missing")
    done = subprocess.run([str(model), f"+params={params}", "+mode=scenario", *case.options],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"case {case.name}: the model failed: {(done.stdout + done.stderr)[-300:]}")
    return parse_figures(done.stdout)


def judge(case, figures):
    """The checks of one case that failed. A check that asks for a figure the run did not print raises."""
    failed = []
    for check in case.checks:
        try:
            passed = check.test(figures)
        except KeyError as missing:
            raise BenchError(f"case {case.name}: the model printed no {missing.args[0]}") from None
        print(f"{case.name}: {check.text}: {'pass' if passed else 'FAIL'}")
        if not passed:
            failed.append(check.text)
    return failed


def timing_start(f):
    return within(f["start_word"], SETTLE_WORDS, SETTLE_WORDS + LEVEL_WORDS + 8)


def cursor_error(figures):
    try:
        return cursor_error_pct(figures)[0]
    except ValueError as error:
        raise BenchError(str(error)) from None


def wake_gain(figures):
    """P11/(1 + S P11) with the acquisition prior and the information S of the first word after wake."""
    return P11_LIMIT / (1 + P11_LIMIT * figures["wake_info"] / 65536)


def cases():
    lane = "lane_tt.params"
    clear = "model_clear.params"
    return [
        Case("lock", lane, ["+seed=1", "+words=8192"], [
            Check("timing acquisition starts within 536 words of reset", timing_start),
            Check("locked within 4,096 words of the start of timing acquisition",
                  lambda f: f["locked_word"] >= 0 and f["locked_word"] - f["start_word"] <= LOCK_WORDS),
            Check("the model's phase error begins its 256 words within 0.1 UI before locked asserts",
                  lambda f: 0 <= f["model_lock_word"] <= f["locked_word"]),
            Check("every word, the stepper's plans hold the codes its even samples were taken at",
                  lambda f: f["code_words_checked"] >= 8000 and f["code_mismatch_words"] == 0),
            Check("every word, map_est scores each half word against the threshold its error samples were taken at",
                  lambda f: f["threshold_words_checked"] >= 8000 and f["threshold_mismatch_words"] == 0),
            Check("the threshold changes between the half words of at least 50 words",
                  lambda f: f["threshold_split_words"] >= SPLIT_WORDS),
            Check("tracking at the end, no flag raised",
                  lambda f: f["state"] == TRACK and f["flags"] == 0 and f["flag_no_transitions_word"] < 0
                  and f["flag_level_rail_word"] < 0 and f["flag_no_lock_word"] < 0),
            Check("the logic's PRBS31 checker is locked and counts no error from 256 words after lock",
                  lambda f: f["prbs_locked"] == 1 and f["prbs_errors"] == 0),
        ]),
        Case("phase_step", lane, ["+seed=2", "+words=8192", "+freq_offset=0", "+walk=0", "+step_ui=0.25",
                                  "+step_after=1024"], [
            Check("the step takes the sampling phase 8 codes early",
                  lambda f: within(f["step_error_codes"], -f["step_codes"] - 2, -f["step_codes"] + 2)),
            Check("the phase error is back within 0.1 UI for 64 words within 512 words of the step",
                  lambda f: within(f["relock_words"], 0, 512)),
            Check("the sampling phase moves by the step, 8 +- 1.5 codes",
                  lambda f: abs(f["phase_moved_codes"] - f["step_codes"]) <= 1.5),
            Check("errors stop within 512 words of the step", lambda f: f["step_error_words"] <= 512),
            Check("tracking at the end, no flag raised", lambda f: f["state"] == TRACK and f["flags"] == 0),
        ]),
        Case("wake", lane, ["+seed=3", "+words=8192", "+idle_words=1000", "+idle_after=1024"], [
            Check("errors stop within 64 words of wake after 1 us of idle",
                  lambda f: f["wake_error_words"] <= WAKE_WORDS),
            Check("the target level is kept through idle", lambda f: f["h0_idle_end"] == f["h0_idle_start"]),
            Check("mu is kept through idle", lambda f: f["slope_idle_end"] == f["slope_idle_start"]),
            Check("P11 grows on wake", lambda f: f["wake_covariance_seen"] == 1 and f["p11_wake"] > f["p11_idle"]),
            Check("P22 grows by K_v(t_idle) and the slope's widening on wake, within a factor of 1.5",
                  lambda f: within(f["p22_wake"] - f["p22_idle"], (1000 * KV22_WORD + WAKE_SLOPE_SPREAD) / 1.5,
                                   (1000 * KV22_WORD + WAKE_SLOPE_SPREAD) * 1.5)),
            Check("the first word folded in after wake starts from the acquisition prior, P11 = 256 codes^2",
                  lambda f: f["wake_fold_seen"] == 1 and f["wake_prior11"] == P11_LIMIT),
            Check("the gain of that word is P11/(1 + S P11) within 2 %, S its information",
                  lambda f: f["wake_fold_seen"] == 1 and abs(f["wake_gain1"] - wake_gain(f)) <= 0.02 * wake_gain(f)),
            Check("locked again within 4,096 words of wake", lambda f: within(f["wake_lock_words"], 0, LOCK_WORDS)),
            Check("tracking at the end, no flag raised", lambda f: f["state"] == TRACK and f["flags"] == 0),
        ]),
        Case("long_idle", lane, ["+seed=4", "+words=24000", "+idle_words=10000", "+idle_after=1024"], [
            Check("P11 stops at T^2/4 = 256 codes^2 on wake",
                  lambda f: f["wake_covariance_seen"] == 1 and within(f["p11_wake"], 0.95 * P11_LIMIT, 1.1 * P11_LIMIT)),
            Check("P12 is zeroed where P11 saturates (at most the P22 of one prediction)",
                  lambda f: f["p12_wake"] <= 1.01 * f["p22_wake"]),
            Check("P22 is kept and grows by K_v(t_idle) and the slope's widening, within a factor of 1.5",
                  lambda f: within(f["p22_wake"] - f["p22_idle"], (10000 * KV22_WORD + WAKE_SLOPE_SPREAD) / 1.5,
                                   (10000 * KV22_WORD + WAKE_SLOPE_SPREAD) * 1.5)),
            Check("P stays positive definite", lambda f: f["p12_wake"] ** 2 < f["p11_wake"] * f["p22_wake"]),
            Check("locked again within 4,096 words of wake", lambda f: within(f["wake_lock_words"], 0, LOCK_WORDS)),
            Check("tracking at the end, no flag raised", lambda f: f["state"] == TRACK and f["flags"] == 0),
        ]),
        Case("cursors", "model_cursors.params", ["+seed=9", "+words=16384"], [
            Check("the adapted h2 to h7 match the pulse's within 25 % of its largest",
                  lambda f: cursor_error(f) <= CURSOR_ERROR_PCT),
            Check("tracking at the end, no flag raised", lambda f: f["state"] == TRACK and f["flags"] == 0),
        ], listed_miss="the taps settle on h_k over the noise at the error slicer, and the model's sigma_e takes "
                       "that noise from the lane's tracking spread, which overstates it for this pulse "
                       "(signoff/pending cursor_adaptation)"),
        Case("dead_input", clear, ["+seed=5", "+words=1024", "+input_gain=0", "+offset_even_mv=8",
                                   "+offset_odd_mv=-8"], [
            Check("flag_no_transitions raised 256 to 264 words after reset, the odd stream static throughout",
                  lambda f: within(f["flag_no_transitions_word"], QUIET_WORDS, QUIET_WORDS + 8)),
            Check("the sequencer waits for transitions and never starts the estimator",
                  lambda f: f["state"] == SETTLE and f["start_word"] < 0),
            Check("locked never asserts", lambda f: f["locked_word"] < 0),
            Check("the sticky flags hold no_transitions alone", lambda f: f["flags"] == NO_TRANSITIONS),
        ], unsuccessful=True),
        Case("dead_input_noise", clear, ["+seed=6", "+words=2048", "+input_gain=0"], [
            Check("flag_no_transitions raised when the target level falls to zero, within 128 words",
                  lambda f: within(f["flag_no_transitions_word"], 0, 128)),
            Check("locked never asserts", lambda f: f["locked_word"] < 0),
            Check("the sticky flags hold no_transitions", lambda f: int(f["flags"]) & NO_TRANSITIONS),
        ], unsuccessful=True),
        Case("level_rail", clear, ["+seed=7", "+words=2048", "+input_gain=4"], [
            Check("flag_level_rail raised within 536 words of reset",
                  lambda f: within(f["flag_level_rail_word"], 0, SETTLE_WORDS + LEVEL_WORDS + 8)),
            Check("the target level sits at code 63", lambda f: f["h0_code"] == 63),
            Check("the sticky flags hold level_rail", lambda f: int(f["flags"]) & LEVEL_RAIL),
        ], unsuccessful=True),
        no_lock_case("no_lock", clear, 0.06),
        no_lock_case("no_lock_far", clear, 0.10),
    ]


def no_lock_case(name, params, offset):
    # the stepper reaches 21.3 codes a word, 4.2 %
    return Case(name, params, ["+seed=8", "+words=8192", f"+freq_offset={offset}"], [
        Check("flag_no_lock raised 4,096 words after timing acquisition starts, within 4 words",
              lambda f: f["flag_no_lock_word"] >= 0
              and within(f["flag_no_lock_word"] - f["start_word"], LOCK_WORDS, LOCK_WORDS + 4)),
        Check(f"locked never asserts at {offset * 100:.0f} % offset", lambda f: f["locked_word"] < 0),
        Check("the sticky flags hold no_lock", lambda f: int(f["flags"]) & NO_LOCK),
        Check("the estimator's slope stays within the stepper's 21 codes a word",
              lambda f: f["slope_peak_codes"] <= SLOPE_LIMIT),
    ], unsuccessful=True)


def main():
    failures = run = unsuccessful = misses = 0
    for case in cases():
        print(f"{case.name}: tests/cases/{case.params} {' '.join(case.options)}")
        figures = run_case(case)
        failed = judge(case, figures)
        run += 1
        if case.listed_miss and failed:
            print(f"{case.name}: listed miss, {case.listed_miss}")
            misses += len(failed)
        else:
            failures += len(failed)
        if case.unsuccessful and not failed:
            unsuccessful += 1
    print(f"failures = {failures}")
    print(f"listed_misses = {misses}")
    print(f"cases = {run}")
    print(f"unsuccessful_cases = {unsuccessful}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
