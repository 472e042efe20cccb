#!/usr/bin/env python3
"""Long records on the fitted gmc_lpf2 model: HD3 against level, two-tone IM3 and a long output spectrum."""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import sys
import textwrap
import time
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, harmonics, read_wrdata  # noqa: E402
from model_bench import (OSDI, TONE_HZ, TWO_TONE_SPACING_HZ, BenchError, compose, hd3_figures,  # noqa: E402
                         iip3_dbv, simulate)

# fitted parameters as model_bench writes them, with the unit they are shown in
PARAMETERS = {
    "a1_in": ("gm_in alpha1", "uS", 1e6), "a3_in": ("gm_in alpha3", "uA/V^3", 1e6),
    "a1_fb": ("gm_fb alpha1", "uS", 1e6), "a3_fb": ("gm_fb alpha3", "uA/V^3", 1e6),
    "a1_int": ("gm_int alpha1", "uS", 1e6), "a3_int": ("gm_int alpha3", "uA/V^3", 1e6),
    "a1_q": ("gm_q alpha1", "uS", 1e6), "a3_q": ("gm_q alpha3", "uA/V^3", 1e6),
    "buf_gain": ("buffer gain", "V/V", 1.0), "buf_cubic": ("buffer cubic term", "1/V^2", 1.0),
    "c1": ("node 1 capacitance per side", "pF", 1e12), "c2": ("node 2 capacitance per side", "pF", 1e12),
    "g1_loss": ("node 1 loss", "uS", 1e6), "tau": ("wake time constant", "ns", 1e9),
}
CELLS = ("gm_cell", "cmfb_amp", "cgm_bias", "sf_buffer")

START_MVPP = 100.0
STEP_DB = 1.0
LIMIT_DBC = -40.0
SWEEP_REACH_DB = 30.0
TRANSISTOR_MVPP = (100.0, 200.0, 400.0, 800.0)
TWO_TONE_MVPP = (50.0, 100.0, 200.0, 400.0)

LONG_MVPP = 200.0
HALF_STEP = "0.25n"
STEP_AGREEMENT_DB = 0.1
LONG_PERIODS = 200
POINTS_PER_PERIOD = 2000
GUARD_BINS = 2
FLOOR_HARMONICS = 20
SPUR_HARMONICS = 100

SIZE_INCHES = (6.4, 4.0)
DPI = 100


class RecordError(Exception):
    """A record that stops the run: a failed model simulation, a missing file or an unparsed line."""


# fit run

