"""Known-answer checks of the Verilator lane model."""

import pathlib
import subprocess

import numpy as np
import pytest

from lane import measure
from lane.lane import PERIOD, UI, cursor_error_pct, timing_gains, worst_cursor_error, worst_tracking, worst_wake

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "obj_dir" / "Vlane_model"
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session", autouse=True)
def built_model():
    subprocess.run(["make", "-C", str(ROOT / "model")], check=True, capture_output=True)


def run(params, *options, check=True):
    result = subprocess.run([str(MODEL), f"+params={params}", *options], capture_output=True, text=True)
    if check:
        assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return result, figures


def read_params(path):
    params = {}
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            params[words[0]] = [float(value) for value in words[1:]]
    return params


def numpy_eye_width(params):
    # independent sweep: largest gap between zero crossings of the PRBS7 waveform
    ui = params["ui_ps"][0]
    step = params["pulse_step_ps"][0]
    pulse = np.array(params["pulse"])
    state = [1] * 7
    bits = []
    for _ in range(127):
        bit = state[6] ^ state[5]
        state = [bit] + state[:6]
        bits.append(1.0 if bit else -1.0)
    bits = np.array(bits)
    t = np.arange(0, 127 * ui, 0.25)
    wave = np.zeros_like(t)
    span = int(len(pulse) * step / ui) + 2
    for j in range(-span, 127 + span):
        wave += bits[j % 127] * np.interp(t - j * ui, np.arange(len(pulse)) * step, pulse, left=0, right=0)
    crossings = np.where(np.signbit(wave[1:]) != np.signbit(wave[:-1]))[0]
    phases = np.sort((t[crossings]) % ui)
    gaps = np.diff(np.concatenate([phases, [phases[0] + ui]]))
    return gaps.max() / ui


def test_triangle_eye_known_answer():
    # main cursor 1 UI each side with a quarter post-cursor: open from -0.375 to +0.5 UI
    _, figures = run(CASES / "model_triangle.params", "+mode=eye")
    assert figures["eye_width_ui"] == pytest.approx(0.875, abs=0.02)
    assert figures["eye_centre_ps"] == pytest.approx((180 + 0.0625 * 62.5) % 125, abs=0.5)


def test_eye_matches_numpy_sweep():
    params = read_params(CASES / "model_clear.params")
    _, figures = run(CASES / "model_clear.params", "+mode=eye")
    assert figures["eye_width_ui"] == pytest.approx(numpy_eye_width(params), abs=0.01)


def test_code_mode_locks_on_equal_cursors():
    _, figures = run(CASES / "model_clear.params", "+mode=code")
    assert 0 < figures["lock_words"] < 4096
    # settled phase within 0.1 UI of the h1 = h-1 point, either bit
    error = (figures["phase_ps"] - figures["lock_point_ps"]) % 62.5
    assert min(error, 62.5 - error) < 6.25
    # h0 is 0.1 V and the DAC step 2 mV
    assert abs(figures["thr_code"] - 50) <= 3


def test_track_mode_short_run():
    _, figures = run(CASES / "model_clear.params", "+mode=track", "+bits=200000", "+seed=7")
    assert figures["lock_words"] < 4096
    assert figures["prbs31_bits"] >= 200000
    assert figures["prbs31_errors"] == 0


@pytest.mark.parametrize("offset", [0.004, -0.004, 0.008])
def test_code_steps_follow_the_frequency_offset(offset):
    # with the walk off the code must move 16 UI times the offset a word, 32 codes a UI
    _, figures = run(CASES / "model_clear.params", "+mode=track", "+bits=200000", "+seed=7", "+walk=0",
                     f"+freq_offset={offset}")
    expected = offset * 16 * 32
    assert figures["code_step_mean_codes"] == pytest.approx(expected, abs=0.05)
    assert abs(expected) <= figures["code_step_rms_codes"] < abs(expected) + 1.0


