#!/usr/bin/env python3
"""Channel testbench: insertion loss, delay and pulse response of channel/channel.sp in ngspice."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lane.ngspice import ERROR, SimulationError, check_end, read_wrdata  # noqa: E402

CHANNEL = ROOT / "channel" / "channel.sp"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"

# AC grid from DC, fine enough that the IFFT period (1/STEP) holds the whole tail
FREQ_STEP = 10e6
FREQ_TOP = 100e9

# pulse: 62.5 ps wide at half height, 15 ps linear edges, 1 Vppd
PULSE_WIDTH = 62.5e-12
EDGE = 15e-12
PULSE_START = 20e-12
AMPLITUDE = 1.0
TIME_STEP = 1e-12
TIME_SPAN = 3e-9

# The channel is measured alone between 50 ohm per leg, without pad_esd, so the
# loss is the channel's own and matches the specification's 8 dB at 8 GHz.
DECK = """channel testbench
.include {channel}
Vp sp 0 dc 0 ac {half} pulse(0 {half} {start} {edge} {edge} {flat} 1)
Vn sn 0 dc 0 ac {half} 180 pulse(0 -{half} {start} {edge} {edge} {flat} 1)
Rsp sp inp 50
Rsn sn inn 50
Xchannel inp inn outp outn channel
Rlp outp 0 50
Rln outn 0 50
.control
set noprintop
ac lin {points} 0 {top}
wrdata ac.txt real(v(outp)-v(outn)) imag(v(outp)-v(outn))
tran {step} {span} 0 {step}
wrdata tran.txt v(outp)-v(outn)
.endc
.end
"""


def simulate(folder):
    """Run the AC and the transient. Returns (freqs, s21), (time, pulse response)."""
    if not CHANNEL.is_file():
        raise SimulationError(f"{CHANNEL} is missing; run channel/fit.py")
    for name in ("ac.txt", "tran.txt"):
        (folder / name).unlink(missing_ok=True)
    if not (folder / ".spiceinit").exists():
        (folder / ".spiceinit").write_text("set num_threads=1\n")

    deck = DECK.format(channel=CHANNEL, half=AMPLITUDE / 2, start=PULSE_START, edge=EDGE,
                       flat=PULSE_WIDTH - EDGE, points=round(FREQ_TOP / FREQ_STEP) + 1, top=FREQ_TOP,
                       step=TIME_STEP, span=TIME_SPAN)
    (folder / "channel_bench.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "channel_bench.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "channel_bench.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        raise SimulationError(f"ngspice failed in {folder} (exit {done.returncode}): {found[0] if found else log[-300:]}")
    return read_results(folder)


def read_results(folder):
    freqs, (real, imag) = read_wrdata(folder / "ac.txt", 2)
    # differential S21 is twice the output over the 1 V differential source
    s21 = 2 * (real + 1j * imag) / AMPLITUDE
    time, (response,) = read_wrdata(folder / "tran.txt", 1)
    check_end(time, TIME_SPAN)
    return (freqs, s21), (time, response)


def loss_db(freqs, s21, at):
    """Insertion loss in dB at one frequency, interpolated in dB."""
    freqs = np.asarray(freqs, dtype=float)
    magnitude = np.abs(np.asarray(s21))
    if freqs.ndim != 1 or freqs.shape != magnitude.shape or len(freqs) < 2:
        raise ValueError("frequency and S21 arrays must be 1-D and of equal length")
    if not np.all(np.isfinite(freqs)) or not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise ValueError("S21 holds non-finite or zero values")
    if np.any(np.diff(freqs) <= 0) or not freqs[0] <= at <= freqs[-1]:
        raise ValueError(f"{at:g} Hz is outside the swept range or the sweep is not increasing")
    return float(np.interp(at, freqs, -20 * np.log10(magnitude)))


def pulse_spectrum(freqs, width=PULSE_WIDTH, edge=EDGE, start=PULSE_START, amplitude=AMPLITUDE):
    """Spectrum of a trapezoid with linear edges, width at half height, starting its rise at start."""
    freqs = np.asarray(freqs, dtype=float)
    centre = start + edge / 2 + width / 2
    return amplitude * width * np.sinc(freqs * width) * np.sinc(freqs * edge) * np.exp(-2j * np.pi * freqs * centre)


def inverse_fft(freqs, spectrum, time_step):
    """Real time signal of a one-sided spectrum on a uniform grid from DC. Returns (time, signal)."""
    freqs = np.asarray(freqs, dtype=float)
    spectrum = np.asarray(spectrum)
    if freqs.ndim != 1 or freqs.shape != spectrum.shape or len(freqs) < 16 or freqs[0] != 0:
        raise ValueError("the spectrum must start at DC with one value a frequency")
    step = freqs[1]
    if not np.all(np.isfinite(spectrum)) or np.max(np.abs(np.diff(freqs) - step)) > 1e-6 * step:
        raise ValueError("the spectrum holds non-finite values or the grid is not uniform")

    # zero-pad above the sweep so the output lands on the requested time step
    count = round(1 / (step * time_step))
    if count < 2 * (len(freqs) - 1):
        raise ValueError("time step too coarse for the swept band")
    signal = np.fft.irfft(spectrum, count) * count * step
    return np.arange(count) / (count * step), signal


def pulse_error_pct(time, transient, reference_time, reference):
    """Largest difference of reference from transient over the transient's span, in % of its peak."""
    time = np.asarray(time, dtype=float)
    transient = np.asarray(transient, dtype=float)
    if time.shape != transient.shape or len(time) < 2 or not np.all(np.isfinite(transient)):
        raise ValueError("transient arrays are empty, unequal or non-finite")
    if reference_time[-1] < time[-1]:
        raise ValueError("the reference ends before the transient")
    peak = np.max(np.abs(transient))
    if peak == 0:
        raise ValueError("the transient pulse response is zero")
    difference = np.interp(time, reference_time, reference) - transient
    return float(np.max(np.abs(difference)) / peak * 100)


