import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "channel"))

import bench  # noqa: E402
from lane.ngspice import SimulationError  # noqa: E402

FREQS = np.arange(10001) * 10e6


def trapezoid(time, amplitude, start, width=bench.PULSE_WIDTH, edge=bench.EDGE):
    knots = [start, start + edge, start + width, start + width + edge]
    return np.interp(time, knots, [0, amplitude, amplitude, 0])


# loss at 8 GHz

def test_loss_reads_known_slope():
    s21 = 10 ** (-(FREQS / 1e9) / 20)
    assert bench.loss_db(FREQS, s21, 8e9) == pytest.approx(8.0, abs=1e-6)
    assert bench.loss_db(FREQS, s21, 4e9) == pytest.approx(4.0, abs=1e-6)


def test_loss_is_positive_and_catches_half_amplitude():
    s21 = np.full(FREQS.shape, 0.5 + 0j)
    assert bench.loss_db(FREQS, s21, 8e9) == pytest.approx(6.0206, abs=1e-4)
    assert bench.loss_db(FREQS, s21 / 2, 8e9) == pytest.approx(12.0412, abs=1e-4)


def test_loss_between_grid_points():
    freqs = np.array([7e9, 9e9])
    s21 = 10 ** (-np.array([6.0, 10.0]) / 20)
    assert bench.loss_db(freqs, s21, 8e9) == pytest.approx(8.0)


@pytest.mark.parametrize("freqs, s21, at", [
    (FREQS, np.ones(FREQS.shape), 200e9),
    (FREQS, np.ones(len(FREQS) - 1), 8e9),
    (FREQS, np.where(FREQS == 8e9, np.nan, 1.0), 8e9),
    (FREQS, np.zeros(FREQS.shape), 8e9),
    (FREQS[::-1], np.ones(FREQS.shape), 8e9),
])
def test_loss_rejects_bad_input(freqs, s21, at):
    with pytest.raises(ValueError):
        bench.loss_db(freqs, s21, at)


# inverse FFT of S21 times the pulse

def test_pulse_spectrum_area():
    assert bench.pulse_spectrum([0.0])[0] == pytest.approx(bench.AMPLITUDE * bench.PULSE_WIDTH)


def test_inverse_fft_of_delay_and_gain():
    delay, gain = 300e-12, 0.5
    s21 = gain * np.exp(-2j * np.pi * FREQS * delay)
    time, signal = bench.inverse_fft(FREQS, s21 * bench.pulse_spectrum(FREQS), 1e-12)
    expected = trapezoid(time, gain * bench.AMPLITUDE, bench.PULSE_START + delay)
    assert time[1] - time[0] == pytest.approx(1e-12)
    # the band stops at 100 GHz, so the corners of the trapezoid ring by a few %
    assert np.max(signal) == pytest.approx(gain * bench.AMPLITUDE, rel=0.02)
    assert np.max(np.abs(signal - expected)) < 0.05 * gain


def test_inverse_fft_of_gaussian():
    sigma, centre, gain = 15e-12, 400e-12, 0.3
    spectrum = gain * sigma * np.sqrt(2 * np.pi) * np.exp(-2 * (np.pi * sigma * FREQS) ** 2 - 2j * np.pi * FREQS * centre)
    time, signal = bench.inverse_fft(FREQS, spectrum, 1e-12)
    expected = gain * np.exp(-0.5 * ((time - centre) / sigma) ** 2)
    assert np.max(np.abs(signal - expected)) < 1e-6 * gain
    pulse_centre = bench.PULSE_START + bench.EDGE / 2 + bench.PULSE_WIDTH / 2
    assert bench.pulse_delay(time, signal) == pytest.approx(centre - pulse_centre, abs=0.6e-12)