def test_missing_params_file_fails(tmp_path):
    result, figures = run(tmp_path / "absent.params", "+mode=eye", check=False)
    assert result.returncode != 0 and not figures


@pytest.mark.parametrize("edit", ["garbled", "short_table", "no_pulse"])
def test_bad_params_fail(tmp_path, edit):
    lines = (CASES / "model_clear.params").read_text().splitlines()
    if edit == "garbled":
        lines = [line.replace("0.002", "0.00x2", 1) if line.startswith("thr_lsb_v") else line for line in lines]
    elif edit == "short_table":
        lines = [" ".join(line.split()[:-1]) if line.startswith("even_sample_ps") else line for line in lines]
    else:
        lines = [line for line in lines if not line.startswith("pulse ")]
    path = tmp_path / "bad.params"
    path.write_text("\n".join(lines) + "\n")
    result, figures = run(path, "+mode=eye", check=False)
    assert result.returncode != 0 and not figures


def test_wake_phases_spread_over_one_ui():
    result, figures = run(CASES / "model_clear.params", "+mode=wake", "+wakes=4", "+seed=3", "+verbose")
    phases = [float(line.split(" at ")[1].split()[0]) for line in result.stdout.splitlines() if line.startswith("wake ")]
    assert phases == pytest.approx([0.0, 0.25, -0.5, -0.25])
    assert figures["wakes"] == 4
    assert 0 <= figures["wake_error_words"] <= 64


@pytest.mark.parametrize("options", [("+mode=wake", "+wakes=0"), ("+mode=sleep",)])
def test_bad_wake_options_fail(options):
    result, figures = run(CASES / "model_clear.params", *options, check=False)
    assert result.returncode != 0 and "wake_error_words" not in figures


def test_gamma_table_holds_the_measured_gains():
    # model_clear's slope factor and main slope rebuild its measured gains of -0.841 and 1.453 steps a code
    _, figures = run(CASES / "model_clear.params", "+mode=code")
    h0_code = figures["h0_code"]
    half_difference = (figures["post_code"] - figures["pre_code"]) / 2
    assert figures["gamma_rise_steps"] == pytest.approx(-0.7284 * (h0_code + half_difference) / 32 + 0.3063, abs=0.01)
    assert figures["gamma_fall_steps"] == pytest.approx(0.7284 * (h0_code - half_difference) / 32 + 0.3063, abs=0.01)
    assert figures["gamma_fall_steps"] == pytest.approx(1.453, rel=0.1)


def test_missing_main_slope_fails(tmp_path):
    lines = (CASES / "model_clear.params").read_text().splitlines()
    path = tmp_path / "no_main_slope.params"
    path.write_text("\n".join(line for line in lines if not line.startswith("main_slope")) + "\n")
    result, figures = run(path, "+mode=code", check=False)
    assert result.returncode != 0 and not figures


@pytest.mark.parametrize("cut", [False, True])
def test_lock_detector_against_a_cut_loop(cut):
    # with the code held at the start code the phase slips two codes a word at 0.4 % offset
    options = ["+mode=track", "+bits=100000", "+seed=5"] + (["+cut_loop"] if cut else [])
    _, figures = run(CASES / "model_clear.params", *options)
    if cut:
        assert figures["estimator_locked_words"] == 0 and figures["prbs31_errors"] > 1000
    else:
        assert figures["estimator_locked_words"] > 2000 and figures["prbs31_errors"] == 0


@pytest.mark.parametrize("offset, locks", [(0.02, True), (0.05, False)])
def test_restarts_search_past_the_gear_range(offset, locks):
    # At 2 % the bits slip about 10 codes a word, past the 4 codes a word that one lock gear reaches
    # from zero, so lock needs the restarts' slope search. At 5 % the stepper cannot follow at all.
    _, figures = run(CASES / "model_clear.params", "+mode=scenario", "+seed=8", "+words=8192",
                     f"+freq_offset={offset}")
    if locks:
        assert 0 < figures["locked_word"] - figures["start_word"] <= 4096
        assert figures["state"] == 4 and figures["flags"] == 0 and figures["prbs_errors"] == 0
    else:
        assert figures["locked_word"] < 0 and int(figures["flags"]) & 4


