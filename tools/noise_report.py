#!/usr/bin/env python3
"""Writes doc/noise.txt from the runs of benches/noise.sp that `make noise` leaves in build/noise."""

import argparse
import math
import os
import re
import sys
import textwrap
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_wrdata  # noqa: E402

BENCH = "noise"
BAND_HZ = (10e3, 10e6)
DENSITY_HZ = (100e3, 1e6)
SIGNAL_VPP = 0.2
GAIN_WINDOW_DB = 1.0
SUM_TOLERANCE = 1e-3
SHOWN_SHARE = 0.05

# gm_cell devices by role, named as in xschem/gm_cell.sch
ROLES = {
    "tail current source": ["xmt1a", "xmt1b", "xmt1c", "xmt2a", "xmt2b", "xmt2c"],
    "fixed PMOS load": ["xmp1", "xmp2"],
    "degeneration resistor": ["xr1", "xr2"],
    "cmc PMOS load": ["xmc1", "xmc2"],
    "input pair": ["xm1a", "xm1b", "xm2a", "xm2b"],
    "load cascode": ["xmpc1", "xmpc2"],
    "local bias": ["xmtb", "xmpt", "xmpd", "xmnd", "xmb", "xmbn"],
}
DOMINANT_ROLE = "tail current source"

NETLISTS = {
    "extracted": {"gm_cell.spice", "cmfb_amp.spice", "cgm_bias.schematic.spice", "sf_buffer.schematic.spice"},
    "schematic": {"gm_cell.schematic.spice", "cmfb_amp.schematic.spice", "cgm_bias.schematic.spice",
                  "sf_buffer.schematic.spice"},
}


# netlist reading

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