@pytest.mark.parametrize("freqs, spectrum, step", [
    (FREQS + 10e6, np.ones(FREQS.shape), 1e-12),
    (FREQS, np.ones(FREQS.shape), 10e-12),
    (FREQS, np.where(FREQS == 1e9, np.inf, 1.0), 1e-12),
    (np.sort(np.r_[FREQS[:-1], 5.005e9]), np.ones(FREQS.shape), 1e-12),
])
def test_inverse_fft_rejects_bad_grid(freqs, spectrum, step):
    with pytest.raises(ValueError):
        bench.inverse_fft(freqs, spectrum, step)


# pulse error

def test_pulse_error_known_value():
    time = np.arange(5) * 1e-12
    transient = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert bench.pulse_error_pct(time, transient, time, transient + [0, 0, 0.1, 0, 0]) == pytest.approx(5.0)
    assert bench.pulse_error_pct(time, transient, time, transient - [0, 0.1, 0, 0, 0]) == pytest.approx(5.0)


def test_pulse_error_takes_worst_of_either_sign():
    time = np.arange(5) * 1e-12
    transient = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert bench.pulse_error_pct(time, transient, time, transient + [0, 0.1, 0, -0.3, 0]) == pytest.approx(15.0)
    assert bench.pulse_error_pct(time, transient, time, transient + [0, -0.3, 0, 0.1, 0]) == pytest.approx(15.0)


def test_pulse_error_uses_transient_peak():
    time = np.arange(5) * 1e-12
    small = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert bench.pulse_error_pct(time, small, time, 2 * small) == pytest.approx(100.0)
    assert bench.pulse_error_pct(time, 2 * small, time, small) == pytest.approx(50.0)


def test_pulse_error_interpolates_reference_grid():
    time = np.linspace(0, 1e-9, 701)
    fine = np.linspace(0, 1.2e-9, 1201)
    shape = lambda t: np.exp(-((t - 4e-10) / 5e-11) ** 2)  # noqa: E731
    assert bench.pulse_error_pct(time, shape(time), fine, shape(fine)) < 0.1


@pytest.mark.parametrize("transient, reference_end", [
    (np.zeros(11), 1e-9),
    (np.r_[np.ones(10), np.nan], 1e-9),
    (np.ones(11), 0.5e-9),
])
def test_pulse_error_rejects_bad_input(transient, reference_end):
    time = np.linspace(0, 1e-9, 11)
    reference_time = np.linspace(0, reference_end, 11)
    with pytest.raises(ValueError):
        bench.pulse_error_pct(time, transient, reference_time, np.ones(11))


# simulator output files

def write_results(folder, tran_end=bench.TIME_SPAN, ac_text=None):
    freqs = FREQS[:5]
    ac = np.column_stack([freqs, np.full(5, 0.4), freqs, np.zeros(5)])
    if ac_text is None:
        np.savetxt(folder / "ac.txt", ac)
    else:
        (folder / "ac.txt").write_text(ac_text)
    time = np.linspace(0, tran_end, 11)
    np.savetxt(folder / "tran.txt", np.column_stack([time, np.ones(11)]))


def test_results_read_back(tmp_path):
    write_results(tmp_path)
    (freqs, s21), (time, response) = bench.read_results(tmp_path)
    assert s21[0] == pytest.approx(0.8)
    assert time[-1] == pytest.approx(bench.TIME_SPAN)


def test_missing_results_fail(tmp_path):
    with pytest.raises(SimulationError):
        bench.read_results(tmp_path)


def test_garbled_results_fail(tmp_path):
    write_results(tmp_path, ac_text="0 0.4 0\nnot a number\n")
    with pytest.raises((SimulationError, ValueError)):
        bench.read_results(tmp_path)


def test_short_transient_fails(tmp_path):
    write_results(tmp_path, tran_end=bench.TIME_SPAN / 2)
    with pytest.raises(SimulationError):
        bench.read_results(tmp_path)


def test_missing_channel_exits_nonzero(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "CHANNEL", tmp_path / "channel.sp")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["bench.py"])
    with pytest.raises(SystemExit) as exit_status:
        bench.main()
    assert exit_status.value.code not in (0, None)
