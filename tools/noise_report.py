#!/usr/bin/env python3
"""Writes doc/noise.txt from the noise and HD3-level runs that `make noise` leaves in build/noise."""

import argparse
import csv
import math
import os
import re
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_wrdata  # noqa: E402
from model_records import crossing_mvpp  # noqa: E402
from model_bench import BenchError  # noqa: E402

CONFIG = "signoff/gmc_lpf2.toml"
DENSITY_HZ = (100e3, 1e6)
TEST_MVPP = 200
SHOWN = 8
TRANSCONDUCTORS = ("xgin", "xgfb", "xgint", "xgq")
DEGENERATION_OHM = 7.09e3


def read_sources(path):
    """Integrated noise of every generator, V rms, from ngspice's `print all` of the noise2 plot."""
    values = {}
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition(" = ")
            if equals:
                values[name.strip()] = float(value)
    if "onoise_total" not in values:
        raise MeasureError(f"{path}: no onoise_total")
    return values


def contributions(values):
    """Output noise power (V^2) by block, and by gm_cell device summed over the four transconductors, from the
    generators that have no parts of their own."""
    names = [name for name in values if name.startswith("onoise_total") and name != "onoise_total"]
    parents = set()
    for name in names:
        for k, char in enumerate(name):
            if char in "._":
                parents.add(name[:k])
    blocks, devices = {}, {}
    for name in names:
        if name in parents:
            continue
        path = name.split("xcore.", 1)[-1].split(".")
        blocks[path[0]] = blocks.get(path[0], 0.0) + values[name] ** 2
        if path[0] in TRANSCONDUCTORS:
            devices[path[1]] = devices.get(path[1], 0.0) + values[name] ** 2
    return blocks, devices


def resistor_flicker(values):
    """Number of resistor flicker generators in the output noise, and their summed power (V^2)."""
    names = [name for name in values if name.startswith("onoise_total_r.") and name.endswith("_1overf")]
    return len(names), sum(values[name] ** 2 for name in names)


def printed(path, name):
    """A figure that the deck printed as `name = value` in its run.log."""
    with open(path) as handle:
        found = re.findall(rf"^{name} = (\S+)$", handle.read(), re.MULTILINE)
    if not found:
        raise MeasureError(f"{path}: no {name}")
    return float(found[-1])


def density(folder, frequency):
    data = read_wrdata(os.path.join(folder, "noise_spectrum.txt"), ["frequency", "inoise_spectrum"])
    return float(np.exp(np.interp(np.log(frequency), np.log(data["frequency"]), np.log(data["inoise_spectrum"]))))


