#!/usr/bin/env python3
"""Plots the datasheet's curves from the bench runs of a sign-off run.

    python3 tools/plot_datasheet.py build/signoff/cmult/spec doc/plots

Writes large.png (the 0.4 V, 5 kHz waveform and its spectrum), wake.png (array currents and PRE
after EN), noise.png (current noise at the pin) and filter.png (the 500 Hz low-pass: response
and wake-up), each at the four corners of the limits.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from cmult import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot")
COLORS = ("tab:blue", "tab:orange", "tab:green", "tab:red")
FREQUENCY = 5e3
PERIODS = 4


def large(runs, axes):
    wave_axis, spectrum_axis = axes
    for corner in CORNERS:
        tran = measure.read_wrdata(runs / "large" / corner / "large_tran.dat")
        time = tran["scale"]
        start = time[-1] - PERIODS / FREQUENCY
        inside = time >= start
        wave_axis.plot(1e6 * (time[inside] - start), 1e6 * tran["ipin"][inside], label=corner, lw=1)
        amplitudes = np.abs(measure.spectrum(time, tran["ipin"], FREQUENCY, start, PERIODS))
        harmonics = np.arange(1, len(amplitudes))
        relative = np.maximum(amplitudes[1:] / amplitudes[1], 1e-7)
        spectrum_axis.plot(harmonics * FREQUENCY / 1e3, 20 * np.log10(relative), "o-", ms=3, lw=0.8, label=corner)
    wave_axis.set_xlabel("time in the last four periods (us)")
    wave_axis.set_ylabel("source current (uA)")
    wave_axis.set_title("0.4 V peak at 5 kHz through 10 kOhm", fontsize=9)
    spectrum_axis.set_xlabel("frequency (kHz)")
    spectrum_axis.set_ylabel("harmonic against fundamental (dB)")
    spectrum_axis.set_title("source-current spectrum", fontsize=9)


def wake(runs, axes):
    current_axis, pre_axis = axes
    for corner, color in zip(CORNERS, COLORS):
        tran = measure.read_wrdata(runs / "wake" / corner / "wake_tran.dat")
        reference = measure.read_wrdata(runs / "wake" / corner / "wake_ref.dat")
        time = tran["scale"]
        start = measure.crossing(time, tran["ven"], float(np.max(tran["ven"])) / 2, rising=True)
        for name, style in (("ip", "-"), ("in", "--")):
            settled = measure.settled_current(reference, name)
            grid, averaged = measure.smoothed(time, tran[name])
            current_axis.plot(1e6 * (grid - start), averaged / settled, style, lw=1, color=color,
                              label=f"{corner} {'VDDO' if name == 'ip' else 'VSSO'}")
        pre_axis.plot(1e6 * (time - start), tran["vpre"], lw=1, color=color, label=corner)
    current_axis.axhspan(0.95, 1.05, color="grey", alpha=0.2)
    current_axis.set_ylim(0, 2)
    current_axis.set_xlabel("time after EN (us)")
    current_axis.set_ylabel("array half current / settled")
    current_axis.set_title("wake-up, 1 us mean of each half", fontsize=9)
    pre_axis.set_xlabel("time after EN (us)")
    pre_axis.set_ylabel("PRE (V)")
    pre_axis.set_title("precharge release", fontsize=9)
    for axis in axes:
        axis.set_xlim(-10, 120)


def noise(runs, axis):
    for corner in CORNERS:
        pin = measure.read_wrdata(runs / "noise" / corner / "noise_pin.dat")
        axis.loglog(pin["scale"].real, 1e12 * pin["in_density"], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("current noise at the pin (pA/rtHz)")
    axis.set_title("Ceq current noise, estimated from .noise", fontsize=9)


def filter_curves(runs, axes):
    response_axis, wake_axis = axes
    for corner in CORNERS:
        ac = measure.read_wrdata(runs / "filter" / corner / "filter_ac.dat")
        frequency = ac["scale"].real
        response_axis.semilogx(frequency, 20 * np.log10(np.abs(ac["vpin"] / ac["vdrv"])), label=corner)
        tran = measure.read_wrdata(runs / "filter_wake" / corner / "filter_wake_tran.dat")
        reference = measure.read_wrdata(runs / "filter_wake" / corner / "filter_wake_ref.dat")
        time = tran["scale"]
        start = measure.crossing(time, tran["ven"], float(np.max(tran["ven"])) / 2, rising=True)
        settled = float(reference["vpin"][0])
        wake_axis.plot(1e3 * (time - start), 1e3 * (tran["vpin"] - settled), lw=1, label=corner)
    response_axis.set_xlim(10, 1e5)
    response_axis.set_ylim(-50, 3)
    response_axis.axhline(-3, color="grey", lw=0.8)
    response_axis.axvline(500, color="grey", lw=0.8)
    response_axis.set_xlabel("frequency (Hz)")
    response_axis.set_ylabel("gain (dB)")
    response_axis.set_title("758 kOhm res_xhigh_po with this Ceq", fontsize=9)
    wake_axis.set_xlim(-0.1, 3)
    wake_axis.set_xlabel("time after EN (ms)")
    wake_axis.set_ylabel("output against its settled value (mV)")
    wake_axis.set_title("filter output through wake-up", fontsize=9)


def finish(figure, axes, path, title):
    for axis in np.ravel(axes):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("runs", type=Path, help="the spec folder of a sign-off run, one subfolder a bench")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--netlists", default="extracted core", help="what the runs simulated, for the titles")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    args.out.mkdir(parents=True, exist_ok=True)
    try:
        figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
        large(args.runs, axes)
        finish(figure, axes, args.out / "large.png", f"Large signal, {args.netlists}, large bench")

        figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
        wake(args.runs, axes)
        finish(figure, axes, args.out / "wake.png", f"Wake-up with the sequencer, {args.netlists}, wake bench")

        figure, axis = plt.subplots(1, 1, figsize=(4.8, 3.4), dpi=90)
        noise(args.runs, axis)
        finish(figure, axis, args.out / "noise.png", f"Noise, {args.netlists}, noise bench")

        figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
        filter_curves(args.runs, axes)
        finish(figure, axes, args.out / "filter.png", f"500 Hz low-pass, {args.netlists}, filter and filter_wake benches")
    except (measure.MeasureError, KeyError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
