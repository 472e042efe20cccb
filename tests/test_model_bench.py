"""Model bench arithmetic: the response fit, the capacitances, the IIP3 measure and the deck composer."""

import math
import os
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model_bench  # noqa: E402


def cells(g_in=50e-6, g_fb=50e-6, g_int=50.2e-6, g_q=51.8e-6, gain=0.842):
    return {"in": SimpleNamespace(alpha1=g_in), "fb": SimpleNamespace(alpha1=g_fb),
            "int": SimpleNamespace(alpha1=g_int), "q": SimpleNamespace(alpha1=g_q),
            "buf": SimpleNamespace(alpha1=gain)}


def biquad(fits, c1, c2, g_loss, frequency):
    """H of the model's equations: c1 s v1 = 2 (g_in vin - g_fb vo) - g_loss v1, c2 s v2 = 2 (g_int v1 - g_q vo)."""
    g_in, g_fb, g_int, g_q = (fits[name].alpha1 for name in ("in", "fb", "int", "q"))
    gain = fits["buf"].alpha1
    s = 2j * np.pi * frequency
    inverse = ((c1 * s + g_loss) * (c2 * s / gain + 2 * g_q) + 4 * g_fb * g_int) / (4 * g_in * g_int)
    return 1 / inverse


def test_capacitances_come_back_from_the_response():
    fits = cells()
    frequency = np.logspace(4, 8, 201)
    h = biquad(fits, 4.67e-12, 2.21e-12, 2.8e-6, frequency)
    c1, c2, g_loss = model_bench.capacitances(fits, *model_bench.response_fit(frequency, h))
    assert c1 == pytest.approx(4.67e-12, rel=1e-6)
    assert c2 == pytest.approx(2.21e-12, rel=1e-6)
    assert g_loss == pytest.approx(2.8e-6, rel=1e-4)


def test_cutoff_of_a_butterworth_response():
    frequency = np.logspace(4, 8, 2001)
    s = 2j * np.pi * frequency / (2 * np.pi * 5e6)
    h = 1 / (s * s + math.sqrt(2) * s + 1)
    assert model_bench.cutoff_hz(frequency, h) == pytest.approx(5e6, rel=2e-3)


def test_dead_filter_gives_no_cutoff():
    frequency = np.logspace(4, 8, 101)
    with pytest.raises(model_bench.BenchError):
        model_bench.cutoff_hz(frequency, np.full(frequency.size, 0.01 + 0j))


def test_model_cutoff_within_two_percent_passes():
    assert model_bench.check_cutoff(4.80e6, 4.733e6) == 4.80e6
    assert model_bench.check_cutoff(4.733e6, 4.80e6) == 4.733e6


def test_model_cutoff_off_by_more_than_two_percent_fails_in_either_direction():
    with pytest.raises(model_bench.BenchError):
        model_bench.check_cutoff(4.86e6, 4.733e6)
    with pytest.raises(model_bench.BenchError):
        model_bench.check_cutoff(4.733e6, 4.86e6)
    with pytest.raises(model_bench.BenchError):
        model_bench.check_cutoff(2 * 4.733e6, 4.733e6)


def write_two_tone(path, alpha1, alpha3, amplitude):
    time = np.arange(0, 25e-6, 0.5e-9)
    vin = amplitude * (np.sin(2 * np.pi * 1.9e6 * time) + np.sin(2 * np.pi * 2.1e6 * time))
    vout = alpha1 * vin + alpha3 * vin ** 3
    np.savetxt(path, np.column_stack([time, vout, vin]), header="time vout vin", comments="")


def test_iip3_of_a_known_cubic(tmp_path):
    alpha1, alpha3, amplitude = 1.0, -0.4, 0.025
    write_two_tone(tmp_path / "two_tone.txt", alpha1, alpha3, amplitude)
    iip3, im3 = model_bench.iip3_dbv(tmp_path)
    peak = math.sqrt(4 * alpha1 / (3 * abs(alpha3)))
    assert iip3 == pytest.approx(20 * math.log10(peak / math.sqrt(2)), abs=0.05)
    assert im3 < -40


def test_iip3_sign_of_the_cubic_does_not_matter(tmp_path):
    write_two_tone(tmp_path / "two_tone.txt", 1.0, 0.4, 0.025)
    positive = model_bench.iip3_dbv(tmp_path)[0]
    write_two_tone(tmp_path / "two_tone.txt", 1.0, -0.4, 0.025)
    assert model_bench.iip3_dbv(tmp_path)[0] == pytest.approx(positive, abs=0.05)


