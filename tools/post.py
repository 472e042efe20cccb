#!/usr/bin/env python3
"""Figures from the records that the hd3, wake, duty, cm_kick and startup decks write into $SIGNOFF_DIR."""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, duty_wakes, falling_edge, harmonics, hd3_dbc, kick_settling,  # noqa: E402
                     centred_mean, larger_magnitude, last_rise, last_time_outside, pulse_intervals, read_wrdata,
                     rising_edge, value_at, wake_time, window_mean_largest, window_mean_peak, window_min)

TONE_HZ = 1e6


def post_hd3(folder, periods):
    data = read_wrdata(os.path.join(folder, "hd3.txt"), ["time", "vout", "vsource"])
    out = harmonics(data["time"], data["vout"], TONE_HZ, periods)
    source = harmonics(data["time"], data["vsource"], TONE_HZ, periods)
    if not 0.25 < out[1] / source[1] < 4.0:
        raise MeasureError(f"fundamental {out[1]:.3e} V against a source of {source[1]:.3e} V: filter not passing the tone")
    print(f"hd2_dbc = {20 * math.log10(max(out[2], 1e-15) / out[1]):.2f}")
    print(f"hd3_dbc = {hd3_dbc(out):.2f}")
    print(f"hd5_dbc = {20 * math.log10(max(out[5], 1e-15) / out[1]):.2f}")
    print(f"gain_db = {20 * math.log10(out[1] / source[1]):.3f}")


def post_wake(folder, input_window=20e-9):
    names = ["time", "pd", "vd_wake", "vd_ref", "cm_wake", "cm_ref", "vsource", "rdy", "n1cm", "n2cm",
             "iin", "vref", "vref_ref", "n1cm_ref", "n2cm_ref", "cmc1", "cmc1_ref", "cmc2", "cmc2_ref"]
    data = read_wrdata(os.path.join(folder, "wake.txt"), names)
    time = data["time"]
    t_wake = wake_time(time, data["pd"], data["vd_wake"], data["vd_ref"], data["cm_wake"],
                       data["cm_ref"], data["vsource"], TONE_HZ)
    print(f"t_wake_us = {t_wake * 1e6:.4f}")

    fall = falling_edge(time, data["pd"], 0.5 * (np.max(data["pd"]) + np.min(data["pd"])))
    print(f"cm_peak_v = {np.max(data['cm_wake'][time >= fall]):.4f}")

    # node levels at the moment the holds open
    ready = rising_edge(time, data["rdy"], 0.5 * np.max(data["rdy"]), fall)
    print(f"t_rdy_us = {(ready - fall) * 1e6:.4f}")
    for name, column in (("n1_at_rdy_v", "n1cm"), ("n2_at_rdy_v", "n2cm"), ("out_at_rdy_v", "cm_wake")):
        print(f"{name} = {np.interp(ready, time, data[column]):.4f}")

    # The copy that never sleeps gives the settled levels at the same instant
    errors = {}
    for name, column in (("vref", "vref"), ("n1", "n1cm"), ("n2", "n2cm"), ("cmc1", "cmc1"), ("cmc2", "cmc2")):
        errors[name] = value_at(time, data[column], ready) - value_at(time, data[f"{column}_ref"], ready)
        print(f"{name}_rdy_mv = {errors[name] * 1e3:.2f}")
    print(f"cmc_rdy_mv = {larger_magnitude(errors['cmc1'], errors['cmc2']) * 1e3:.2f}")

    settled = fall + t_wake
    print(f"cm_min_v = {window_min(time, data['cm_wake'], ready, max(ready, settled)):.4f}")
    current = window_mean_largest(time, data["iin"], fall, settled, input_window)
    print(f"hold_input_ua = {current * 1e6:.3f}")


def post_duty(folder):
    names = ["time", "pd", "vd_wake", "vd_ref", "cm_wake", "cm_ref", "vsource"]
    data = read_wrdata(os.path.join(folder, "duty.txt"), names)
    wakes = duty_wakes(data["time"], data["pd"], data["vd_wake"], data["vd_ref"], data["cm_wake"],
                       data["cm_ref"], data["vsource"], TONE_HZ)
    for index, (fall, settle, peak) in enumerate(wakes):
        print(f"t_wake{index}_us = {settle * 1e6:.4f}")
        print(f"cm_peak{index}_v = {peak:.4f}")
    print(f"t_wake_worst_us = {max(settle for _, settle, _ in wakes) * 1e6:.4f}")
    print(f"cm_peak_worst_v = {max(peak for _, _, peak in wakes):.4f}")


TRACES = ["cm_out", "cm_n1", "cm_n2"]
KICKS = ["kick_n1", "kick_n2"]