@pytest.mark.parametrize("latency, aligned", [(3, True), (7, True), (11, True), (2, False), (12, False)])
def test_eye_words_are_sampled_at_half_the_level(latency, aligned):
    # The settle word of an eye window covers a threshold that arrives up to a word late, but not one
    # that leaves early or later still.
    _, figures = run(CASES / "lane_tt.params", "+mode=scenario", "+seed=1", "+words=4000",
                     f"+code_latency={latency}")
    assert figures["eye_words_checked"] >= 100
    if aligned:
        assert figures["eye_mismatch_words"] <= 1
    else:
        assert figures["eye_mismatch_words"] >= 0.4 * figures["eye_words_checked"]


@pytest.mark.parametrize("order", [(3, 7), (7, 3)])
def test_worst_tracking_in_either_order(order):
    figures = {3: {"tracking_rms_codes": 1.85}, 7: {"tracking_rms_codes": 2.04}}
    assert worst_tracking({seed: figures[seed] for seed in order}) == (2.04, 7)


def test_worst_tracking_refuses_a_missing_figure():
    with pytest.raises(ValueError):
        worst_tracking({1: {"tracking_rms_codes": 1.9}, 2: {"lock_words": 900}})
    with pytest.raises(ValueError):
        worst_tracking({})


def test_track_mode_prints_its_tracking_error(tmp_path):
    # Checking starts when the model's 256-word run inside 0.1 UI is complete, so the figure is the
    # rms over the trace's words from there to the end.
    trace = tmp_path / "track.trace"
    _, figures = run(CASES / "model_clear.params", "+mode=track", "+bits=200000", "+seed=7", f"+trace={trace}")
    rows = np.loadtxt(trace)
    first = figures["bring_up_words"] + figures["lock_words"] + 255
    errors = rows[rows[:, 0] >= first, 1]
    assert len(errors) > 12000
    assert figures["tracking_rms_codes"] == pytest.approx(np.sqrt(np.mean(errors ** 2)), rel=0.01)
    assert figures["words_outside_band"] == np.sum(np.abs(errors) >= 3.2)


def test_sigma_holds_the_cursors_the_level_prediction_leaves_out():
    # noise, jitter times the main cursor, post-cursors from h8 on, pre-cursors from h-2 on and the tracking
    # spread, in DAC steps
    params = read_params(CASES / "lane_tt.params")
    step, lsb = params["pulse_step_ps"][0] * 1e-12, params["thr_lsb_v"][0]
    pulse = np.array(params["pulse"])
    grid = np.arange(len(pulse)) * step
    lock = measure.lock_point(grid, pulse, UI)
    main = np.interp(lock, grid, pulse)
    left = [np.interp(lock + m * UI, grid, pulse, left=0, right=0) for m in range(8, 40)]
    left += [np.interp(lock - m * UI, grid, pulse, left=0, right=0) for m in range(2, 40)]
    code = PERIOD / 64

    def level(t, earlier):
        return (np.interp(t, grid, pulse) + earlier * np.interp(t + UI, grid, pulse)
                - earlier * np.interp(t - UI, grid, pulse))

    # the phase's spread in tracking, 2 codes^2, times the two informative patterns' level slopes
    slopes = [level(lock + code / 2, earlier) - level(lock - code / 2, earlier) for earlier in (-1, 1)]
    variance = params["noise_v"][0] ** 2 + (params["jitter_ui_rms"][0] * main) ** 2 + np.sum(np.square(left))
    variance += 2.0 * np.mean(np.square(slopes))
    sigma = run(CASES / "lane_tt.params", "+mode=code")[1]["sigma_e_steps"]
    predicted = np.sum(np.square([np.interp(lock + m * UI, grid, pulse) for m in range(2, 8)]))
    assert sigma == pytest.approx(np.sqrt(variance) / lsb, abs=0.01)
    assert np.sqrt(variance + predicted) / lsb > sigma + 0.3    # h2 to h7 are not in it