def read_params(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise RecordError(f"{path}:{number}: unparsed line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {match.group(2)!r} is no number") from error
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: {match.group(1)} is not finite")
        params[match.group(1)] = value
    if set(params) != set(PARAMETERS):
        missing = sorted(set(PARAMETERS) - set(params))
        extra = sorted(set(params) - set(PARAMETERS))
        raise RecordError(f"{path}: parameters missing {missing}, unknown {extra}")
    return {name: params[name] for name in PARAMETERS}


def read_corner(path):
    """Corner name, supply, temperature and passives from the header that signoff wrote for the fit."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    name = re.fullmatch(r"\*\s*(\S+)\s*", lines[0]) if lines else None
    vdd = [m.group(1) for m in (re.fullmatch(r"\.param\s+vdd\s*=\s*(\S+)\s*", line) for line in lines) if m]
    temp = [m.group(1) for m in (re.fullmatch(r"\.temp\s+(\S+)\s*", line) for line in lines) if m]
    rescap = [m.group(1) for m in (re.search(r"rescap/(res_\w+?__cap_\w+?)\.spice", line) for line in lines) if m]
    if not (name and len(vdd) == 1 and len(temp) == 1 and rescap):
        raise RecordError(f"{path}: no corner name, single vdd, temperature and passives")
    return {"name": name.group(1), "vdd": float(vdd[0]), "temp": float(temp[0]),
            "passives": rescap[0].replace("__", ", ").replace("_", " ")}


def read_netlists(path):
    """Which cells of the fit's netlist are extracted, from the comment line that heads each cell."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    kinds = {}
    for line in lines:
        match = re.fullmatch(r"\*\s*(\w+)(, extracted by Magic)?\s*", line)
        if match and match.group(1) in CELLS:
            kinds[match.group(1)] = "extracted" if match.group(2) else "schematic"
    if set(kinds) != set(CELLS):
        raise RecordError(f"{path}: cells {sorted(kinds)} named, {sorted(CELLS)} expected")
    return kinds


# runs

def vamp_of(mvpp):
    """Peak per side of the source for a differential peak-to-peak level."""
    return mvpp / 4e3


def prepare(deck, folder, vamp, step=None, **kwargs):
    """Composes the deck and adds a vamp line after its own .param line, where the later value wins.

    With step, the tran line takes it as both its print step and its largest step.
    """
    if folder.exists():
        shutil.rmtree(folder)
    compose(deck, folder, **kwargs)
    lines = (folder / "run.sp").read_text().splitlines()
    places = [k for k, line in enumerate(lines) if line.startswith(".param") and "vamp=" in line]
    if len(places) != 1:
        raise RecordError(f"{deck}: {len(places)} .param lines with vamp, one expected")
    lines.insert(places[0] + 1, f".param vamp={vamp:.9g}")
    if step is not None:
        places = [k for k, line in enumerate(lines) if re.fullmatch(r"tran \S+ \S+ 0 \S+", line)]
        if len(places) != 1:
            raise RecordError(f"{deck}: {len(places)} tran lines with a largest step, one expected")
        words = lines[places[0]].split()
        words[1] = words[4] = step
        lines[places[0]] = " ".join(words)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    return folder


def run(pool, deck, folder, vamp, **kwargs):
    return pool.submit(lambda: simulate(prepare(deck, folder, vamp, **kwargs)))


def model_result(future, measure):
    """Figures of a model run; any failure stops the script."""
    try:
        return measure(future.result())
    except (BenchError, MeasureError, OSError) as error:
        raise RecordError(f"model run: {error}") from error


def transistor_result(future):
    """HD3 of a transistor run, or the reason it gave none."""
    try:
        return hd3_figures(future.result())["hd3_dbc"], ""
    except (BenchError, MeasureError, OSError) as error:
        return None, str(error)


# measures

def hd3_sweep(pool, workers, folder, model):
    """Model HD3 from START_MVPP up in STEP_DB steps until it passes LIMIT_DBC, a batch of levels at a time."""
    points = []
    step = 0
    while True:
        batch = []
        for _ in range(workers):
            level_db = step * STEP_DB
            if level_db > SWEEP_REACH_DB:
                break
            mvpp = START_MVPP * 10 ** (level_db / 20)
            batch.append((mvpp, run(pool, "hd3.sp", folder / f"step_{step:02d}", vamp_of(mvpp), **model)))
            step += 1
        if not batch:
            raise RecordError(f"model HD3 stays under {LIMIT_DBC:g} dBc up to {SWEEP_REACH_DB:g} dB above "
                              f"{START_MVPP:g} mVpp")
        for mvpp, future in batch:
            points.append((mvpp, model_result(future, lambda path: hd3_figures(path)["hd3_dbc"])))
        passed = [k for k, (_, hd3) in enumerate(points) if hd3 > LIMIT_DBC]
        if passed:
            if passed[0] == 0:
                raise RecordError(f"model HD3 is {points[0][1]:.2f} dBc already at {START_MVPP:g} mVpp")
            return points[:passed[0] + 1]


def crossing_mvpp(points):
    """Level where HD3 crosses LIMIT_DBC, linear in dB between the two points around it."""
    (low_mvpp, low_dbc), (high_mvpp, high_dbc) = points[-2], points[-1]
    fraction = (LIMIT_DBC - low_dbc) / (high_dbc - low_dbc)
    low_db, high_db = 20 * math.log10(low_mvpp), 20 * math.log10(high_mvpp)
    return 10 ** ((low_db + fraction * (high_db - low_db)) / 20)


def two_tone_figures(folder):
    """IIP3 and IM3 as model_bench reads them, with the tone at the ports and IM3 at the output in dBV rms."""
    iip3, im3_dbc = iip3_dbv(folder)
    data = read_wrdata(folder / "two_tone.txt", ["time", "vout", "vin"])
    out = harmonics(data["time"], data["vout"], TWO_TONE_SPACING_HZ, 2, count=24)
    vin = harmonics(data["time"], data["vin"], TWO_TONE_SPACING_HZ, 2, count=24)
    return {"iip3_dbv": iip3, "im3_dbc": im3_dbc,
            "tone_in_dbv": 20 * math.log10(0.5 * (vin[19] + vin[21]) / math.sqrt(2)),
            "im3_out_dbv": 20 * math.log10(max(out[17], out[23]) / math.sqrt(2))}


def long_spectrum(folder):
    """Coherent spectrum of the last LONG_PERIODS periods, resampled onto whole periods as measure.harmonics does."""
    data = read_wrdata(folder / "long_record.txt", ["time", "vout", "vsource"])
    time_axis = data["time"]
    if np.any(np.diff(time_axis) <= 0):
        raise RecordError(f"{folder.name}: time is not increasing")
    span = LONG_PERIODS / TONE_HZ
    start = time_axis[-1] - span
    if start < time_axis[0]:
        raise RecordError(f"{folder.name}: record of {time_axis[-1] - time_axis[0]:.3e} s is under {span:.3e} s")
    points = POINTS_PER_PERIOD * LONG_PERIODS
    grid = start + np.arange(points) * (span / points)
    amplitude = np.abs(np.fft.rfft(np.interp(grid, time_axis, data["vout"]))) / points * 2
    source = np.abs(np.fft.rfft(np.interp(grid, time_axis, data["vsource"]))) / points * 2
    fundamental = amplitude[LONG_PERIODS]
    if not 0.25 < fundamental / source[LONG_PERIODS] < 4.0:
        raise RecordError(f"{folder.name}: fundamental {fundamental:.3e} V against a source of "
                          f"{source[LONG_PERIODS]:.3e} V")

    def dbc(value):
        return 20 * math.log10(max(value, 1e-20) / fundamental)

    # bins near DC or a harmonic are kept out of the floor
    bins = np.arange(amplitude.size)
    offset = np.minimum(bins % LONG_PERIODS, LONG_PERIODS - bins % LONG_PERIODS)
    away = (offset > GUARD_BINS) & (bins < FLOOR_HARMONICS * LONG_PERIODS)
    spurs = amplitude.copy()
    spurs[:GUARD_BINS + 1] = 0
    spurs[LONG_PERIODS] = 0
    spurs[SPUR_HARMONICS * LONG_PERIODS + 1:] = 0
    spur = int(np.argmax(spurs))
    return {"start_s": start, "span_s": span, "end_s": float(time_axis[-1]), "fundamental_v": fundamental,
            "hd2_dbc": dbc(amplitude[2 * LONG_PERIODS]), "hd3_dbc": dbc(amplitude[3 * LONG_PERIODS]),
            "hd5_dbc": dbc(amplitude[5 * LONG_PERIODS]), "sfdr_db": -dbc(amplitude[spur]),
            "spur_hz": spur * TONE_HZ / LONG_PERIODS, "floor_dbc": dbc(float(np.median(amplitude[away]))),
            "floor_bins": int(np.count_nonzero(away)),
            "step_s": float(np.median(np.diff(time_axis[time_axis >= start])))}


# report

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=100)


