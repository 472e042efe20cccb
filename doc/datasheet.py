#!/usr/bin/env python3
"""Writes doc/datasheet.rst from the tables and records of the last whole signoff run."""

import argparse
import csv
import datetime
import hashlib
import json
import os
import re
import sys
import textwrap
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from measure import MeasureError, falling_edge, read_wrdata  # noqa: E402
from plots import corner_record  # noqa: E402

CONFIG = "signoff/gmc_lpf2.toml"
LIMITS = "signoff/gmc_lpf2.limits.toml"


class DatasheetError(Exception):
    pass


def warn(text):
    print(f"warning: {text}", file=sys.stderr)


# Prose

INTRO = """
gmc_lpf2 is a fully differential second-order Gm-C low-pass filter for SKY130, delivered as a hard
macro. It is the channel filter of a duty-cycled receiver. It is placed between the mixer and the
baseband ADC and drives the ADC sampler (1 pF per side) directly. After pd falls, the filter is
back in a settled linear state in well under 2 us, and no clock is involved.

The filter is a Butterworth biquad made of four identical transconductors. Each one is an NMOS
differential pair with a single res_high_po resistor between its sources for degeneration. A
constant-gm reference biases every block from a resistor of the same type, so Gm follows 1/R and
the cutoff follows 1/(RC) with no trim.

This is the second cut. The transconductor (gm_cell) and the common-mode feedback amplifier
(cmfb_amp) are drawn in Magic, while the bias (cgm_bias) and the output buffer (sf_buffer) are still
schematics with estimated wire loads.
"""

PINS = [
    ("inp, inn", "input", "Differential input at 0.9 V common mode, from a 1 kohm differential source"),
    ("outp, outn", "output", "Differential output at 0.9 V common mode, into 1 pF per side. Held at vss in power-down"),
    ("pd", "input", "Power-down, active high, CMOS levels of vdd, no clock"),
    ("vdd", "supply", "1.62 to 1.98 V"),
    ("vss", "supply", "Ground"),
]

CONDITIONS = """
The rows are judged at the five corners below, which are locked in the specification's limits,
unless a row names fewer. The passives are paired against temperature because res_high_po has a positive temperature
coefficient, so ss_cold_lowrc and ff_hot_highrc give the highest and the lowest cutoff.
"""

DIAGRAM = """
The signal passes through two integrators and the output buffer. Node 1 and the output each have a
CM loop of their own, and cgm_bias feeds every block.
"""

RESULTS = """
The limit is the locked one. The typical figure is the one at tt, and the worst figure is the one
closest to its limit over the corners at which the row is judged, with the corner named.
"""

NOISE_MISSING = """
The noise estimate has not been made yet, so this datasheet gives no noise figure.
"""

MODEL_MISSING = """
The long records of the Verilog-A model have not been made yet, so this datasheet quotes no figure
of the model beyond the rows above.
"""

CAPTIONS = {
    "response": (
        "Differential gain from the source to the output at the five corners. The shaded band is the "
        "cutoff window of {low:g} to {high:g} MHz, and each dot is the -3 dB point of its corner "
        "({least} to {greatest} MHz). From {run}."
    ),
    "hd3_spectrum": (
        "Output spectrum at tt for a 200 mVpp differential tone at 1 MHz, over the last 8 periods of "
        "the run and resampled onto whole periods as the HD3 measure does. HD3 reads {hd3} dBc. The "
        "bins between the harmonics show the floor of the simulation. From {run}."
    ),
    "wake": (
        "Wake-up at tt. PD falls at 0 us, and the waking copy is compared with a copy held awake on "
        "the same tone. The dashed line is the wake-up time that the wake row judges ({wake} us). "
        "{overshoot}From {run}."
    ),
    "model_hd3_level": (
        "HD3 at 1 MHz against the differential input level, from the Verilog-A model fitted at tt (line) "
        "and from the transistors at four levels (dots), as tabled under the model's long records. The "
        "cubic model reads a little low at high levels, where the fifth-order term that it leaves out "
        "counts. From make records."
    ),
    "gm_cell_layout": (
        "Layout of gm_cell. The input pair is common-centroid (M1A M2A M2B M1B) between dummies, the "
        "two degeneration halves stand side by side, and the tails and loads are interdigitated."
    ),
}


