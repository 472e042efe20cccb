"""Noise shares and the HD3 levels of the noise report."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import noise_report  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_shares_count_each_generator_once():
    values = {
        "onoise_total": 5.0,
        "onoise_total.m.xdut.xcore.xgin.xmt.mnfet": 4.0,
        "onoise_total.m.xdut.xcore.xgin.xmt.mnfet.id": 3.0,
        "onoise_total.m.xdut.xcore.xgin.xmt.mnfet.1overf": 1.0,
        "onoise_total.m.xdut.xcore.xgq.xmt.mnfet.id": 2.0,
        "onoise_total_r.xdut.xcore.xbuf.xr.x0.rbody": 1.0,
        "onoise_total_r.xdut.xcore.xbuf.xr.x0.rbody_thermal": 1.0,
    }
    blocks, devices = noise_report.contributions(values)
    assert blocks == {"xgin": 10.0, "xgq": 4.0, "xbuf": 1.0}
    assert devices == {"xmt": 14.0}


def test_sources_without_a_total_fail(tmp_path):
    path = tmp_path / "noise_sources.txt"
    path.write_text("inoise_total = 1e-4\n")
    with pytest.raises(MeasureError):
        noise_report.read_sources(path)


def test_levels_pair_hd3_and_gain(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "hd3,tt vamp=0.2,-41.5,dBc,schematic\nhd3,tt vamp=0.05,-69,dBc,schematic\n"
                    "gain,tt vamp=0.05,-0.30,dB,schematic\ngain,tt vamp=0.2,-0.32,dB,schematic\n")
    hd3, gain = noise_report.levels(path, [200, 800])
    assert list(hd3) == [200, 800]
    assert gain[800] == -0.32


def test_levels_without_gain_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nhd3,tt vamp=0.2,-41.5,dBc,schematic\n")
    with pytest.raises(MeasureError):
        noise_report.levels(path, [800])


def test_levels_with_a_level_missing_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "hd3,tt vamp=0.2,-41.5,dBc,schematic\ngain,tt vamp=0.2,-0.32,dB,schematic\n")
    with pytest.raises(MeasureError):
        noise_report.levels(path, [200, 800])