def heading(text, mark="-"):
    return f"{text}\n{mark * len(text)}"


def format_number(value):
    return f"{value:.6g}"


def write_report(path, fit, corner, netlists, params, sweep, crossing, compared, two_tone, slope, records):
    extracted = [cell for cell in CELLS if netlists[cell] == "extracted"]
    schematic = [cell for cell in CELLS if netlists[cell] == "schematic"]
    hd3_rows = [[f"{mvpp:.1f}", f"{20 * math.log10(mvpp / START_MVPP):.0f}", f"{hd3:.2f}"] for mvpp, hd3 in sweep]
    compare_rows = []
    for mvpp, model_dbc, transistor_dbc, reason in compared:
        if transistor_dbc is None:
            compare_rows.append([f"{mvpp:.0f}", f"{model_dbc:.2f}", f"miss ({reason.replace('|', '/')})", ""])
        else:
            compare_rows.append([f"{mvpp:.0f}", f"{model_dbc:.2f}", f"{transistor_dbc:.2f}",
                                 f"{model_dbc - transistor_dbc:+.2f}"])
    misses = [mvpp for mvpp, _, transistor_dbc, _ in compared if transistor_dbc is None]
    departures = [(abs(model_dbc - transistor_dbc), mvpp) for mvpp, model_dbc, transistor_dbc, _ in compared
                  if transistor_dbc is not None]
    two_tone_rows = [[f"{mvpp:.0f}", f"{figures['tone_in_dbv']:.2f}", f"{figures['im3_dbc']:.2f}",
                      f"{figures['im3_out_dbv']:.2f}", f"{figures['iip3_dbv']:.2f}"] for mvpp, figures in two_tone]
    step_slopes = [(b["im3_out_dbv"] - a["im3_out_dbv"]) / (b["tone_in_dbv"] - a["tone_in_dbv"])
                   for (_, a), (_, b) in zip(two_tone, two_tone[1:])]
    param_rows = [[name, PARAMETERS[name][0], format_number(value * PARAMETERS[name][2]), PARAMETERS[name][1]]
                  for name, value in params.items()]
    long, half = records
    long_rows = [["Fundamental at the output (mV peak)"] + [f"{r['fundamental_v'] * 1e3:.3f}" for r in records],
                 ["HD2 (dBc)"] + [f"{r['hd2_dbc']:.1f}" for r in records],
                 ["HD3 (dBc)"] + [f"{r['hd3_dbc']:.3f}" for r in records],
                 ["HD5 (dBc)"] + [f"{r['hd5_dbc']:.3f}" for r in records],
                 ["SFDR (dBc)"] + [f"{r['sfdr_db']:.3f}" for r in records],
                 ["Largest spur (MHz)"] + [f"{r['spur_hz'] / 1e6:.3f}" for r in records],
                 ["Numerical floor (dBc)"] + [f"{r['floor_dbc']:.1f}" for r in records]]
    moved = max(abs(long[name] - half[name]) for name in ("hd3_dbc", "hd5_dbc", "sfdr_db"))
    if moved <= STEP_AGREEMENT_DB:
        shown = "less than 0.001 dB" if moved < 0.001 else f"at most {moved:.3f} dB"
        step_check = f"""HD3, HD5 and the SFDR move by {shown} when the step is halved, so they are figures of
            the model and not of the time step."""
    else:
        step_check = f"""HD3, HD5 or the SFDR move by {moved:.2f} dB when the step is halved, so the time step
            limits them."""

    if departures:
        worst, worst_mvpp = max(departures)
        comparison = (f"The largest difference between the model and the transistors is {worst:.2f} dB, at "
                      f"{worst_mvpp:.0f} mVpp.")
    else:
        comparison = "No transistor run gave a figure, so the model is not compared here."
    if misses:
        comparison += (" The transistor run at " + ", ".join(f"{m:.0f}" for m in misses)
                       + " mVpp gave no figure, and the table records it as a miss.")

    sections = [
        "Generated by `make records` with tools/model_records.py from the runs in build/records. Do not edit.",
        heading("gmc_lpf2 model records", "="),
        paragraph(f"""Every figure here comes from the Verilog-A model (model/gmc_lpf2.va) except the points
            marked as transistors. The model carries the parameters that the model bench fitted to the
            transistors at {corner['name']} ({corner['vdd']:g} V, {corner['temp']:g} C, {corner['passives']}),
            and the fit ran on {' and '.join(extracted)} extracted from their layouts and
            {' and '.join(schematic)} on their schematics. The transistor points run at the same corner on
            the same netlists, read from the fit's run folder ({fit}). The testbenches are the decks in
            benches/model, which drive the filter from a 1 kohm differential source at 0.9 V common mode and
            load each output with 1 pF, as the hd3 row bench does. A level is the differential peak-to-peak
            voltage of the source, so 200 mVpp is vamp = 50 mV on each side."""),
        heading("Fitted parameters"),
        table(["Parameter", "Meaning", "Value", "Unit"], param_rows),
        heading("HD3 against input level"),
        paragraph(f"""The model runs benches/model/hd3.sp (1 MHz, the last 8 periods of 10 us) from
            {START_MVPP:g} mVpp upward in steps of {STEP_DB:g} dB until HD3 rises above {LIMIT_DBC:g} dBc.
            Interpolated linearly in dB between the last two levels, HD3 reaches {LIMIT_DBC:g} dBc at
            {crossing:.0f} mVpp differential, {20 * math.log10(crossing / 200):.1f} dB above the 200 mVpp of
            the hd3 row."""),
        table(["Level (mVpp)", "Level (dB re 100 mVpp)", "Model HD3 (dBc)"], hd3_rows),
        paragraph(f"""The same deck runs the transistors at four levels beside the model, to show where the
            cubic model departs from the circuit. {comparison}"""),
        table(["Level (mVpp)", "Model HD3 (dBc)", "Transistor HD3 (dBc)", "Model minus transistors (dB)"],
              compare_rows),
        "![HD3 against level](model_hd3_level.png)",
        heading("Two-tone intermodulation"),
        paragraph(f"""benches/model/two_tone.sp drives two equal tones at 1.9 and 2.1 MHz and reads the last
            20 us of a 25 us run. IM3 is the larger of the products at 1.7 and 2.3 MHz against the smaller
            tone at the output. The IIP3 is extrapolated from each level as the tone at the input ports plus
            half the IM3 ratio, in dBV of the rms of one tone. The slope of IM3 at the output against the
            tone at the input is {slope:.3f} dB/dB over the four levels (least squares), and
            {', '.join(f'{s:.3f}' for s in step_slopes)} between neighbouring levels."""),
        table(["Tone level (mVpp each)", "Tone at the ports (dBV rms)", "IM3 (dBc)", "IM3 at the output (dBV rms)",
               "IIP3 (dBV)"], two_tone_rows),
        heading("Output spectrum of a long record"),
        paragraph(f"""benches/model/long_record.sp drives {LONG_MVPP:g} mVpp at 1 MHz for
            {long['end_s'] * 1e6:.1f} us. The last {long['span_s'] * 1e6:.0f} us ({LONG_PERIODS} periods, from
            {long['start_s'] * 1e6:.1f} us, 10 us after PD falls) are resampled onto {POINTS_PER_PERIOD} points a
            period, as the HD3 measure of the benches does, so every harmonic falls exactly on a bin of
            {TONE_HZ / LONG_PERIODS / 1e3:g} kHz and no window is needed. The SFDR is the fundamental over the
            largest other bin up to the {SPUR_HARMONICS}th harmonic. The numerical floor is the median of the
            {long['floor_bins']} bins up to the {FLOOR_HARMONICS}th harmonic that lie more than {GUARD_BINS}
            bins from DC and from every harmonic. The deck runs with a largest step of
            {long['step_s'] * 1e9:g} ns, and a second run at {half['step_s'] * 1e9:g} ns checks the step."""),
        table(["Figure", f"{long['step_s'] * 1e9:g} ns step", f"{half['step_s'] * 1e9:g} ns step"], long_rows),
        paragraph(f"""Note that the floor does not bound the error of the time step. With a fixed step the
            settled record repeats exactly every period, so that error falls on the harmonic bins and not
            between them. {step_check} The model is odd-symmetric, so its HD2 is numerical error of the
            solver, like the floor."""),
    ]
    path.write_text("\n\n".join(sections) + "\n")


