#!/usr/bin/env python3
"""Datasheet figures of gmc_lpf2 from the records of a signoff run."""

import argparse
import os
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from measure import MeasureError, falling_edge, read_wrdata, wake_time  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_lowrc", "ff_hot_highrc"]
TONE_HZ = 1e6
PERIODS = 8
POINTS_PER_PERIOD = 2000
CUTOFF_WINDOW_MHZ = (3.5, 6.5)
SIZE_INCHES = (6.4, 4.0)
DPI = 100


def style():
    plt.rcParams.update({
        "font.size": 9,
        "axes.grid": True,
        "grid.linewidth": 0.4,
        "grid.alpha": 0.5,
        "lines.linewidth": 1.2,
        "legend.fontsize": 8,
        "legend.frameon": False,
        "savefig.dpi": DPI,
    })


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path}: {os.path.getsize(path)} bytes")


def coherent_spectrum(time, signal):
    """Amplitude spectrum over the last PERIODS whole periods of the tone, resampled as
    measure.harmonics does, so harmonic k lands exactly in bin k * PERIODS."""
    time = np.asarray(time, dtype=float)
    span = PERIODS / TONE_HZ
    start = time[-1] - span
    if start < time[0] - 1e-15:
        raise MeasureError(f"record of {time[-1] - time[0]:.3e} s is shorter than {PERIODS} periods")
    points = POINTS_PER_PERIOD * PERIODS
    grid = start + np.arange(points) * (span / points)
    samples = np.interp(grid, time, signal)
    amplitudes = np.abs(np.fft.rfft(samples) / points) * 2.0
    amplitudes[0] /= 2.0
    frequencies = np.arange(amplitudes.size) / span
    return frequencies, amplitudes


# Magnitude response

def cutoff(frequency, magnitude):
    """First fall through 3 dB under the gain at the start of the sweep."""
    level = magnitude[0] - 3
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("no -3 dB crossing in the sweep")
    k = below[0]
    fraction = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k])
    return 10 ** (np.log10(frequency[k - 1]) + fraction * np.log10(frequency[k] / frequency[k - 1]))


def plot_response(records, path):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    low, high = CUTOFF_WINDOW_MHZ
    axes.axvspan(low * 1e6, high * 1e6, color="0.88", lw=0, label=f"cutoff window {low:g} to {high:g} MHz")

    for corner in CORNERS:
        data = read_wrdata(records[corner], ["frequency", "hdb"])
        frequency, magnitude = data["frequency"], data["hdb"]
        if frequency[0] > 1e5 or frequency[-1] < 1e8:
            raise MeasureError(f"{records[corner]}: sweep does not cover 100 kHz to 100 MHz")
        line, = axes.semilogx(frequency, magnitude, label=corner)
        f3db = cutoff(frequency, magnitude)
        axes.plot(f3db, magnitude[0] - 3, "o", ms=3, color=line.get_color())

    axes.set_xlim(1e5, 1e8)
    axes.set_ylim(-65, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.legend(loc="lower left")
    save(figure, path)


# HD3 spectrum at tt

def plot_spectrum(record, path):
    data = read_wrdata(record, ["time", "vout"])
    frequency, amplitude = coherent_spectrum(data["time"], data["vout"])

    fundamental = amplitude[PERIODS]
    if fundamental <= 0:
        raise MeasureError(f"{record}: no fundamental")
    keep = (frequency > 0) & (frequency <= 10e6)
    frequency = frequency[keep]
    level = 20 * np.log10(np.maximum(amplitude[keep], 1e-12 * fundamental) / fundamental)

    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    floor = -170
    axes.vlines(frequency / 1e6, floor, level, color="0.55", lw=0.8)
    for order in range(2, 10):
        index = np.argmin(np.abs(frequency - order * TONE_HZ))
        axes.plot(frequency[index] / 1e6, level[index], "o", ms=3.5, color="C3" if order == 3 else "C0")
        label = f"H{order}\n{level[index]:.1f}" if order <= 5 else f"H{order}"
        axes.annotate(label, (frequency[index] / 1e6, level[index]), textcoords="offset points",
                      xytext=(0, 6), ha="center", fontsize=7)
    axes.plot(TONE_HZ / 1e6, 0.0, "o", ms=3.5, color="C0")
    axes.annotate("1 MHz tone", (TONE_HZ / 1e6, 0.0), textcoords="offset points", xytext=(6, -3), fontsize=7)

    axes.set_xlim(0, 10)
    axes.set_ylim(floor, 15)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Output level (dBc)")
    save(figure, path)


# Wake-up transient at tt

def plot_wake(record, path, shown_us=3.0):
    names = ["time", "pd", "vd_wake", "vd_ref", "cm_wake", "cm_ref", "vsource"]
    data = read_wrdata(record, names)
    time = data["time"]
    fall = falling_edge(time, data["pd"], 0.5 * (np.max(data["pd"]) + np.min(data["pd"])))
    t_wake = wake_time(time, data["pd"], data["vd_wake"], data["vd_ref"], data["cm_wake"],
                       data["cm_ref"], data["vsource"], TONE_HZ)
    since = (time - fall) * 1e6

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCHES,
                                          gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(since, data["vd_ref"] * 1e3, color="0.6", lw=2.0, label="reference copy, awake")
    upper.plot(since, data["vd_wake"] * 1e3, color="C0", lw=0.9, label="waking copy")
    upper.set_ylabel("Differential out (mV)")
    upper.legend(loc="lower left", bbox_to_anchor=(0.0, 1.0), ncol=2)

    lower.plot(since, data["cm_ref"] * 1e3, color="0.6", lw=2.0)
    lower.plot(since, data["cm_wake"] * 1e3, color="C0", lw=0.9)
    lower.set_ylabel("Output CM (mV)")
    lower.set_xlabel("Time from PD falling (us)")

    for axes in (upper, lower):
        axes.axvline(t_wake * 1e6, color="C3", lw=0.8, ls="--")
    lower.annotate(f"awake at {t_wake * 1e6:.2f} us", (t_wake * 1e6, lower.get_ylim()[1]),
                   textcoords="offset points", xytext=(4, -12), fontsize=7, color="C3")
    lower.set_xlim(-0.25, min(shown_us, since[-1]))
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=os.path.join(ROOT, "build/signoff/gmc_lpf2"),
                        help="folder of the signoff run (default: the last whole run)")
    parser.add_argument("--hd3", help="hd3.txt at tt (default: the run's)")
    parser.add_argument("--wake", help="wake.txt at tt (default: the run's)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args(argv)

    spec = os.path.join(args.run, "spec")
    ac = {corner: os.path.join(spec, "ac", corner, "ac.txt") for corner in CORNERS}
    hd3 = args.hd3 or os.path.join(spec, "hd3", "tt", "hd3.txt")
    wake = args.wake or os.path.join(spec, "wake", "tt", "wake.txt")

    style()
    try:
        plot_response(ac, os.path.join(args.out, "response.png"))
        plot_spectrum(hd3, os.path.join(args.out, "hd3_spectrum.png"))
        plot_wake(wake, os.path.join(args.out, "wake.png"))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
