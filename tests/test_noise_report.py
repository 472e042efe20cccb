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


def test_resistor_flicker_sums_only_resistor_flicker():
    values = {
        "onoise_total": 5.0,
        "onoise_total_r.xdut.xcore.xgin.xr1.x0.rbody_1overf": 3.0,
        "onoise_total_r.xdut.xcore.xgin.xr1.x0.rhead_1overf": 0.0,
        "onoise_total_r.xdut.xcore.xgin.xr1.x0.rbody_thermal": 4.0,
        "onoise_total.m.xdut.xcore.xgin.xmt.mnfet.1overf": 2.0,
    }
    assert noise_report.resistor_flicker(values) == (2, 9.0)


def write_run(folder, in_band, wide, flicker=0.0):
    folder.mkdir(parents=True)
    for name, total in (("noise_sources.txt", in_band), ("noise_sources_wide.txt", wide)):
        (folder / name).write_text(
            f"onoise_total = {total}\n"
            f"onoise_total.m.xdut.xcore.xgint.xmp1.mpfet.id = {total * 0.8}\n"
            f"onoise_total.m.xdut.xcore.xbuf.xm2.mnfet.id = {total * 0.6}\n"
            f"onoise_total_r.xdut.xcore.xgin.xr1.x0.rbody_1overf = {flicker}\n")
    (folder / "noise_spectrum.txt").write_text(
        "frequency onoise_spectrum inoise_spectrum\n1e4 4e-8 4e-8\n1e6 4e-8 4e-8\n1e7 3e-8 5e-8\n")
    (folder / "run.log").write_text("idd_op_ua = 4.8e+02\ndeg_drop_mv = 1.34e+02\n")


def report(tmp_path, monkeypatch, flicker=0.0, wide_missing=False):
    runs = tmp_path / "runs"
    for corner, in_band, wide in (("tt", 148e-6, 187e-6), ("ss_cold", 126e-6, 170e-6)):
        write_run(runs / corner / "spec" / "noise" / corner, in_band, wide)
    write_run(runs / "tt-schematic" / "spec" / "noise" / "tt", 149e-6, 190e-6, flicker)
    if wide_missing:
        (runs / "ss_cold" / "spec" / "noise" / "ss_cold" / "noise_sources_wide.txt").unlink()
    (runs / "levels" / "spec").mkdir(parents=True)
    rows = "".join(f"hd3,tt vamp={vamp},{hd3},dBc,x\ngain,tt vamp={vamp},-0.3,dB,x\n"
                   for vamp, hd3 in ((0.05, -60), (0.1, -48), (0.15, -36)))
    (runs / "levels" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + rows)
    monkeypatch.setattr(noise_report, "CONFIG", os.path.join(os.path.dirname(__file__), "..", "signoff", "gmc_lpf2.toml"))
    output = tmp_path / "noise.txt"
    status = noise_report.main([str(runs), str(output), "tt", "ss_cold", "--levels", "0.05,0.1,0.15"])
    return status, output


def test_report_carries_the_wide_band_beside_the_band(tmp_path, monkeypatch):
    status, output = report(tmp_path, monkeypatch)
    assert status == 0
    text = output.read_text()
    assert "| tt | 148.0 | 187.0 |" in text
    assert "| ss_cold | 126.0 | 170.0 |" in text
    assert "drops 134 mV at tt, about 19 uA" in text
    # the buffer's generator is 0.6 of the total in both bands: 36% of the power
    assert "| xbuf | 36.0 | 36.0 |" in text


def test_report_without_a_wide_run_fails(tmp_path, monkeypatch):
    status, _ = report(tmp_path, monkeypatch, wide_missing=True)
    assert status == 1


def test_report_with_resistor_flicker_fails(tmp_path, monkeypatch):
    status, _ = report(tmp_path, monkeypatch, flicker=1e-6)
    assert status == 1


def test_printed_figure_missing_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("idd_op_ua = 4.8e+02\ndeg_drop_mvx = 1\n")
    with pytest.raises(MeasureError):
        noise_report.printed(path, "deg_drop_mv")