@pytest.mark.parametrize("depth", ["3", "-2"])
def test_bad_filter_depth_fails(depth):
    result, figures = run(CASES / "model_clear.params", "+mode=code", f"+filter_depth={depth}", check=False)
    assert result.returncode != 0 and not figures


def test_timing_gains_add_the_filtered_cursor():
    # A Gaussian pulse with a dip 2 UI later, so the slope at lock + 2 UI is known in closed form.
    # Filtering on d[n-2] adds that slope to both gains and the pulse there to the level.
    grid = np.arange(0, 1000e-12, 0.1e-12)
    peak, width, height = 300e-12, 40e-12, 0.1
    bump, bump_width, bump_height = peak + 2 * UI - 8e-12, 12e-12, -0.006
    pulse = height * np.exp(-0.5 * ((grid - peak) / width) ** 2) \
        + bump_height * np.exp(-0.5 * ((grid - bump) / bump_width) ** 2)
    scale = {"thr_lsb_v": 0.0025, "thr_zero_v": 0.001}
    lock = measure.lock_point(grid, pulse, UI)
    at = lock + 2 * UI
    slope = -height * (at - peak) / width ** 2 * np.exp(-0.5 * ((at - peak) / width) ** 2) \
        - bump_height * (at - bump) / bump_width ** 2 * np.exp(-0.5 * ((at - bump) / bump_width) ** 2)
    shared = -PERIOD / 64 / scale["thr_lsb_v"] * slope

    plain, plain_factor, plain_main = timing_gains(grid, pulse, scale, 0)
    filtered, filtered_factor, filtered_main = timing_gains(grid, pulse, scale, 1)
    assert abs(shared) > 0.01
    for name in ("rise", "fall"):
        assert filtered[name] - plain[name] == pytest.approx(shared, rel=0.02)
    assert filtered_main - plain_main == pytest.approx(-shared, rel=0.02)

    level = float(np.interp(lock, grid, pulse)) - scale["thr_zero_v"]
    second = float(np.interp(at, grid, pulse))
    assert filtered_factor / plain_factor == pytest.approx(level / (level + second), rel=1e-3)


# sinusoidal jitter, with the loop cut so that the sampling phase follows the jitter alone

CUT_STILL = ["+mode=sj", "+seed=1", "+sj_mhz=40", "+bits=40000", "+cut_loop", "+start_ui=0", "+walk=0",
             "+freq_offset=0"]


def test_sj_moves_the_phase_by_half_its_amplitude():
    _, figures = run(CASES / "model_clear.params", *CUT_STILL, "+sj_uipp=0.4")
    assert figures["sj_peak_error_ui"] == pytest.approx(0.2, abs=0.01)
    assert figures["sj_error_gain"] == pytest.approx(1.0, abs=0.02)
    assert figures["sj_errors"] == 0 and figures["sj_slips"] == 0 and figures["sj_bits"] >= 40000


@pytest.mark.parametrize("mhz, low, high", [(2, 0.0, 0.5), (40, 1.0, 1.5)])
def test_sj_error_gain_of_the_closed_loop(mhz, low, high):
    # the loop takes out most of a slow jitter and none of a 40 MHz one, which its latency makes worse
    _, figures = run(CASES / "lane_tt.params", "+mode=sj", "+seed=1", "+sj_uipp=0.2", f"+sj_mhz={mhz}",
                     "+bits=200000")
    assert low < figures["sj_error_gain"] < high


def test_sj_slips_four_times_a_period_at_one_ui():
    # 40,000 bits at 40 MHz are 100 periods of +-1 UI, each crossing +0.5 UI twice and -0.5 UI twice
    _, figures = run(CASES / "model_clear.params", *CUT_STILL, "+sj_uipp=2")
    assert abs(figures["sj_slips"] - 400) <= 4
    assert figures["sj_errors"] > 1000


