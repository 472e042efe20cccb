#!/usr/bin/env python3
"""Model bench: fits the Verilog-A model to the transistors at one corner, runs it, and compares HD3."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from alpha_fit import FitError, fit_odd  # noqa: E402
from measure import MeasureError, harmonics, hd3_dbc, read_wrdata, wake_time  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
TOP = ROOT / "spice" / "gmc_lpf2.spice"
OSDI = ROOT / "build" / "model" / "gmc_lpf2.osdi"

TONE_HZ = 1e6
TWO_TONE_SPACING_HZ = 100e3
HD3_PERIODS = 8
TOLERANCES = (1e-5, 1e-6)
TOLERANCE_AGREEMENT = 0.02
AC_FIT_BAND_HZ = (100e3, 8e6)
CUTOFF_AGREEMENT = 0.02
SIM_MINUTES = 20


class BenchError(Exception):
    """A simulation or a fit that cannot give a trustworthy figure."""


# decks

def compose(deck, folder, header, netlist=None, params=None, options=None):
    """Writes FOLDER/run.sp from a deck of benches/model with the transistors or the model on its DUT lines."""
    source = (DECKS / deck).read_text().splitlines()
    lines = [f"{source[0]} ({'transistors' if params is None else 'model'})", f".include {header}"]
    if params is None:
        lines += [f".include {netlist}", f".include {TOP}"]
    else:
        lines += [".control", f"pre_osdi {OSDI}", ".endc",
                  ".model gmc_lpf2_fit gmc_lpf2 " + " ".join(f"{name}={value:.6e}" for name, value in params.items())]
    if options:
        lines.append(f".options {options}")
    for line in source[1:]:
        if line.startswith("DUT "):
            _, name, *nodes = line.split()
            if params is None:
                line = f"x{name} {' '.join(nodes)} gmc_lpf2"
            else:
                line = f"n{name} {' '.join(nodes)} gmc_lpf2_fit"
        lines.append(line)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    return folder


def simulate(folder):
    """Runs FOLDER/run.sp with ngspice on one thread; any error voids the run."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=folder, env=env,
                              stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT, timeout=SIM_MINUTES * 60)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{folder.name}: ngspice ran past {SIM_MINUTES} minutes") from error
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    errors = [line for line in log.splitlines() if re.search(r"error", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise BenchError(f"{folder.name}: ngspice exit {done.returncode}; {errors[0] if errors else 'no log line'}")
    return folder


def run_all(jobs, workers):
    """Composes and simulates each (deck, folder, kwargs) job, a few side by side."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(lambda job: simulate(compose(job[0], job[1], **job[2])), job) for job in jobs]
        return [future.result() for future in futures]


# measures

def tail(data, periods, frequency):
    keep = data["time"] >= data["time"][-1] - periods / frequency
    return {name: values[keep] for name, values in data.items()}


def hd3_figures(folder):
    data = read_wrdata(folder / "hd3.txt", ["time", "vout", "vsource", "vin"])
    out = harmonics(data["time"], data["vout"], TONE_HZ, HD3_PERIODS)
    source = harmonics(data["time"], data["vsource"], TONE_HZ, HD3_PERIODS)
    if not 0.25 < out[1] / source[1] < 4.0:
        raise BenchError(f"{folder.name}: fundamental {out[1]:.3e} V against a source of {source[1]:.3e} V")
    last = tail(data, HD3_PERIODS, TONE_HZ)
    return {"hd3_dbc": hd3_dbc(out), "gain_db": 20 * math.log10(out[1] / source[1]),
            "vin_peak": float(np.max(np.abs(last["vin"] - np.mean(last["vin"])))),
            "vout_peak": float(np.max(np.abs(last["vout"] - np.mean(last["vout"]))))}


def response(folder):
    data = read_wrdata(folder / "ac.txt", ["frequency", "hre", "him"])
    return data["frequency"], data["hre"] + 1j * data["him"]


def cutoff_hz(frequency, h):
    magnitude = 20 * np.log10(np.abs(h))
    if abs(magnitude[0]) > 1:
        raise BenchError(f"response at {frequency[0]:.0f} Hz is {magnitude[0]:.2f} dB: the filter does not pass")
    below = np.nonzero(magnitude < magnitude[0] - 3)[0]
    if below.size == 0:
        raise BenchError("response never falls 3 dB")
    k = below[0]
    level = magnitude[0] - 3
    return float(np.exp(np.interp(level, [magnitude[k], magnitude[k - 1]], np.log([frequency[k], frequency[k - 1]]))))


def check_cutoff(model_hz, transistor_hz):
    """The model's cutoff, refused when it is more than CUTOFF_AGREEMENT from the transistors'."""
    if abs(model_hz / transistor_hz - 1) > CUTOFF_AGREEMENT:
        raise BenchError(f"model cutoff {model_hz / 1e6:.4f} MHz against {transistor_hz / 1e6:.4f} MHz "
                         "on the transistors")
    return model_hz


def wake_figure(folder):
    names = ["time", "pd", "vd_wake", "vd_ref", "cm_wake", "cm_ref", "vsource"]
    data = read_wrdata(folder / "wake.txt", names)
    return wake_time(data["time"], data["pd"], data["vd_wake"], data["vd_ref"], data["cm_wake"], data["cm_ref"],
                     data["vsource"], TONE_HZ)


def iip3_dbv(folder):
    """Input IP3 from the two tones, in dBV of the rms of one tone at the input ports."""
    data = read_wrdata(folder / "two_tone.txt", ["time", "vout", "vin"])
    count = 24
    out = harmonics(data["time"], data["vout"], TWO_TONE_SPACING_HZ, 2, count=count)
    vin = harmonics(data["time"], data["vin"], TWO_TONE_SPACING_HZ, 2, count=count)
    fundamental = min(out[19], out[21])
    im3 = max(out[17], out[23])
    tone_in = 0.5 * (vin[19] + vin[21])
    if fundamental <= 0 or tone_in <= 0:
        raise BenchError("two-tone record carries no tone")
    im3 = max(im3, 1e-12 * fundamental)
    return 20 * math.log10(tone_in / math.sqrt(2)) + 10 * math.log10(fundamental / im3), \
        20 * math.log10(im3 / fundamental)


# fits

def transfers(folder, reach):
    """alpha1 and alpha3 of the four transconductors and the buffer's gain and cubic term."""
    records = {
        "in": read_wrdata(folder / "dc_in.txt", ["v-sweep", "vin", "i1"]),
        "int": read_wrdata(folder / "dc_int.txt", ["v-sweep", "v1", "i2"]),
        "out": read_wrdata(folder / "dc_out.txt", ["v-sweep", "v2", "vout", "vfb", "i1", "i2"]),
    }
    pairs = {"in": ("in", "vin", "i1"), "int": ("int", "v1", "i2"), "buf": ("out", "v2", "vout"),
             "fb": ("out", "vfb", "i1"), "q": ("out", "vfb", "i2")}
    fits = {}
    for name, (record, x, y) in pairs.items():
        xs, ys = records[record][x], records[record][y]
        order = np.argsort(xs)
        try:
            fits[name] = fit_odd(xs[order], ys[order], reach[name])
        except FitError as error:
            raise BenchError(f"{name} fit: {error}") from error
    return fits


def capacitances(fits, a0, a1, a2):
    """C1, C2 and node 1's loss from 1/H = a0 + a1 s + a2 s^2 and the fitted transconductances.

    With g_k the alpha1 of each cell and A the buffer gain, the model's equations give
    a2 = C1 C2 / (A K), a1 = (2 g_q C1 + g_loss C2 / A) / K, a0 = (2 g_q g_loss + 4 g_fb g_int) / K, K = 4 g_in g_int.
    """
    g_in, g_fb, g_int, g_q = (fits[name].alpha1 for name in ("in", "fb", "int", "q"))
    gain = fits["buf"].alpha1
    k = 4 * g_in * g_int
    g_loss = (a0 * k - 4 * g_fb * g_int) / (2 * g_q)
    product = a2 * gain * k
    b = a1 * k
    discriminant = b * b - 8 * g_q * g_loss * product / gain
    if product <= 0 or discriminant < 0:
        raise BenchError(f"response fit gives no real capacitances (a0 {a0:.4g}, a1 {a1:.4g}, a2 {a2:.4g})")
    c1 = (b + math.sqrt(discriminant)) / (4 * g_q)
    return c1, product / c1, g_loss


def response_fit(frequency, h):
    """Real a0, a1, a2 of 1/H = a0 + a1 s + a2 s^2 over the fit band, each point weighted by 1/|1/H|."""
    band = (frequency >= AC_FIT_BAND_HZ[0]) & (frequency <= AC_FIT_BAND_HZ[1])
    if np.count_nonzero(band) < 10:
        raise BenchError("too few response points in the fit band")
    omega = 2 * np.pi * frequency[band]
    inverse = 1 / h[band]
    weight = 1 / np.abs(inverse)
    zero = np.zeros_like(omega)
    rows = np.concatenate([np.stack([weight, zero, -omega ** 2 * weight], axis=1),
                           np.stack([zero, omega * weight, zero], axis=1)])
    target = np.concatenate([inverse.real * weight, inverse.imag * weight])
    scale = np.array([1.0, 1e-7, 1e-14])
    solution = np.linalg.lstsq(rows * scale, target, rcond=None)[0] * scale
    return tuple(float(value) for value in solution)


def tolerance_spread(tight, loose, reach):
    """Largest relative change of alpha1 and alpha3 between two tolerances.

    A cubic term under 0.1% of the linear one at the reach (the buffer's) is judged against that size,
    because its own sign and size are then rounding.
    """
    floor = 1e-3 * abs(tight.alpha1) / reach ** 2
    return max(abs(loose.alpha1 / tight.alpha1 - 1),
               abs(loose.alpha3 - tight.alpha3) / max(abs(tight.alpha3), floor))


def node1_gain(fits, c2):
    """|v1 / vout| at the tone, from node 2's equation, for the reach of gm_int."""
    omega = 2 * np.pi * TONE_HZ
    return abs(1j * omega * c2 / fits["buf"].alpha1 + 2 * fits["q"].alpha1) / (2 * fits["int"].alpha1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args(argv)
    if not (args.dir and args.header and args.netlist):
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 1
    if not OSDI.exists():
        print(f"error: {OSDI} is missing; run make model", file=sys.stderr)
        return 1
    try:
        figures = bench(Path(args.dir), args.header, args.netlist, args.workers)
    except (BenchError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def bench(folder, header, netlist, workers):
    transistors = {"header": header, "netlist": netlist}
    jobs = [("dc_transfer.sp", folder / f"dc_{tolerance:.0e}",
             dict(transistors, options=f"reltol={tolerance} abstol=1e-15 vntol=1e-9"))
            for tolerance in TOLERANCES]
    jobs += [("ac.sp", folder / "ac", transistors), ("hd3.sp", folder / "hd3", transistors),
             ("wake.sp", folder / "wake", transistors)]
    dc_loose, dc_tight, ac, hd3, wake = run_all(jobs, workers)

    # transistor figures
    measured = hd3_figures(hd3)
    frequency, h = response(ac)
    f3db = cutoff_hz(frequency, h)
    t_wake = wake_figure(wake)
    a0, a1, a2 = response_fit(frequency, h)

    # fits, at the reach of the HD3 run; node 1's swing follows from C2, so two passes
    reach = {"in": measured["vin_peak"], "fb": measured["vout_peak"], "q": measured["vout_peak"],
             "buf": measured["vout_peak"], "int": measured["vout_peak"]}
    for _ in range(2):
        fits = transfers(dc_tight, reach)
        c1, c2, g_loss = capacitances(fits, a0, a1, a2)
        reach["buf"] = measured["vout_peak"] / fits["buf"].alpha1
        reach["int"] = measured["vout_peak"] * node1_gain(fits, c2)
    fits = transfers(dc_tight, reach)
    c1, c2, g_loss = capacitances(fits, a0, a1, a2)
    loose = transfers(dc_loose, reach)
    spread = max(tolerance_spread(fits[name], loose[name], reach[name]) for name in fits)
    if spread > TOLERANCE_AGREEMENT:
        raise BenchError(f"fits at reltol {TOLERANCES[0]:g} and {TOLERANCES[1]:g} differ by {spread:.1%}")

    params = {"c1": c1, "c2": c2, "g1_loss": g_loss,
              "buf_gain": fits["buf"].alpha1, "buf_cubic": fits["buf"].alpha3}
    for name in ("in", "fb", "int", "q"):
        params[f"a1_{name}"] = fits[name].alpha1
        params[f"a3_{name}"] = fits[name].alpha3

    # Wake constant, fitted: the CM band of 10 mV on 0.9 V first, then scaled once by the model's own wake
    # time. The model then wakes as the transistors do by construction, and shows no output excursion.
    params["tau"] = t_wake / math.log(0.9 / 0.010)
    first = run_all([("wake.sp", folder / "model_wake_first", {"header": header, "params": params})], 1)[0]
    params["tau"] *= t_wake / wake_figure(first)
    (folder / "model_params.txt").write_text("".join(f"{name} = {value:.6e}\n" for name, value in params.items()))

    model = {"header": header, "params": params}
    model_ac, model_hd3, model_two_tone = run_all(
        [("ac.sp", folder / "model_ac", model), ("hd3.sp", folder / "model_hd3", model),
         ("two_tone.sp", folder / "model_two_tone", model)], workers)
    predicted = hd3_figures(model_hd3)
    iip3, im3 = iip3_dbv(model_two_tone)
    model_f3db = check_cutoff(cutoff_hz(*response(model_ac)), f3db)

    figures = {}
    for name in ("in", "fb", "int", "q"):
        figures[f"a1_{name}_us"] = fits[name].alpha1 * 1e6
        figures[f"a3_{name}_ua_per_v3"] = fits[name].alpha3 * 1e6
        figures[f"a5_{name}_ua_per_v5"] = fits[name].alpha5 * 1e6
        figures[f"reach_{name}_mv"] = reach[name] * 1e3
    figures.update({"buf_gain": fits["buf"].alpha1, "buf_cubic_per_v2": fits["buf"].alpha3,
                    "reach_buf_mv": reach["buf"] * 1e3, "fit_tolerance_spread_pct": spread * 100,
                    "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12, "g1_loss_us": g_loss * 1e6,
                    "tau_fitted_ns": params["tau"] * 1e9,
                    "f3db_mhz": f3db / 1e6, "model_f3db_mhz": model_f3db / 1e6, "t_wake_us": t_wake * 1e6,
                    "gain_db": measured["gain_db"], "model_gain_db": predicted["gain_db"],
                    "hd3_dbc": measured["hd3_dbc"], "model_hd3_dbc": predicted["hd3_dbc"],
                    "hd3_error_db": abs(predicted["hd3_dbc"] - measured["hd3_dbc"]),
                    "im3_dbc": im3, "iip3_dbv": iip3})
    return figures


if __name__ == "__main__":
    sys.exit(main())