def levels(path, expected):
    """Transistor HD3 and gain at tt against the differential level, from the values.csv of the level runs.

    Every expected level (mVpp) must have both figures.
    """
    hd3, gain = {}, {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            mvpp = round(float(row["where"].split("vamp=")[1]) * 4e3)
            if row["row"] == "hd3":
                hd3[mvpp] = float(row["value"])
            elif row["row"] == "gain":
                gain[mvpp] = float(row["value"])
    if set(hd3) != set(expected) or set(gain) != set(expected):
        raise MeasureError(f"{path}: HD3 at {sorted(hd3)} and gain at {sorted(gain)} mVpp, {sorted(expected)} expected")
    return dict(sorted(hd3.items())), gain


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs")
    parser.add_argument("output")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--levels", required=True, help="source vamp values of the level run, comma separated")
    parser.add_argument("--commit", default="the working tree")
    args = parser.parse_args(argv)

    try:
        corners = {}
        for corner in args.corners:
            folder = os.path.join(args.runs, corner, "spec", "noise", corner)
            corners[corner] = (read_sources(os.path.join(folder, "noise_sources.txt"))["onoise_total"],
                               read_sources(os.path.join(folder, "noise_sources_wide.txt"))["onoise_total"],
                               *(density(folder, f) for f in DENSITY_HZ))
        folder = os.path.join(args.runs, "tt-schematic", "spec", "noise", "tt")
        schematic = read_sources(os.path.join(folder, "noise_sources.txt"))
        schematic_wide = read_sources(os.path.join(folder, "noise_sources_wide.txt"))
        drop_mv = printed(os.path.join(args.runs, "tt", "spec", "noise", "tt", "run.log"), "deg_drop_mv")
        flicker_count, flicker_power = resistor_flicker(schematic_wide)
        if flicker_count == 0 or flicker_power > 0:
            raise MeasureError(f"{flicker_count} resistor flicker generators with {flicker_power:.3g} V^2: "
                               "the note on the poly resistors' flicker noise no longer holds")
        expected = [round(float(vamp) * 4e3) for vamp in args.levels.split(",")]
        hd3, gain = levels(os.path.join(args.runs, "levels", "spec", "values.csv"), expected)
        crossing = crossing_mvpp(list(hd3), list(hd3.values()))
    except (MeasureError, BenchError, OSError, ValueError, IndexError, KeyError) as error:
        print(f"noise_report: {error}", file=sys.stderr)
        return 1

    with open(CONFIG, "rb") as handle:
        drawn = [cell["name"] for cell in tomllib.load(handle).get("cell", []) if "layout" in cell]
    vout, vout_wide = corners["tt"][:2]
    test_out = TEST_MVPP / 2e3 / math.sqrt(2) * 10 ** (gain[TEST_MVPP] / 20)
    ordered = sorted(gain)
    crossing_gain = np.interp(crossing, ordered, [gain[k] for k in ordered])
    crossing_out = crossing / 2e3 / math.sqrt(2) * 10 ** (crossing_gain / 20)
    blocks, devices = contributions(schematic)
    blocks_wide, devices_wide = contributions(schematic_wide)
    total, total_wide = sum(blocks.values()), sum(blocks_wide.values())

    lines = [
        f"Generated by `make noise` with tools/noise_report.py on {args.commit}. Do not edit.",
        "",
        "gmc_lpf2 noise estimate (.noise, small signal about the operating point; no row of the specification",
        "limits it). Runs: `signoff sim signoff/gmc_lpf2.toml noise --corner C` (benches/noise.sp, ideal",
        f"differential drive, 1 pF per side), with {' and '.join(drawn) or 'no cell'} extracted and the other cells",
        "on their schematics. Output noise is that of outp - outn, in band (10 kHz to 10 MHz) and over the",
        "whole band that the 1 pF ADC sampler takes (10 kHz to 1 GHz); densities are referred to the input.",
        "",
        "| Corner | Output noise in band (uV rms) | to 1 GHz (uV rms) | Input noise at 100 kHz (nV/sqrt(Hz)) "
        "| at 1 MHz (nV/sqrt(Hz)) |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {corner} | {v * 1e6:.1f} | {w * 1e6:.1f} | {d1 * 1e9:.1f} | {d2 * 1e9:.1f} |"
              for corner, (v, w, d1, d2) in corners.items()]
    lines += [
        "",
        f"SNR at the {TEST_MVPP} mVpp test level, tt: {20 * math.log10(test_out / vout):.1f} dB in band and",
        f"{20 * math.log10(test_out / vout_wide):.1f} dB over the sampler's band.",
        f"HD3 reaches -40 dBc at {crossing:.0f} mVpp on the transistors at tt (`signoff sim signoff/gmc_lpf2.toml",
        f"hd3 --corner tt --at vamp=...`, levels {', '.join(str(k) for k in hd3)} mVpp), so the dynamic range",
        f"from that level over the output noise is {20 * math.log10(crossing_out / vout):.1f} dB.",
        "",
        "Largest contributors at tt, share of the output noise power (`signoff sim signoff/gmc_lpf2.toml",
        "noise --corner tt --schematic`, which keeps the device names), ordered by the share to 1 GHz:",
        "",
        "| Block | Share in band (%) | Share to 1 GHz (%) |",
        "|---|---|---|",
    ]
    lines += [f"| {name} | {100 * blocks.get(name, 0.0) / total:.1f} | {100 * power / total_wide:.1f} |"
              for name, power in sorted(blocks_wide.items(), key=lambda item: -item[1])[:SHOWN]]
    lines += ["", "| gm_cell device, four cells | Share in band (%) | Share to 1 GHz (%) |", "|---|---|---|"]
    lines += [f"| {name} | {100 * devices.get(name, 0.0) / total:.1f} | {100 * power / total_wide:.1f} |"
              for name, power in sorted(devices_wide.items(), key=lambda item: -item[1])[:SHOWN]]
    lines += [
        "",
        "The estimate holds no flicker noise of the poly resistors. Under $PDK_ROOT/sky130A/libs.tech/combined,",
        "the cells res_high_po_0p69, 1p41 and 2p85 (rescap/sky130_fd_pr__model__res.model.spice) call the",
        "subcircuit sky130_fd_pr__res_high_po (continuous/models_resistors.spice), which builds its body and head",
        "from plain resistor models with rsh, tc1 and tc2 and no kf or af. All",
        f"{flicker_count} resistor flicker generators (rbody_1overf, rhead_1overf) of the",
        "schematic run give zero. Two kinds of res_high_po carry DC, so their flicker noise is missing from the",
        f"figures above: each degeneration half drops {drop_mv:.0f} mV at tt, about {drop_mv / DEGENERATION_OHM * 1e3:.0f} uA "
        f"through its {DEGENERATION_OHM / 1e3:.2f} kohm,",
        "and each sink resistor of sf_buffer carries the follower's current (about 45 uA at tt,",
        "`signoff sim benches/diag/diag.toml sf_buffer_gain`). The kit's documentation gives no flicker figure",
        "for its poly resistors (the device page of the P+ poly precision resistors lists the sheet and end",
        "resistance and leaves the rest to a foundry model document), so no bound can be given from the kit.",
    ]
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