def post_kick(folder, per_node=2):
    data = read_wrdata(os.path.join(folder, "cm_kick.txt"), ["time", "rdy"] + KICKS + TRACES)
    time = data["time"]

    # With rdy low the holds keep every node on vhold, which would read as a fast settling
    first = min(pulse_intervals(time, data[column])[0][0] for column in KICKS)
    if np.min(data["rdy"][time >= first]) < 0.5 * np.max(data["rdy"]):
        raise MeasureError("rdy is low during the kicks, so the holds and not the loops set the common modes")

    # every kick, in time order, named by its node and its size within that node
    kicks = []
    for column in KICKS:
        node = column.split("_")[1]
        found = pulse_intervals(time, data[column])
        if len(found) != per_node:
            raise MeasureError(f"{column}: {len(found)} pulses, {per_node} expected")
        charges = []
        for start, end in found:
            inside = (time >= start) & (time <= end)
            charges.append(abs(np.trapezoid(data[column][inside], time[inside])))
        sizes = ["small", "large"] if charges[0] < charges[1] else ["large", "small"]
        kicks += [(start, end, f"{node}_{size}") for (start, end), size in zip(found, sizes)]
    kicks.sort()

    worst_settle = 0.0
    worst_excursion = 0.0
    for index, (start, end, name) in enumerate(kicks):
        window_end = kicks[index + 1][0] if index + 1 < len(kicks) else time[-1]
        settle, excursion = kick_settling(time, {t: data[t] for t in TRACES}, end, window_end)
        print(f"t_settle_{name}_us = {settle * 1e6:.4f}")
        print(f"excursion_{name}_mv = {excursion * 1e3:.2f}")
        worst_settle = max(worst_settle, settle)
        worst_excursion = max(worst_excursion, excursion)
    print(f"excursion_max_mv = {worst_excursion * 1e3:.2f}")
    print(f"t_settle_us = {worst_settle * 1e6:.4f}")


def post_startup(folder, ramp_end, ramp_wait, least_run=3e-6, tail=0.5e-6, peak_window=10e-9, edge_window=2e-9):
    """Start-up time after PD falls, the peak on the way and the current after a supply ramp, all over
    the live value of the bias cell's supply current, and the moment rdy rises on both runs.

    A reference that never settles within 5% is given the whole time it was watched after PD fell, a
    lower bound that fails the row, so a dead bias can never read as a fast one.
    """
    names = ["time", "pd", "iref_pd", "iref_ramp", "iref_live", "vdd_ramp", "rdy_pd", "rdy_ramp"]
    data = read_wrdata(os.path.join(folder, "startup.txt"), names)
    live = data["iref_live"][0]
    if not live > 8e-6:
        raise MeasureError(f"live reference current {live:.3e} A is not a live state")
    print(f"iref_live_ua = {live * 1e6:.4f}")

    time = data["time"]
    at = ramp_end + ramp_wait
    if time[-1] < at:
        raise MeasureError("ramp run ends before the sampling time")
    print(f"ramp_ratio = {np.interp(at, time, data['iref_ramp']) / live:.4f}")

    band = 0.05 * live
    fall = falling_edge(time, data["pd"], 0.5 * (np.max(data["pd"]) + np.min(data["pd"])))
    if time[-1] - fall < least_run:
        raise MeasureError("start-up run too short after PD falls")
    peak = window_mean_peak(time, data["iref_pd"], fall, peak_window)
    print(f"iref_peak_ua = {peak * 1e6:.4f}")
    print(f"peak_over_live = {peak / live:.4f}")

    # The rdy edge couples a spike of under a nanosecond into the bias supply, so the settling is
    # judged on a 2 ns mean.
    ends, mean = centred_mean(time, data["iref_pd"], edge_window)
    error = mean - live
    if np.any(np.abs(error[ends >= ends[-1] - tail]) > band):
        print("reference still outside 5% of its live value at the end of the run", file=sys.stderr)
        print(f"t_start_us = {(time[-1] - fall) * 1e6:.4f}")
    else:
        print(f"t_start_us = {last_time_outside(ends, error, band, fall) * 1e6:.4f}")

    # rdy and the reference as it rises; a rdy that never rises, or falls again, gives no figure
    supply = np.max(data["pd"])
    try:
        ready = rising_edge(time, data["rdy_pd"], 0.5 * supply, fall)
        if np.min(data["rdy_pd"][time > ready]) < 0.5 * supply:
            raise MeasureError("rdy falls again after its first rise")
    except MeasureError as problem:
        print(f"rdy after PD falls: {problem}", file=sys.stderr)
    else:
        print(f"t_rdy_us = {(ready - fall) * 1e6:.4f}")
        print(f"rdy_bias_pct = {100 * (np.interp(ready, ends, mean) / live - 1):.3f}")
    try:
        ready = last_rise(time, data["rdy_ramp"], data["vdd_ramp"], time[0])
    except MeasureError as problem:
        print(f"rdy on the supply ramp: {problem}", file=sys.stderr)
    else:
        print(f"vdd_rdy_v = {np.interp(ready, time, data['vdd_ramp']):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["hd3", "wake", "duty", "kick", "startup"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--periods", type=int, default=8)
    parser.add_argument("--ramp-end", type=float, default=20e-6)
    parser.add_argument("--ramp-wait", type=float, default=2e-6)
    args = parser.parse_args(argv)
    try:
        if args.bench == "hd3":
            post_hd3(args.dir, args.periods)
        elif args.bench == "wake":
            post_wake(args.dir)
        elif args.bench == "duty":
            post_duty(args.dir)
        elif args.bench == "kick":
            post_kick(args.dir)
        else:
            post_startup(args.dir, args.ramp_end, args.ramp_wait)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