def subcircuits(text):
    """Instances of every .subckt in a netlist, as {subckt: {instance: (model, params)}}, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    current = None
    for line in lines:
        tokens = re.sub(r"'[^']*'", "''", line.lower()).split()
        if tokens[0] == ".subckt":
            current = cells.setdefault(tokens[1], {})
        elif tokens[0] == ".ends":
            current = None
        elif current is not None and not tokens[0].startswith("."):
            positional = [token for token in tokens[1:] if "=" not in token]
            named = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            if positional:
                current[tokens[0]] = (positional[-1], named)
    return cells


def short_model(model):
    return model.removeprefix("sky130_fd_pr__")


# one run

def read_sources(path):
    values = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+) = (\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path}:{number}: unparsed line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: unparsed value {match.group(2)!r}") from error
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}:{number}: {match.group(1)} = {value}, not a noise figure")
        values[match.group(1)] = value
    return values


def split_sources(values, path):
    """Total output noise (V rms), and each device's integrated noise power and its flicker part (V^2).

    ngspice gives every device a total and, under it, one entry for each of its generators (id,
    1overf, rd for a MOSFET, thermal and 1overf for a resistor). A name is a generator when the name
    without its last part is itself a device.
    """
    if "onoise_total" not in values:
        raise MeasureError(f"{path}: no onoise_total")
    total = values["onoise_total"]
    names = {name for name in values if name.startswith("onoise_total") and name != "onoise_total"}

    power = {}
    flicker = {}
    for name in names:
        parent = re.sub(r"[._][^._]+$", "", name)
        if parent in names:
            if name.endswith("1overf"):
                flicker[parent] = flicker.get(parent, 0.0) + values[name] ** 2
            continue
        power[name] = values[name] ** 2

    devices = {}
    for name, value in power.items():
        match = re.fullmatch(r"onoise_total[._][a-z]\.xdut\.xcore\.(.+)", name)
        if not match:
            raise MeasureError(f"{path}: noise source {name} is outside the filter core")
        devices[match.group(1)] = (value, flicker.get(name, 0.0))
    if not devices:
        raise MeasureError(f"{path}: no device noise sources")

    summed = sum(value for value, _ in devices.values())
    if abs(summed - total ** 2) > SUM_TOLERANCE * total ** 2:
        raise MeasureError(f"{path}: the sources add up to {math.sqrt(summed):.4e} V rms, "
                           f"against onoise_total = {total:.4e} V rms")
    return total, devices


def read_run(runs, corner, netlist):
    name = corner["name"]
    out = os.path.join(runs, name if netlist == "extracted" else f"{name}-schematic")
    folder = os.path.join(out, "spec", BENCH, name)

    try:
        found = set(os.listdir(os.path.join(out, "netlists")))
    except OSError as error:
        raise MeasureError(f"cannot list the netlists of {out}: {error}") from error
    if found != NETLISTS[netlist]:
        raise MeasureError(f"{out}: netlists {sorted(found)}, expected the {netlist} set {sorted(NETLISTS[netlist])}")

    deck = read_text(os.path.join(folder, "run.sp"))
    header = re.match(r"\* run at (\S+), ([\d.]+) V, (-?[\d.]+) C(?:, res (\w+), cap (\w+))?\n", deck)
    expected = (corner["process"], float(corner["vdd"]), float(corner["temp"]), corner.get("res"), corner.get("cap"))
    if not header or (header.group(1), float(header.group(2)), float(header.group(3)),
                      header.group(4), header.group(5)) != expected:
        raise MeasureError(f"{folder}/run.sp: the first line does not match corner {name}")

    log = read_text(os.path.join(folder, "run.log"))
    idd = re.search(r"^idd_op_ua = (\S+)$", log, re.MULTILINE)
    if not idd:
        raise MeasureError(f"{folder}/run.log: no idd_op_ua")

    spectrum = read_wrdata(os.path.join(folder, "noise_spectrum.txt"), ["frequency", "onoise_spectrum",
                                                                      "inoise_spectrum"])
    frequency = spectrum["frequency"]
    if abs(frequency[0] / BAND_HZ[0] - 1) > 1e-6 or abs(frequency[-1] / BAND_HZ[1] - 1) > 1e-6:
        raise MeasureError(f"{folder}: spectrum from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                           f"expected {BAND_HZ[0]:.4g} to {BAND_HZ[1]:.4g} Hz")
    density = {}
    for target in DENSITY_HZ:
        index = [i for i, f in enumerate(frequency) if abs(f / target - 1) < 1e-6]
        if not index:
            raise MeasureError(f"{folder}: no spectrum point at {target:.4g} Hz")
        density[target] = spectrum["inoise_spectrum"][index[0]]

    # the passband gain is the ratio of output to input-referred density at the first point
    gain_db = 20 * math.log10(spectrum["onoise_spectrum"][0] / spectrum["inoise_spectrum"][0])
    if abs(gain_db) > GAIN_WINDOW_DB:
        raise MeasureError(f"{folder}: passband gain {gain_db:.2f} dB, the filter is not passing its signal")

    total, devices = split_sources(read_sources(os.path.join(folder, "noise_sources.txt")),
                                   os.path.join(folder, "noise_sources.txt"))
    cells = subcircuits(read_text(os.path.join(folder, "cells.spice")))
    core = subcircuits(deck).get("gmc_lpf2_core")
    if not core or "gm_cell" not in cells:
        raise MeasureError(f"{folder}: no gmc_lpf2_core in run.sp or no gm_cell in cells.spice")

    return {
        "conditions": deck.splitlines()[0].removeprefix("* run at "),
        "idd_ua": float(idd.group(1)),
        "gain_db": gain_db,
        "density": density,
        "total": total,
        "devices": devices,
        "core": core,
        "gm_cell": cells["gm_cell"],
    }


# shares

def share(run, power):
    return 100 * power / run["total"] ** 2


def blocks(run):
    power = {}
    for path, (value, _) in run["devices"].items():
        block = path.split(".")[0]
        power[block] = power.get(block, 0.0) + value
    return power


def gm_cell_instances(run):
    return [name for name, (model, _) in run["core"].items() if model == "gm_cell"]


def gm_cell_devices(run):
    """Power and flicker power of each gm_cell device, summed over the gm_cell instances."""
    instances = gm_cell_instances(run)
    power = {}
    for path, (value, flicker) in run["devices"].items():
        parts = path.split(".")
        if parts[0] in instances:
            previous = power.get(parts[1], (0.0, 0.0))
            power[parts[1]] = (previous[0] + value, previous[1] + flicker)
    return power


def resistor_check(run):
    """Noise power of the res_high_po instances of the core and of every gm_cell instance.

    A group in which any resistor has no noise source under its name, or one at zero, gets None.
    """
    divider = [name for name, (model, _) in run["core"].items() if "res_high_po" in model]
    resistors = [name for name, (model, _) in run["gm_cell"].items() if "res_high_po" in model]
    if not divider or not resistors:
        raise MeasureError("no res_high_po instance found in gmc_lpf2_core or in gm_cell")
    groups = [(name, [name]) for name in divider]
    for instance in gm_cell_instances(run):
        label = f"{instance} degeneration ({', '.join(name.upper() for name in resistors)})"
        groups.append((label, [f"{instance}.{name}" for name in resistors]))

    result = []
    for label, names in groups:
        power = 0.0
        for name in names:
            found = [value for path, (value, _) in run["devices"].items() if path.startswith(name + ".")]
            if not found or not all(value > 0 for value in found):
                power = None
                break
            power += sum(found)
        result.append((label, power))
    return result


# text

def percent(value):
    return f"{value:.2f}" if value >= 0.01 else "< 0.01"


def nanovolts(power):
    value = math.sqrt(power) * 1e9
    if value >= 100:
        return f"{value:.0f}"
    return f"{value:.3g}" if value >= 0.01 else f"{value:.1e}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def document(parts):
    """Headings and tables as given, paragraphs wrapped."""
    blocks = []
    for part in parts:
        if part.startswith("|") or part.startswith("#") or "\n" in part:
            blocks.append(part)
        else:
            blocks.append(textwrap.fill(part, width=100, break_on_hyphens=False))
    return "\n\n".join(blocks) + "\n"


def heading(title, underline="-"):
    return f"{title}\n{underline * len(title)}"


def role_of(device):
    for role, names in ROLES.items():
        if device in names:
            return role
    raise MeasureError(f"gm_cell device {device.upper()} has no role in tools/noise_report.py")


def role_shares(run):
    shares = {role: 0.0 for role in ROLES}
    for device, (value, _) in gm_cell_devices(run).items():
        shares[role_of(device)] += share(run, value)
    return shares


def results_table(corners, extracted, schematic):
    amplitude_rms = SIGNAL_VPP / 2 / math.sqrt(2)
    rows = [
        ["Conditions"] + [extracted[c]["conditions"] for c in corners],
        ["Supply current (uA)"] + [f"{extracted[c]['idd_ua']:.1f}" for c in corners],
        ["Passband gain at 10 kHz (dB)"] + [f"{extracted[c]['gain_db']:.3f}" for c in corners],
    ]
    for target in DENSITY_HZ:
        label = f"{target / 1e6:g} MHz" if target >= 1e6 else f"{target / 1e3:g} kHz"
        rows.append([f"Input-referred noise at {label} (nV/sqrt(Hz))"]
                    + [f"{extracted[c]['density'][target] * 1e9:.1f}" for c in corners])
    rows.append(["Output noise, 10 kHz to 10 MHz (uV rms, differential)"]
                + [f"{extracted[c]['total'] * 1e6:.1f}" for c in corners])
    ranges = []
    for corner in corners:
        signal = amplitude_rms * 10 ** (extracted[corner]["gain_db"] / 20)
        ranges.append(f"{20 * math.log10(signal / extracted[corner]['total']):.1f}")
    rows.append(["Dynamic range for 200 mVpp differential (dB)"] + ranges)
    rows.append(["Output noise on the schematic netlists (uV rms)"]
                + [f"{schematic[c]['total'] * 1e6:.1f}" for c in corners])
    return table(["Figure"] + corners, rows)


def block_table(corners, extracted):
    first = corners[0]
    power = {c: blocks(extracted[c]) for c in corners}
    if any(set(power[c]) != set(power[first]) for c in corners):
        raise MeasureError("the corners do not have the same blocks")
    names = sorted(power[first], key=lambda name: (-power[first][name], name))
    rows = [[name, short_model(extracted[first]["core"][name][0])]
            + [percent(share(extracted[c], power[c][name])) for c in corners] for name in names]
    return table(["Instance", "Cell"] + corners, rows)


def device_table(corners, schematic):
    first = corners[0]
    power = {c: gm_cell_devices(schematic[c]) for c in corners}
    devices = sorted(power[first], key=lambda name: (-power[first][name][0], name))
    shown = [d for d in devices if max(share(schematic[c], power[c][d][0]) for c in corners) >= SHOWN_SHARE]
    rest = [d for d in devices if d not in shown]

    def shares(names):
        return [percent(sum(share(schematic[c], power[c][d][0]) for d in names)) for c in corners]

    rows = []
    for device in shown:
        model, params = schematic[first]["gm_cell"][device]
        value, flicker = power[first][device]
        rows.append([device.upper(), role_of(device), short_model(model), f"{params.get('w', '')}/{params.get('l', '')}"]
                    + shares([device]) + [f"{100 * flicker / value:.1f}"])
    if rest:
        for device in rest:
            role_of(device)
        rows.append([f"Other devices ({len(rest)})", "", "", ""] + shares(rest) + [""])
    rows.append(["All gm_cell devices", "", "", ""] + shares(devices) + [""])
    return table(["Device", "Role", "Type", "W/L (um)"] + corners + [f"1/f part at {first} (%)"], rows)


def dominance(corners, extracted, schematic):
    first = corners[0]
    roles = {c: role_shares(schematic[c]) for c in corners}
    for corner in corners:
        if max(roles[corner], key=roles[corner].get) != DOMINANT_ROLE:
            raise MeasureError(f"at {corner} the {DOMINANT_ROLE}s no longer come first, so the explanation in "
                               "tools/noise_report.py needs revising")

    power = {c: blocks(extracted[c]) for c in corners}
    gm_share = {c: sum(share(extracted[c], power[c][name]) for name in gm_cell_instances(extracted[c]))
                for c in corners}
    buffers = [name for name, (model, _) in extracted[first]["core"].items() if model == "sf_buffer"]
    buffer_share = sum(share(extracted[first], power[first][name]) for name in buffers)
    devices = gm_cell_devices(schematic[first])
    tail_flicker = sum(devices[d][1] for d in ROLES[DOMINANT_ROLE]) / sum(devices[d][0] for d in ROLES[DOMINANT_ROLE])

    return [
        f"The four gm_cells make {gm_share[first]:.1f}% of the output noise power at {first}, and at least "
        f"{min(gm_share.values()):.1f}% at every corner, in nearly equal parts. The output buffer makes "
        f"{buffer_share:.1f}% at {first}. Inside gm_cell the tail current sources (XMT1A to XMT2C) come first "
        f"with {roles[first][DOMINANT_ROLE]:.1f}% of the total at {first}, ahead of the fixed PMOS loads "
        f"({roles[first]['fixed PMOS load']:.1f}%) and the degeneration resistors "
        f"({roles[first]['degeneration resistor']:.1f}%). Flicker noise is {100 * tail_flicker:.0f}% of the "
        f"tails' noise power at {first}.",
        "Each half of the pair has a tail of its own, because the degeneration resistor between the two "
        "sources carries no bias current. Most of a tail's noise current therefore reaches the output, as "
        "does all of a load's, and referred to the input it is divided by the degenerated Gm of about "
        "100 uS rather than by the gm of the pair. The pair's own noise is degenerated and ranks low. The CM "
        "loops, the bias and the input CM divider make common-mode noise, which the differential output "
        "rejects because these runs hold no mismatch.",
    ]


def resistor_section(corners, extracted, schematic):
    first = corners[0]
    rows = []
    missing = []
    for netlist, runs in (("extracted", extracted), ("schematic", schematic)):
        checks = {c: resistor_check(runs[c]) for c in corners}
        for index, (label, _) in enumerate(checks[first]):
            row = [label, netlist]
            for corner in corners:
                entry, power = checks[corner][index]
                if entry != label:
                    raise MeasureError(f"resistor {label} of the {netlist} run not found at {corner}")
                if power is None:
                    missing.append(f"{label} ({netlist}, {corner})")
                row.append("none" if power is None else nanovolts(power))
            rows.append(row)

    if missing:
        verdict = ("The check fails. These res_high_po resistors show no noise in .noise, so every figure above "
                   "leaves their noise out: " + ", ".join(missing) + ".")
    else:
        verdict = ("The check passes. Every res_high_po instance of gm_cell and of the input CM divider shows "
                   "a non-zero contribution at every corner, on both netlists.")
    return table(["Resistor", "Netlist"] + [f"{c} (nV rms)" for c in corners], rows), verdict, not missing


def report(corners, extracted, schematic):
    first = corners[0]
    resistors, verdict, passed = resistor_section(corners, extracted, schematic)
    parts = [
        "Generated by `make noise` with tools/noise_report.py from the runs in build/noise. Do not edit.",
        heading("gmc_lpf2 noise estimate", "="),
        f"These figures are an estimate from the small-signal .noise analysis of ngspice about the operating "
        f"point, at {', '.join(corners[:-1])} and {corners[-1]}. They are not a sign-off row, and no row of "
        "the specification limits them. The testbench (benches/noise.sp, run through benches/diag/noise.toml) "
        "drives the filter from an ideal differential source vin, split into inp and inn by two E sources "
        "around the 0.9 V common mode, and loads each output with 1 pF. The 1 kohm source resistance of the "
        "other benches is left out, so the figures hold the filter's own noise only. The input-referred "
        "densities are referred to vin, and the integrated noise is that of outp - outn from 10 kHz to "
        "10 MHz. The supply is ideal and the devices carry no mismatch.",
        heading("Results"),
        "The figures come from the runs with gm_cell and cmfb_amp extracted from their layouts and cgm_bias "
        "and sf_buffer on their schematics. The last row gives the output noise of the runs on the schematic "
        "netlists for comparison. The dynamic range is the output rms of a 200 mVpp differential sine in the "
        f"passband ({SIGNAL_VPP / 2 / math.sqrt(2) * 1e3:.1f} mV rms times the passband gain) over the "
        "integrated output noise.",
        results_table(corners, extracted, schematic),
        heading("What dominates"),
        *dominance(corners, extracted, schematic),
        heading("Output noise by block"),
        "Share of the integrated output noise power (%), from the runs with gm_cell and cmfb_amp extracted.",
        block_table(corners, extracted),
        heading("Output noise by device in gm_cell"),
        "Share of the integrated output noise power of the whole filter (%), summed over the four gm_cell "
        f"instances ({', '.join(gm_cell_instances(schematic[first]))}). These come from the runs on the "
        "schematic netlists, because the extracted netlist renumbers the devices inside a drawn cell. "
        f"Devices under {SHOWN_SHARE}% at every corner are summed in one row.",
        device_table(corners, schematic),
        heading("Resistor noise check"),
        "The kit's res_high_po resistors are subcircuits, and a resistor that ngspice turns into a behavioural "
        "source makes no noise. Every res_high_po instance of gm_cell and of the input CM divider must "
        "therefore show a non-zero integrated contribution at the output, or else `make noise` fails. The "
        "divider's noise is common mode, so its contribution is tiny. On the extracted netlists it comes "
        "through the small asymmetry of the layout. On the schematic netlists, which are exactly "
        "symmetric, it is at the rounding level of the analysis, and there the check only shows that the "
        "divider's noise sources are present and positive.",
        resistors,
        verdict,
    ]
    return document(parts), passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder that holds one --out folder for each corner and netlist")
    parser.add_argument("output", help="report to write")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--limits", default="signoff/gmc_lpf2.limits.toml", help="file that defines the corners")
    args = parser.parse_args(argv)

    try:
        with open(args.limits, "rb") as handle:
            defined = {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
        unknown = [name for name in args.corners if name not in defined]
        if unknown:
            raise MeasureError(f"{args.limits} defines no corner {', '.join(unknown)}")
        extracted = {name: read_run(args.runs, defined[name], "extracted") for name in args.corners}
        schematic = {name: read_run(args.runs, defined[name], "schematic") for name in args.corners}
        text, passed = report(args.corners, extracted, schematic)
    except (MeasureError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"noise_report: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(text)
    if not passed:
        print("noise_report: res_high_po resistors without noise, see " + args.output, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