def plot(path, sweep, crossing, compared, corner):
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.linewidth": 0.4, "grid.alpha": 0.5,
                         "legend.fontsize": 8, "legend.frameon": False})
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.semilogx([mvpp for mvpp, _ in sweep], [hd3 for _, hd3 in sweep], "-", marker=".", markersize=4,
                  color="tab:blue", linewidth=1.2, label="model")
    found = [(mvpp, dbc) for mvpp, _, dbc, _ in compared if dbc is not None]
    missed = [mvpp for mvpp, _, dbc, _ in compared if dbc is None]
    if found:
        axes.plot(*zip(*found), "o", color="tab:red", markersize=5, label="transistors")
    axes.axhline(LIMIT_DBC, color="black", linestyle="--", linewidth=0.8)
    axes.plot([crossing], [LIMIT_DBC], "x", color="black", markersize=7)
    axes.annotate(f"{LIMIT_DBC:g} dBc at {crossing:.0f} mVpp", (crossing, LIMIT_DBC), textcoords="offset points",
                  xytext=(-8, 6), ha="right", fontsize=8)
    bottom = min(hd3 for _, hd3 in sweep) - 5
    for mvpp in missed:
        axes.annotate("transistors: miss", (mvpp, bottom + 2), ha="center", fontsize=8, color="tab:red")
    axes.set_ylim(bottom, LIMIT_DBC + 8)
    axes.set_xlabel("Differential input level (mVpp)")
    axes.set_ylabel("HD3 (dBc)")
    axes.set_title(f"gmc_lpf2 HD3 at 1 MHz against level, model fitted at {corner}")
    axes.set_xticks([100, 200, 400, 800, 1000])
    axes.set_xticklabels(["100", "200", "400", "800", "1000"])
    axes.minorticks_off()
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# main

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fit", type=Path, help="model_params.txt of a model bench run")
    parser.add_argument("runs", type=Path, help="folder for the runs of this script")
    parser.add_argument("report", type=Path)
    parser.add_argument("picture", type=Path)
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args(argv)

    began = time.monotonic()
    try:
        if not OSDI.exists():
            raise RecordError(f"{OSDI} is missing; run make model")
        fit_folder = args.fit.resolve().parent
        params = read_params(args.fit)
        header, netlist = fit_folder / "header.spice", fit_folder / "cells.spice"
        corner = read_corner(header)
        netlists = read_netlists(netlist)
        model = {"header": str(header), "params": params}
        transistors = {"header": str(header), "netlist": str(netlist)}
        runs = args.runs.resolve()
        if runs.exists():
            shutil.rmtree(runs)

        with concurrent.futures.ThreadPoolExecutor(max_workers=len(TRANSISTOR_MVPP)) as slow, \
                concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as fast:
            # the transistor runs take longest, one core each
            circuit = [run(slow, "hd3.sp", runs / "transistor_hd3" / f"mvpp_{mvpp:.0f}", vamp_of(mvpp), **transistors)
                       for mvpp in TRANSISTOR_MVPP]
            beside = [run(fast, "hd3.sp", runs / "model_hd3" / f"mvpp_{mvpp:.0f}", vamp_of(mvpp), **model)
                      for mvpp in TRANSISTOR_MVPP]
            tones = [run(fast, "two_tone.sp", runs / "model_two_tone" / f"mvpp_{mvpp:.0f}", vamp_of(mvpp), **model)
                     for mvpp in TWO_TONE_MVPP]
            long_runs = [run(fast, "long_record.sp", runs / "model_long", vamp_of(LONG_MVPP), **model),
                         run(fast, "long_record.sp", runs / "model_long_half_step", vamp_of(LONG_MVPP),
                             step=HALF_STEP, **model)]

            sweep = hd3_sweep(fast, args.workers, runs / "model_sweep", model)
            crossing = crossing_mvpp(sweep)
            two_tone = [(mvpp, model_result(future, two_tone_figures)) for mvpp, future in zip(TWO_TONE_MVPP, tones)]
            records = [model_result(future, long_spectrum) for future in long_runs]
            model_dbc = [model_result(future, lambda path: hd3_figures(path)["hd3_dbc"]) for future in beside]
            compared = [(mvpp, dbc, *transistor_result(future))
                        for mvpp, dbc, future in zip(TRANSISTOR_MVPP, model_dbc, circuit)]

        levels = np.array([figures["tone_in_dbv"] for _, figures in two_tone])
        im3 = np.array([figures["im3_out_dbv"] for _, figures in two_tone])
        slope = float(np.polyfit(levels, im3, 1)[0])

        fit_label = os.path.relpath(fit_folder, Path.cwd())
        write_report(args.report, fit_label, corner, netlists, params, sweep, crossing, compared, two_tone, slope,
                     records)
        plot(args.picture, sweep, crossing, compared, corner["name"])
    except (RecordError, BenchError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for mvpp, dbc in sweep:
        print(f"model hd3 at {mvpp:.1f} mVpp = {dbc:.3f} dBc")
    print(f"crossing of {LIMIT_DBC:g} dBc = {crossing:.1f} mVpp")
    for mvpp, model_value, circuit_value, reason in compared:
        shown = f"{circuit_value:.3f} dBc" if circuit_value is not None else f"miss ({reason})"
        print(f"at {mvpp:.0f} mVpp: model {model_value:.3f} dBc, transistors {shown}")
    for mvpp, figures in two_tone:
        print(f"two tones of {mvpp:.0f} mVpp: im3 {figures['im3_dbc']:.3f} dBc, iip3 {figures['iip3_dbv']:.3f} dBV")
    print(f"im3 slope = {slope:.4f}")
    for record in records:
        for name in ("hd2_dbc", "hd3_dbc", "hd5_dbc", "sfdr_db", "floor_dbc"):
            print(f"long record, {record['step_s'] * 1e9:g} ns step: {name} = {record[name]:.3f}")
    print(f"{args.report}, {args.picture} ({args.picture.stat().st_size} bytes) in {time.monotonic() - began:.0f} s")
    misses = [mvpp for mvpp, _, value, _ in compared if value is None]
    if misses:
        levels = ", ".join(f"{m:.0f}" for m in misses)
        print(f"note: transistor runs with no figure at {levels} mVpp, recorded as misses", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