def pulse_delay(time, response, start=PULSE_START, width=PULSE_WIDTH, edge=EDGE):
    """Time from the input pulse's centre to the output pulse's peak."""
    return float(time[np.argmax(response)] - (start + edge / 2 + width / 2))


def plot(freqs, s21, time, transient, reference_time, reference, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = freqs <= 20e9
    figure, (loss_axes, pulse_axes) = plt.subplots(1, 2, figsize=(7, 4), dpi=100, gridspec_kw={"width_ratios": [3, 2]})
    loss_axes.plot(freqs[shown] / 1e9, -20 * np.log10(np.abs(s21[shown])), color="tab:blue")
    at_8 = loss_db(freqs, s21, 8e9)
    loss_axes.plot([8], [at_8], "o", color="tab:red")
    loss_axes.annotate(f"{at_8:.2f} dB at 8 GHz", (8, at_8), textcoords="offset points", xytext=(8, -14))
    loss_axes.set_xlabel("frequency (GHz)")
    loss_axes.set_ylabel("differential insertion loss (dB)")
    loss_axes.set_xlim(0, 20)
    loss_axes.invert_yaxis()
    loss_axes.grid(alpha=0.3)

    window = time <= 1.2e-9
    pulse_axes.plot(time[window] * 1e12, transient[window] * 1e3, label="transient", color="tab:blue")
    window = reference_time <= 1.2e-9
    pulse_axes.plot(reference_time[window] * 1e12, reference[window] * 1e3, "--", label="IFFT of S21", color="tab:orange")
    pulse_axes.set_xlabel("time (ps)")
    pulse_axes.set_ylabel("pulse response (mV per 1 Vppd)")
    pulse_axes.legend(fontsize=8)
    pulse_axes.grid(alpha=0.3)

    figure.suptitle(f"channel bench, ngspice, {corner}", fontsize=10)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", action="store_true", help=f"also write {PLOT.relative_to(ROOT)}")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "hand" / "channel"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        (freqs, s21), (time, transient) = simulate(folder)
        reference_time, reference = inverse_fft(freqs, s21 / 2 * pulse_spectrum(freqs), TIME_STEP)
        figures = {
            "loss_4ghz_db": loss_db(freqs, s21, 4e9),
            "loss_8ghz_db": loss_db(freqs, s21, 8e9),
            "loss_16ghz_db": loss_db(freqs, s21, 16e9),
            "pulse_fft_error_pct": pulse_error_pct(time, transient, reference_time, reference),
            "delay_ps": pulse_delay(time, transient) * 1e12,
        }
    except (SimulationError, ValueError, OSError) as failure:
        sys.exit(f"channel bench failed: {failure}")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    if arguments.plot:
        plot(freqs, s21, time, transient, reference_time, reference, os.environ.get("SIGNOFF_CORNER", "tt"))


if __name__ == "__main__":
    main()