def test_composer_puts_transistors_or_the_model_on_dut_lines(tmp_path):
    transistors = model_bench.compose("wake.sp", tmp_path / "t", "header.spice", netlist="cells.spice")
    text = (transistors / "run.sp").read_text()
    assert "xwake inp inn outp outn pd vdd vss gmc_lpf2" in text
    assert "xref rinp rinn routp routn pdref vdd vss gmc_lpf2" in text
    assert ".include cells.spice" in text and "pre_osdi" not in text

    model = model_bench.compose("wake.sp", tmp_path / "m", "header.spice", params={"tau": 1.7e-7})
    text = (model / "run.sp").read_text()
    assert "nwake inp inn outp outn pd vdd vss gmc_lpf2_fit" in text
    assert ".model gmc_lpf2_fit gmc_lpf2 tau=1.700000e-07" in text
    assert "cells.spice" not in text and "gmc_lpf2.spice" not in text
    assert not any(line.startswith("DUT ") for line in text.splitlines())


def test_every_model_deck_has_its_dut_line():
    for deck in ("ac.sp", "hd3.sp", "wake.sp", "two_tone.sp"):
        lines = (Path(model_bench.DECKS) / deck).read_text().splitlines()
        assert any(line.startswith("DUT ") for line in lines), deck
        assert not any(line.startswith(".include") for line in lines), deck


def test_tolerance_spread_of_the_cubic_term():
    tight = SimpleNamespace(alpha1=50e-6, alpha3=-6.7e-6)
    assert model_bench.tolerance_spread(tight, SimpleNamespace(alpha1=50e-6, alpha3=-6.9e-6), 0.1) \
        == pytest.approx(0.2 / 6.7, rel=1e-9)
    assert model_bench.tolerance_spread(tight, SimpleNamespace(alpha1=50e-6, alpha3=6.7e-6), 0.1) > 1


def test_tolerance_spread_of_a_cubic_term_at_rounding_size():
    tight = SimpleNamespace(alpha1=0.84, alpha3=1e-6)
    loose = SimpleNamespace(alpha1=0.84, alpha3=-1e-6)
    assert model_bench.tolerance_spread(tight, loose, 0.1) < 0.02


def write_dc_records(folder, points=121, span=0.3, garble=False):
    """The three DC records of the model bench, from known cubics, in ngspice's wrdata layout."""
    v = np.linspace(-span, span, points)
    cell = 2e-7 + 50e-6 * v - 6.7e-6 * v ** 3
    records = {
        "dc_in.txt": {"vin": v, "i1": cell},
        "dc_int.txt": {"v1": v, "i2": cell},
        "dc_out.txt": {"v2": v, "vout": 0.84 * v - 0.0015 * v ** 3, "vfb": v, "i1": cell, "i2": cell},
    }
    for name, columns in records.items():
        lines = [" ".join(["v-sweep", *columns])]
        lines += [" ".join(f"{value:.12e}" for value in [v[k], *(c[k] for c in columns.values())])
                  for k in range(points)]
        if garble:
            lines[40] = lines[40].replace("e", "x", 1)
        (folder / name).write_text("\n".join(lines) + "\n")


def reach(value):
    return {name: value for name in ("in", "int", "buf", "fb", "q")}


def test_transfers_read_the_dc_records_the_bench_writes(tmp_path):
    write_dc_records(tmp_path)
    fits = model_bench.transfers(tmp_path, reach(0.12))
    assert fits["in"].alpha1 == pytest.approx(50e-6, rel=1e-6)
    assert fits["q"].alpha3 == pytest.approx(-6.7e-6, rel=1e-4)
    assert fits["buf"].alpha1 == pytest.approx(0.84, rel=1e-6)


def test_transfers_refuse_a_garbled_record(tmp_path):
    write_dc_records(tmp_path, garble=True)
    with pytest.raises(model_bench.MeasureError, match="unparsed line"):
        model_bench.transfers(tmp_path, reach(0.12))


def test_transfers_refuse_a_sweep_short_of_the_reach(tmp_path):
    write_dc_records(tmp_path, span=0.1)
    with pytest.raises(model_bench.BenchError, match="does not reach"):
        model_bench.transfers(tmp_path, reach(0.12))