def test_sj_closed_loop_clean_at_zero_amplitude():
    _, figures = run(CASES / "model_clear.params", "+mode=sj", "+seed=3", "+sj_uipp=0", "+sj_mhz=40", "+bits=100000")
    assert figures["lock_words"] < 4096
    assert figures["sj_errors"] == 0 and figures["sj_slips"] == 0


@pytest.mark.parametrize("options", [("+sj_mhz=40",), ("+sj_uipp=0.1",), ("+sj_uipp=0.1", "+sj_mhz=0"),
                                     ("+sj_uipp=-0.1", "+sj_mhz=40")])
def test_sj_mode_refuses_missing_or_bad_options(options):
    result, figures = run(CASES / "model_clear.params", "+mode=sj", *options, check=False)
    assert result.returncode != 0 and "sj_errors" not in figures


def test_sj_mode_fails_a_seed_that_never_locks():
    # with the loop cut at 0.4 % offset the phase slips past the lock band and never stays in it
    result, figures = run(CASES / "model_clear.params", "+mode=sj", "+seed=5", "+sj_uipp=0.1", "+sj_mhz=40",
                          "+cut_loop", check=False)
    assert result.returncode != 0 and "sj_errors" not in figures
    assert "no lock" in result.stderr


def cursor_figures(adapted, measured):
    figures = {f"cursor_h{k}_mv": value for k, value in zip(range(2, 8), adapted)}
    figures.update({f"pulse_h{k}_mv": value for k, value in zip(range(2, 8), measured)})
    return figures


def test_cursor_error_known_answer():
    # h3 is 0.9 mV off, against a largest cursor of 4.5 mV: 20 %
    measured = [-4.5, -2.0, -0.5, 0.1, 0.6, -0.3]
    adapted = [-4.2, -1.1, -0.4, 0.1, 0.5, -0.2]
    assert cursor_error_pct(cursor_figures(adapted, measured)) == (pytest.approx(20.0), 3)
    doubled = [2 * value for value in measured]
    assert cursor_error_pct(cursor_figures(measured, doubled))[0] == pytest.approx(50.0)
    flipped = [-value for value in measured]
    assert cursor_error_pct(cursor_figures(flipped, measured))[0] == pytest.approx(200.0)


@pytest.mark.parametrize("order", [(2, 9), (9, 2)])
def test_worst_cursor_error_in_either_order(order):
    measured = [-4.0, -2.0, -0.5, 0.1, 0.6, -0.3]
    runs = {2: cursor_figures([-3.6, -2.0, -0.5, 0.1, 0.6, -0.3], measured),
            9: cursor_figures([-4.0, -2.0, -0.5, 0.1, 1.4, -0.3], measured)}
    assert worst_cursor_error({seed: runs[seed] for seed in order}) == (pytest.approx(20.0), 9, 6)


def test_cursor_error_refuses_missing_or_empty_figures():
    figures = cursor_figures([-4.0] * 6, [-4.0] * 6)
    del figures["pulse_h7_mv"]
    with pytest.raises(ValueError):
        cursor_error_pct(figures)
    with pytest.raises(ValueError):
        cursor_error_pct(cursor_figures([0.1] * 6, [0.0] * 6))
    with pytest.raises(ValueError):
        worst_cursor_error({})


@pytest.mark.parametrize("order", [(1, 4), (4, 1)])
def test_worst_wake_in_either_order(order):
    runs = {1: {"wake_error_words": 31, "wakes": 32, "worst_wake_phase_ui": 0.25},
            4: {"wake_error_words": 57, "wakes": 32, "worst_wake_phase_ui": -0.4375}}
    assert worst_wake({seed: runs[seed] for seed in order}) == (57, 4, -0.4375, 64)


def test_worst_wake_refuses_a_missing_figure():
    with pytest.raises(ValueError):
        worst_wake({1: {"wake_error_words": 31, "wakes": 32}})
    with pytest.raises(ValueError):
        worst_wake({})