def paragraphs(text):
    blocks = [" ".join(block.split()) for block in text.strip().split("\n\n")]
    return "\n\n".join(textwrap.fill(block, 100) for block in blocks)


# Inputs

def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {what} {path}: {error}") from error


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error


def read_table(path):
    lines = [line.strip() for line in read_text(path, "table").splitlines() if line.strip()]
    if len(lines) < 3 or not lines[0].startswith("|"):
        raise DatasheetError(f"{path}: not a markdown table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    want = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if header != want:
        raise DatasheetError(f"{path}: header {header}, expected {want}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: unparsed line {line!r}")
        rows.append(dict(zip(header, cells)))
    return rows


def read_values(path):
    text = read_text(path, "values")
    reader = csv.DictReader(text.splitlines())
    want = ["row", "where", "value", "unit", "netlist"]
    if reader.fieldnames != want:
        raise DatasheetError(f"{path}: header {reader.fieldnames}, expected {want}")
    values = []
    for line in reader:
        try:
            line["value"] = float(line["value"])
        except (TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: unparsed value in {line}") from error
        values.append(line)
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_report(path):
    try:
        report = json.loads(read_text(path, "report"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error
    for key in ("version", "verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key!r}")
    return report


def sha256(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def changed_inputs(report):
    changed = []
    for name, digest in sorted(report["inputs"].items()):
        path = os.path.join(ROOT, name)
        if not os.path.exists(path) or sha256(path) != digest:
            changed.append(name)
    return changed


def written_at(path):
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


# Row figures

def number(value):
    return f"{value:.5g}"


def limit_text(limit, unit):
    unit = f" {unit}" if unit else ""
    match = re.fullmatch(r"at least (\S+), at most (\S+)", limit)
    if match:
        return f"{match[1]} to {match[2]}{unit}"
    if limit == "no limit":
        return "none, printed only"
    return f"{limit}{unit}"


def figure_text(value, unit):
    return f"{value} {unit}".strip() if value else ""


def spec_rows(limits, table, values):
    by_about = {spec["about"]: spec for spec in limits["spec"]}
    rows = []
    for line in table:
        spec = by_about.get(line["Row"])
        if spec is None:
            raise DatasheetError(f"table row {line['Row']!r} matches no [[spec]] of {LIMITS}")
        own = [value for value in values if value["row"] == spec["name"]]
        rows.append({"spec": spec, "line": line, "values": own})
    missing = set(by_about) - {row["line"]["Row"] for row in rows}
    if missing:
        raise DatasheetError(f"table.md leaves out {sorted(missing)}")
    return rows


def check_report_figures(report, rows):
    """Every figure in report.json must be among the values of its row, or the two files come from
    different runs."""
    for row in rows:
        name = row["spec"]["name"]
        figure = report["figures"].get(f"spec.{name}")
        if figure is None:
            continue
        if not any(abs(value["value"] - figure) <= 1e-9 * max(1.0, abs(figure)) for value in row["values"]):
            raise DatasheetError(f"report figure of {name} ({figure}) is not in values.csv: not the same run")


def typical_text(row):
    unit = row["spec"].get("unit", "")
    at_tt = [value["value"] for value in row["values"] if value["where"].split(",")[0] == "tt"]
    if not row["values"]:
        return "not measured"
    if not at_tt:
        return "not run at tt"
    if len(at_tt) > 1:
        return f"{number(min(at_tt))} to {number(max(at_tt))} {unit}".strip()
    return f"{number(at_tt[0])} {unit}".strip()


def netlist_text(row):
    """What a row ran on. The sign-off labels a run "schematic" while any cell lacks a layout, so a
    transistor row that it labels so ran with the drawn cells extracted and the others schematic."""
    labels = sorted({value["netlist"] for value in row["values"]})
    if not labels:
        return ""
    if row["spec"]["figure"].startswith("model."):
        return "model, against the transistors (mixed)"
    return ", ".join("mixed" if label == "schematic" else label for label in labels)


# rst helpers

def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            lead = "   * - " if index == 0 else "     - "
            lines.append((lead + str(cell)).rstrip())
    return "\n".join(lines)


def heading(text, mark, over=False):
    rule = mark * len(text)
    return f"{rule}\n{text}\n{rule}" if over else f"{text}\n{rule}"


def literal(text):
    body = "\n".join("   " + line if line.strip() else "" for line in text.expandtabs(4).rstrip().splitlines())
    return "::\n\n" + body


def figure(name, caption):
    return f".. figure:: {name}.png\n   :alt: {name.replace('_', ' ')}\n\n" + textwrap.indent(
        textwrap.fill(caption, 97), "   ")


def block_diagram(readme):
    match = re.search(r"## Block diagram\s*\n```\n(.*?)\n```", readme, re.S)
    if not match:
        raise DatasheetError("README.md holds no block diagram")
    return match[1]


# Records behind the figures

def ac_runs(ac_records, run_folder):
    """Which ac records the response figure used, and whether each repeats the whole run's cutoff."""
    sources = {}
    for corner, path in ac_records.items():
        spec = os.path.dirname(os.path.dirname(os.path.dirname(path)))
        values = read_values(os.path.join(spec, "values.csv"))
        cutoff = [value["value"] for value in values if value["row"] == "cutoff" and value["where"] == corner]
        sources[corner] = {"cutoff": cutoff,
                           "written": written_at(path),
                           "same_cells": same_file(os.path.join(os.path.dirname(path), "cells.spice"),
                                                   os.path.join(run_folder, "spec", "ac", corner, "cells.spice"))}
    return sources


def same_file(first, second):
    try:
        return sha256(first) == sha256(second)
    except OSError:
        return False


def wake_peaks(run_folder, corners):
    peaks = {}
    for corner in corners:
        path = os.path.join(run_folder, "spec", "wake", corner, "wake.txt")
        try:
            data = read_wrdata(path, ["time", "pd", "cm_wake"])
            fall = falling_edge(data["time"], data["pd"], 0.5 * (max(data["pd"]) + min(data["pd"])))
        except MeasureError as error:
            warn(f"no output CM peak at {corner}: {error}")
            continue
        peaks[corner] = max(data["cm_wake"][data["time"] >= fall])
    return peaks


# Sections

def section_design(readme, limits):
    parts = [paragraphs(INTRO), heading("Pins", "=")]
    parts.append(list_table(["Pin", "Direction", "Description"], [list(pin) for pin in PINS], [15, 12, 73]))

    parts += [heading("Operating conditions", "="), paragraphs(CONDITIONS)]
    corners = []
    for corner in limits["corner"]:
        passives = "typical"
        if "res" in corner or "cap" in corner:
            passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
        corners.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives])
    parts.append(list_table(["Corner", "Process", "vdd (V)", "Temperature (C)", "Passives"], corners,
                            [22, 12, 12, 18, 36]))

    parts += [heading("Block diagram", "="), paragraphs(DIAGRAM), literal(block_diagram(readme))]
    return parts


def section_results(limits, config, table, values, report, report_path, ac_sources):
    corners = [corner["name"] for corner in limits["corner"]]
    rows = spec_rows(limits, table, values)
    check_report_figures(report, rows)

    extracted = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    drawn_less = [name for name in config["library"]["cells"] if name not in extracted]
    labels = {value["netlist"] for value in values}

    verdict = f"SIGNOFF {report['verdict']}"
    changed = changed_inputs(report)
    parts = [heading("Results", "="), paragraphs(RESULTS)]

    run_text = (f"Run A is ``signoff run {CONFIG}`` with signoff {report['version']}. Its report was "
                f"written on {written_at(report_path)} and ends in {verdict}.")
    if changed:
        run_text += (f" Of the {len(report['inputs'])} inputs that the report hashes, "
                     f"{', '.join(changed)} changed in the work tree after the run.")
    else:
        run_text += f" All {len(report['inputs'])} inputs that the report hashes are unchanged in the work tree."
    parts.append(paragraphs(run_text))

    if ac_sources:
        whole = {value["where"]: value["value"] for value in values if value["row"] == "cutoff"}
        same = all(source["cutoff"] and corner in whole and abs(source["cutoff"][0] - whole[corner]) < 1e-9
                   for corner, source in ac_sources.items())
        cells = all(source["same_cells"] for source in ac_sources.values())
        rerun = [corner for corner in corners if corner in ac_sources]
        where = "each of the five corners" if len(rerun) == len(corners) else ", ".join(rerun)
        text = (f"Run B is ``signoff sim {CONFIG} ac --corner CORNER -j 1`` at {where}. It keeps the "
                f"magnitude records that run A did not write, and it finished on "
                f"{max(source['written'] for source in ac_sources.values())}. ")
        if same and cells:
            text += "It ran on the same cell netlists as run A and repeats its cutoff at every corner."
        else:
            text += "Its netlists or its cutoff differ from run A, so its figure is not that run's."
            warn("the ac records do not repeat run A")
        parts.append(paragraphs(text))

    if labels == {"schematic"}:
        parts.append(paragraphs(
            f"\"Mixed\" in the netlist column means {' and '.join(extracted)} extracted from their "
            f"layouts and {' and '.join(drawn_less)} on their schematics, which is how every bench runs. "
            f"The sign-off's own table reads \"met on the schematic\" on every row, because "
            f"{' and '.join(drawn_less)} have no layout yet. The model rows compare the Verilog-A model, "
            f"fitted by the model bench at tt, with the transistors on the same mixed netlists."))

    main = [row for row in rows if not row["spec"].get("stretch")]
    stretch = [row for row in rows if row["spec"].get("stretch")]
    header = ["Row", "Limit", "Typical (tt)", "Worst", "At", "Netlist", "Run", "Status"]
    widths = [26, 14, 11, 11, 12, 9, 5, 12]

    def cells(row):
        line, unit = row["line"], row["spec"].get("unit", "")
        measured = bool(row["values"])
        return [line["Row"], limit_text(line["Limit"], unit), typical_text(row),
                figure_text(line["Worst"], unit) if measured else "not measured",
                line["Where"] if measured else "", netlist_text(row), "A" if measured else "",
                line["Status"]]

    parts.append(list_table(header, [cells(row) for row in main], widths))
    parts += [heading("Stretch rows", "-"),
              paragraphs("Stretch rows are printed by the same run but gate nothing.")]
    parts.append(list_table(header, [cells(row) for row in stretch], widths))

    unmeasured = [row for row in rows if not row["values"]]
    if unmeasured:
        items = report["checks"].get("spec", {}).get("items", [])
        reasons = []
        for row in unmeasured:
            name = row["spec"]["name"]
            reason = next((item.get("pending") or item.get("text") for item in items if item["name"] == name), None)
            if reason is None:
                note = next((note for note in report["checks"].get("spec", {}).get("notes", [])
                             if note.startswith(f"stretch row {name},")), None)
                reason = note.split(": ", 1)[1] if note and ": " in note else "no reason is recorded"
            reasons.append(f"- {row['line']['Row']}: {reason}.")
        parts.append("Rows not measured in run A:\n\n" + "\n".join(textwrap.fill(r, 100, subsequent_indent="  ")
                                                                      for r in reasons))
    return parts


def record_rst(text, name):
    """A record of doc/ as rst: its generated-file line and its title dropped, the pipe tables turned
    into list tables, images left to the figures section, and its subsections kept."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("Generated by"):
        raise DatasheetError(f"doc/{name} does not start with its generated-file line")
    lines = lines[1:]
    while lines and not lines[0].strip():
        lines.pop(0)
    if len(lines) > 1 and set(lines[1].strip()) == {"="}:
        lines = lines[2:]

    blocks, table = [], []
    for line in lines + [""]:
        if line.startswith("|"):
            table.append([cell.strip() for cell in line.strip().strip("|").split("|")])
            continue
        if table:
            if len(table) < 3 or not set("".join(table[1])) <= set("-: "):
                raise DatasheetError(f"doc/{name}: unparsed table near {table[0]}")
            header, rows = table[0], table[2:]
            blocks.append(list_table(header, rows, [max(1, len(cell)) for cell in header]))
            table = []
        if line.startswith("!["):
            continue
        blocks.append(line)
    body = "\n".join(blocks).strip()
    source = text.splitlines()[0].replace("Do not edit.", "").strip()
    return f"The text below is doc/{name}, {source[0].lower()}{source[1:]}\n\n{body}"


def section_records():
    parts = []
    for title, name, missing in (("Noise estimate", "noise.txt", NOISE_MISSING),
                                 ("Behavioural model and its long records", "model_records.txt", MODEL_MISSING)):
        parts.append(heading(title, "="))
        path = os.path.join(ROOT, "doc", name)
        if os.path.exists(path):
            parts.append(record_rst(read_text(path, "record"), name))
        else:
            warn(f"doc/{name} is missing, so the datasheet says it has not been made")
            parts.append(paragraphs(missing))
    return parts


def section_figures(values, ac_sources, run_folder, limits):
    parts = [heading("Figures", "=")]
    for name in ("response", "hd3_spectrum", "wake", "gm_cell_layout"):
        if not os.path.exists(os.path.join(ROOT, "doc", f"{name}.png")):
            raise DatasheetError(f"doc/{name}.png is missing (make datasheet writes the first three)")

    cutoffs = [value["value"] for value in values if value["row"] == "cutoff"]
    window = next(spec for spec in limits["spec"] if spec["name"] == "cutoff")
    parts.append(figure("response", CAPTIONS["response"].format(
        low=window["min"], high=window["max"], least=number(min(cutoffs)), greatest=number(max(cutoffs)),
        run="run B" if ac_sources else "run A")))

    hd3 = next(value["value"] for value in values if value["row"] == "hd3" and value["where"] == "tt")
    parts.append(figure("hd3_spectrum", CAPTIONS["hd3_spectrum"].format(hd3=number(hd3), run="run A")))

    wake = next(value["value"] for value in values if value["row"] == "wake" and value["where"] == "tt")
    corners = [corner["name"] for corner in limits["corner"]]
    peaks = wake_peaks(run_folder, corners)
    overshoot = ""
    if "tt" in peaks:
        worst = max(peaks, key=peaks.get)
        highest = f" ({peaks[worst]:.2f} V at {worst}, the highest of the corners)" if worst != "tt" else ""
        overshoot = (f"The output CM of the waking copy first rises to {peaks['tt']:.2f} V{highest} before the "
                     f"CM loops bring it to 0.9 V, and an ADC that samples during the wake-up sees this level. ")
    parts.append(figure("wake", CAPTIONS["wake"].format(wake=number(wake), overshoot=overshoot, run="run A")))

    if os.path.exists(os.path.join(ROOT, "doc", "model_hd3_level.png")):
        parts.append(figure("model_hd3_level", CAPTIONS["model_hd3_level"]))
    else:
        parts.append(paragraphs("The figure of the model's HD3 level is not made yet."))

    parts.append(figure("gm_cell_layout", CAPTIONS["gm_cell_layout"]))
    return parts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=os.path.join(ROOT, "build/signoff/gmc_lpf2"),
                        help="folder of the whole signoff run")
    parser.add_argument("--ac", type=corner_record, action="append", default=[], metavar="CORNER=PATH",
                        help="ac.txt that the response figure took in place of the run's own")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet.rst"))
    args = parser.parse_args(argv)

    try:
        table = read_table(os.path.join(args.run, "spec", "table.md"))
        values = read_values(os.path.join(args.run, "spec", "values.csv"))
        report_path = os.path.join(args.run, "report.json")
        report = read_report(report_path)
        limits = read_toml(os.path.join(ROOT, LIMITS))
        config = read_toml(os.path.join(ROOT, CONFIG))
        readme = read_text(os.path.join(ROOT, "README.md"), "README")
        ac_sources = ac_runs(dict(args.ac), args.run)

        parts = [".. Generated by doc/datasheet.py from the signoff tables of the last whole run. "
                 "Do not edit by hand, run make datasheet.",
                 heading("gmc_lpf2 datasheet", "=", over=True)]
        parts += section_design(readme, limits)
        parts += section_results(limits, config, table, values, report, report_path, ac_sources)
        parts += section_records()
        parts += section_figures(values, ac_sources, args.run, limits)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    with open(args.out, "w") as handle:
        handle.write("\n\n".join(parts) + "\n")
    print(f"{os.path.relpath(args.out, ROOT)} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
