import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

from measure import (MeasureError, centred_mean, crossings, duty_wakes, falling_edge, harmonics, hd3_dbc,  # noqa: E402
                     larger_magnitude, last_rise, last_time_outside, read_wrdata, rising_edge, value_at, wake_time,
                     window_mean_largest, window_mean_peak, window_min)

F0 = 1e6
STEP = 0.5e-9


def tone(time, a1, a3=0.0, phase=0.3):
    w = 2 * math.pi * F0
    return a1 * np.sin(w * time + phase) + a3 * np.sin(3 * (w * time + phase))


def irregular_grid(stop, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2 * STEP, STEP, int(stop / (0.2 * STEP)) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


# harmonics and HD3

def test_hd3_of_known_cubic_term():
    time = np.arange(0, 10e-6 + STEP / 2, STEP)
    amps = harmonics(time, tone(time, 0.1, 1e-4), F0, 8)
    assert amps[1] == pytest.approx(0.1, rel=1e-6)
    assert hd3_dbc(amps) == pytest.approx(-60.0, abs=0.01)


def test_hd3_tells_a_factor_of_two():
    time = np.arange(0, 10e-6 + STEP / 2, STEP)
    small = hd3_dbc(harmonics(time, tone(time, 0.1, 1e-4), F0, 8))
    double = hd3_dbc(harmonics(time, tone(time, 0.1, 2e-4), F0, 8))
    assert double - small == pytest.approx(6.02, abs=0.01)


def test_numerical_floor_on_irregular_steps_is_below_minus_100_dbc():
    time = irregular_grid(10e-6)
    assert hd3_dbc(harmonics(time, tone(time, 0.085), F0, 8)) < -100


def test_gain_sign_follows_the_ratio():
    time = np.arange(0, 10e-6 + STEP / 2, STEP)
    out = harmonics(time, tone(time, 0.05), F0, 8)[1]
    source = harmonics(time, tone(time, 0.1), F0, 8)[1]
    assert 20 * math.log10(out / source) == pytest.approx(-6.02, abs=0.01)


def test_short_record_fails():
    time = np.arange(0, 5e-6, STEP)
    with pytest.raises(MeasureError):
        harmonics(time, tone(time, 0.1), F0, 8)


def test_coarse_record_fails():
    time = np.arange(0, 10e-6, 100e-9)
    with pytest.raises(MeasureError):
        harmonics(time, tone(time, 0.1), F0, 8)


# settling

def test_step_is_read_within_one_time_step():
    time = np.arange(0, 8e-6, STEP)
    error = np.where(time < 1.30e-6, 0.5, 0.0)
    assert last_time_outside(time, error, 0.056, 0.0) == pytest.approx(1.30e-6, abs=STEP)


def test_exponential_crossing_at_2p30_us():
    tau = 0.4e-6
    time = np.arange(0, 8e-6, STEP)
    error = 0.010 * np.exp(-(time - 2.30e-6) / tau)
    assert last_time_outside(time, error, 0.010, 0.0) == pytest.approx(2.30e-6, abs=STEP)


def test_settling_is_measured_from_the_start_time():
    time = np.arange(0, 8e-6, STEP)
    error = np.where(time < 1.80e-6, 1.0, 0.0)
    assert last_time_outside(time, error, 0.1, 0.5e-6) == pytest.approx(1.30e-6, abs=STEP)


def test_falling_edge_is_not_a_rising_one():
    time = np.arange(0, 2e-6, STEP)
    rising = np.where(time < 1e-6, 0.0, 1.8)
    with pytest.raises(MeasureError):
        falling_edge(time, rising, 0.9)
    assert falling_edge(time, 1.8 - rising, 0.9) == pytest.approx(1e-6, abs=STEP)


# windowed peak

def test_window_peak_reads_a_wide_pulse_at_its_height():
    time = np.arange(0, 2e-6, 0.5e-9)
    current = np.where((time > 0.6e-6) & (time < 0.7e-6), 80e-6, 40e-6)
    assert window_mean_peak(time, current, 0.5e-6, 10e-9) == pytest.approx(80e-6, rel=1e-3)


def test_window_peak_counts_a_short_spike_by_its_charge():
    time = np.arange(0, 2e-6, 0.1e-9)
    current = np.where((time >= 0.5e-6) & (time < 0.501e-6), 400e-6, 40e-6)
    assert window_mean_peak(time, current, 0.5e-6, 10e-9) == pytest.approx(75e-6, rel=0.03)


def test_window_peak_takes_the_larger_of_two_pulses_in_either_order():
    time = np.arange(0, 2e-6, 0.5e-9)
    first = (time > 0.6e-6) & (time < 0.65e-6)
    second = (time > 1.2e-6) & (time < 1.25e-6)
    early = np.where(first, 90e-6, np.where(second, 60e-6, 40e-6))
    late = np.where(first, 60e-6, np.where(second, 90e-6, 40e-6))
    assert window_mean_peak(time, early, 0.5e-6, 10e-9) == pytest.approx(90e-6, rel=1e-3)
    assert window_mean_peak(time, late, 0.5e-6, 10e-9) == pytest.approx(90e-6, rel=1e-3)


def test_window_peak_ignores_what_comes_before_the_start():
    time = np.arange(0, 2e-6, 0.5e-9)
    current = np.where(time < 0.4e-6, 500e-6, 40e-6)
    assert window_mean_peak(time, current, 0.5e-6, 10e-9) == pytest.approx(40e-6, rel=1e-6)


def test_window_peak_of_a_record_shorter_than_the_window_fails():
    time = np.arange(0, 1e-6, 0.5e-9)
    with pytest.raises(MeasureError):
        window_mean_peak(time, np.ones_like(time), 0.995e-6, 10e-9)


# levels at an instant, lowest level, input current

def test_value_at_interpolates_a_ramp():
    time = np.linspace(0, 1e-6, 11)
    assert value_at(time, 2.0 * time / 1e-6, 0.25e-6) == pytest.approx(0.5)


def test_value_at_outside_the_record_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        value_at(time, time, 1.5e-6)


def test_window_min_reads_a_dip_and_ignores_what_lies_outside():
    time = np.arange(0, 2e-6, 1e-9)
    level = 0.9 - 0.2 * ((time > 0.3e-6) & (time < 0.4e-6)) - 0.1 * ((time > 1.0e-6) & (time < 1.1e-6))
    assert window_min(time, level, 0.5e-6, 1.5e-6) == pytest.approx(0.8)
    assert window_min(time, level, 0.2e-6, 1.5e-6) == pytest.approx(0.7)


def test_window_min_takes_the_lower_of_two_dips_in_either_order():
    time = np.arange(0, 2e-6, 1e-9)
    first = (time > 0.6e-6) & (time < 0.7e-6)
    second = (time > 1.2e-6) & (time < 1.3e-6)
    early = 0.9 - np.where(first, 0.25, np.where(second, 0.1, 0.0))
    late = 0.9 - np.where(first, 0.1, np.where(second, 0.25, 0.0))
    assert window_min(time, early, 0.5e-6, 1.5e-6) == pytest.approx(0.65)
    assert window_min(time, late, 0.5e-6, 1.5e-6) == pytest.approx(0.65)


def test_window_min_of_an_empty_window_fails():
    time = np.arange(0, 2e-6, 1e-9)
    with pytest.raises(MeasureError):
        window_min(time, np.ones_like(time), 1.5e-6, 0.5e-6)


def test_window_mean_largest_reads_either_sign():
    time = np.arange(0, 2e-6, 0.5e-9)
    pulse = (time > 0.6e-6) & (time < 0.7e-6)
    assert window_mean_largest(time, np.where(pulse, 90e-6, 1e-6), 0.5e-6, 1.5e-6, 20e-9) == pytest.approx(90e-6, rel=1e-3)
    assert window_mean_largest(time, np.where(pulse, -90e-6, 1e-6), 0.5e-6, 1.5e-6, 20e-9) == pytest.approx(90e-6, rel=1e-3)


def test_window_mean_largest_counts_a_spike_by_its_charge_and_keeps_to_its_window():
    time = np.arange(0, 2e-6, 0.1e-9)
    spike = np.where((time >= 0.8e-6) & (time < 0.802e-6), 400e-6, 0.0)
    assert window_mean_largest(time, spike, 0.5e-6, 1.5e-6, 20e-9) == pytest.approx(40e-6, rel=0.02)
    assert window_mean_largest(time, spike, 0.9e-6, 1.5e-6, 20e-9) == pytest.approx(0.0, abs=1e-12)


def test_window_mean_largest_takes_the_larger_of_two_pulses_in_either_order():
    time = np.arange(0, 2e-6, 0.5e-9)
    first = (time > 0.6e-6) & (time < 0.65e-6)
    second = (time > 1.2e-6) & (time < 1.25e-6)
    early = np.where(first, 30e-6, np.where(second, -12e-6, 0.0))
    late = np.where(first, -12e-6, np.where(second, 30e-6, 0.0))
    assert window_mean_largest(time, early, 0.5e-6, 1.5e-6, 20e-9) == pytest.approx(30e-6, rel=1e-3)
    assert window_mean_largest(time, late, 0.5e-6, 1.5e-6, 20e-9) == pytest.approx(30e-6, rel=1e-3)


def test_window_mean_largest_without_room_for_a_window_fails():
    time = np.arange(0, 2e-6, 0.5e-9)
    with pytest.raises(MeasureError):
        window_mean_largest(time, np.ones_like(time), 0.5e-6, 0.51e-6, 20e-9)


def test_larger_magnitude_in_either_order_and_sign():
    assert larger_magnitude(0.03, -0.12) == pytest.approx(0.12)
    assert larger_magnitude(-0.12, 0.03) == pytest.approx(0.12)
    assert larger_magnitude(0.05, 0.02) == pytest.approx(0.05)


def test_larger_magnitude_of_a_missing_value_fails():
    with pytest.raises(MeasureError):
        larger_magnitude(float("nan"), 0.1)


# wake-up against a reference run

def wake_record(diff_settle, cm_settle, stop=7.5e-6, fall=0.5e-6, dead=False):
    time = np.arange(0, stop, STEP)
    pd = np.where(time < fall, 1.8, 0.0)
    source = tone(time, 0.1)
    reference = np.zeros_like(time) if dead else tone(time, 0.098)
    wake = reference * np.where(time < fall + diff_settle, 0.5, 1.0)
    cm_ref = np.full_like(time, 0.9)
    cm_wake = cm_ref + np.where(time < fall + cm_settle, 0.05, 0.0)
    return time, pd, wake, reference, cm_wake, cm_ref, source


def test_wake_step_at_1p30_us():
    record = wake_record(1.30e-6, 0.2e-6)
    assert wake_time(*record, F0) == pytest.approx(1.30e-6, abs=2 * STEP)


def test_wake_takes_the_later_of_gain_and_common_mode():
    late_gain = wake_time(*wake_record(1.6e-6, 0.9e-6), F0)
    late_cm = wake_time(*wake_record(0.9e-6, 1.6e-6), F0)
    assert late_gain == pytest.approx(1.6e-6, abs=2 * STEP)
    assert late_cm == pytest.approx(1.6e-6, abs=2 * STEP)


def test_wake_exponential_common_mode_at_2p30_us():
    time, pd, wake, reference, _, cm_ref, source = wake_record(0.2e-6, 0.0)
    after = np.maximum(time - 0.5e-6, 0)
    cm_wake = cm_ref + np.where(time < 0.5e-6, 0.9, 0.010 * np.exp(-(after - 2.30e-6) / 0.3e-6))
    assert wake_time(time, pd, wake, reference, cm_wake, cm_ref, source, F0) == pytest.approx(2.30e-6, abs=2 * STEP)


def test_flat_zero_output_fails():
    with pytest.raises(MeasureError):
        wake_time(*wake_record(0.0, 0.0, dead=True), F0)


def test_wake_run_too_short_fails():
    with pytest.raises(MeasureError):
        wake_time(*wake_record(1.0e-6, 0.1e-6, stop=5e-6), F0)


def test_wake_still_out_of_band_at_the_end_fails():
    with pytest.raises(MeasureError):
        wake_time(*wake_record(6.9e-6, 0.1e-6), F0)


# reader

def test_crossings_of_a_square_wave():
    time = np.arange(0, 10e-6, STEP)
    square = np.where((time % 4e-6) < 2e-6, 1.0, 0.0)
    rising, falling = crossings(time, square, 0.5)
    assert rising == pytest.approx([4e-6, 8e-6], abs=STEP)
    assert falling == pytest.approx([2e-6, 6e-6], abs=STEP)


def test_rising_edge_after_a_given_time():
    time = np.arange(0, 10e-6, STEP)
    ramp = np.where((time % 4e-6) < 2e-6, 0.0, 1.8)
    assert rising_edge(time, ramp, 0.9, 3e-6) == pytest.approx(6e-6, abs=STEP)
    with pytest.raises(MeasureError):
        rising_edge(time, ramp, 0.9, 9e-6)


# duty-cycled wakes

def duty_record(settles, cm_peaks, awake=6.5e-6, sleep=0.5e-6):
    """PD high for `sleep` before each wake; wake k settles its gain after settles[k] and carries a
    common-mode bump of cm_peaks[k] above 0.9 V for the first 50 ns."""
    stop = len(settles) * (sleep + awake)
    time = np.arange(0, stop, STEP)
    pd = np.zeros_like(time)
    source = tone(time, 0.1)
    reference = tone(time, 0.098)
    wake = reference.copy()
    cm_ref = np.full_like(time, 0.9)
    cm_wake = cm_ref.copy()
    for index, (settle, peak) in enumerate(zip(settles, cm_peaks)):
        start = index * (sleep + awake)
        fall = start + sleep
        pd[(time >= start) & (time < fall)] = 1.8
        wake[(time >= fall) & (time < fall + settle)] *= 0.5
        cm_wake[(time >= fall) & (time < fall + 50e-9)] = peak
    return time, pd, wake, reference, cm_wake, cm_ref, source


def test_duty_wakes_read_each_wake():
    wakes = duty_wakes(*duty_record([0.8e-6, 1.3e-6], [1.0, 1.1]), F0)
    assert [fall for fall, _, _ in wakes] == pytest.approx([0.5e-6, 7.5e-6], abs=STEP)
    assert [settle for _, settle, _ in wakes] == pytest.approx([0.8e-6, 1.3e-6], abs=2 * STEP)
    assert [peak for _, _, peak in wakes] == pytest.approx([1.0, 1.1])


def test_duty_worst_is_the_larger_in_either_order():
    for settles, peaks in (([0.6e-6, 1.4e-6], [1.15, 0.95]), ([1.4e-6, 0.6e-6], [0.95, 1.15])):
        wakes = duty_wakes(*duty_record(settles, peaks), F0)
        assert max(settle for _, settle, _ in wakes) == pytest.approx(1.4e-6, abs=2 * STEP)
        assert max(peak for _, _, peak in wakes) == pytest.approx(1.15)


def test_duty_without_a_wake_fails():
    time, pd, wake, reference, cm_wake, cm_ref, source = duty_record([0.8e-6], [1.0])
    with pytest.raises(MeasureError):
        duty_wakes(time, np.full_like(time, 1.8), wake, reference, cm_wake, cm_ref, source, F0)


def test_duty_with_a_short_awake_stretch_fails():
    with pytest.raises(MeasureError):
        duty_wakes(*duty_record([0.8e-6, 0.8e-6], [1.0, 1.0], awake=4e-6), F0)


def test_reader_reads_named_columns(tmp_path):
    path = tmp_path / "rec.txt"
    write_wrdata(path, {"time": np.arange(4.0), "a": np.arange(4.0) * 2})
    assert list(read_wrdata(path, ["a"])["a"]) == [0, 2, 4, 6]


def test_reader_refuses_garbled_and_missing_input(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time a\n0 1\n1 x\n2 3\n")
    with pytest.raises(MeasureError):
        read_wrdata(garbled, ["a"])
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["a"])
    short = tmp_path / "short.txt"
    write_wrdata(short, {"time": np.arange(4.0), "a": np.arange(4.0)})
    with pytest.raises(MeasureError):
        read_wrdata(short, ["b"])


# post scripts

def run_post(bench, folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "post.py"), bench, "--dir", str(folder)],
                          capture_output=True, text=True)


def test_post_hd3_prints_figures(tmp_path):
    time = np.arange(0, 10e-6 + STEP / 2, STEP)
    write_wrdata(tmp_path / "hd3.txt", {"time": time, "vout": tone(time, 0.099, 0.099e-3),
                                        "vsource": tone(time, 0.1)})
    result = run_post("hd3", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.split("\n") if " = " in line)
    assert float(figures["hd3_dbc"]) == pytest.approx(-60.0, abs=0.01)
    assert float(figures["gain_db"]) == pytest.approx(20 * math.log10(0.99), abs=0.001)


def test_post_hd3_of_a_dead_filter_gives_no_figure(tmp_path):
    time = np.arange(0, 10e-6 + STEP / 2, STEP)
    write_wrdata(tmp_path / "hd3.txt", {"time": time, "vout": tone(time, 1e-4, 1e-6), "vsource": tone(time, 0.1)})
    result = run_post("hd3", tmp_path)
    assert result.returncode != 0
    assert "hd3_dbc" not in result.stdout


def test_post_hd3_without_record_fails(tmp_path):
    assert run_post("hd3", tmp_path).returncode != 0


def startup_record(folder, live, settle, ramp_value, dead=False, overshoot=1.0, rdy_at=None, rdy_vdd=1.2):
    time = np.arange(0, 23e-6, 5e-9)
    pd = np.where(time < 0.5e-6, 1.8, 0.0)
    current = np.where(time < 0.5e-6 + settle, 0.0, live)
    current[(time >= 0.5e-6 + settle) & (time < 0.5e-6 + settle + 50e-9)] = overshoot * live
    if dead:
        current = np.full_like(time, 1e-12)
    ramp = np.where(time < 21e-6, 0.0, ramp_value)
    vdd_ramp = np.minimum(time / 20e-6, 1.0) * 1.8
    rdy_pd = np.zeros_like(time) if rdy_at is None else np.where(time < 0.5e-6 + rdy_at, 0.0, 1.8)
    rdy_ramp = np.zeros_like(time) if rdy_at is None else np.where(vdd_ramp < rdy_vdd, 0.0, vdd_ramp)
    write_wrdata(folder / "startup.txt", {"time": time, "pd": pd, "iref_pd": current, "iref_ramp": ramp,
                                          "iref_live": np.full_like(time, live), "vdd_ramp": vdd_ramp,
                                          "rdy_pd": rdy_pd, "rdy_ramp": rdy_ramp})


def test_post_startup_reads_settling_and_ramp(tmp_path):
    startup_record(tmp_path, 40e-6, 0.42e-6, 39.6e-6)
    result = run_post("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.split("\n") if " = " in line)
    assert float(figures["t_start_us"]) == pytest.approx(0.42, abs=0.006)
    assert float(figures["ramp_ratio"]) == pytest.approx(0.99, abs=1e-4)
    assert float(figures["peak_over_live"]) == pytest.approx(1.0, abs=1e-3)


def test_post_startup_reads_the_overshoot(tmp_path):
    startup_record(tmp_path, 40e-6, 0.1e-6, 40e-6, overshoot=3.0)
    result = run_post("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.split("\n") if " = " in line)
    assert float(figures["peak_over_live"]) == pytest.approx(3.0, rel=1e-3)
    assert float(figures["iref_peak_ua"]) == pytest.approx(120.0, rel=1e-3)
    assert float(figures["t_start_us"]) == pytest.approx(0.15, abs=0.006)


def test_post_startup_of_a_dead_reference_fails_both_rows(tmp_path):
    startup_record(tmp_path, 40e-6, 0.0, 0.0, dead=True)
    result = run_post("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.split("\n") if " = " in line)
    assert float(figures["t_start_us"]) == pytest.approx(22.5, abs=0.01)
    assert float(figures["ramp_ratio"]) < 0.01


def test_post_startup_reads_the_reference_at_rdy(tmp_path):
    # rdy inside the 50 ns overshoot of 1.2 times live, then after it
    startup_record(tmp_path, 40e-6, 0.3e-6, 40e-6, overshoot=1.2, rdy_at=0.32e-6, rdy_vdd=1.1)
    result = run_post("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.split("\n") if " = " in line)
    assert float(figures["rdy_bias_pct"]) == pytest.approx(20.0, abs=0.01)
    assert float(figures["t_rdy_us"]) == pytest.approx(0.32, abs=0.006)
    assert float(figures["vdd_rdy_v"]) == pytest.approx(1.1, abs=0.01)

    startup_record(tmp_path, 40e-6, 0.3e-6, 40e-6, overshoot=1.2, rdy_at=0.4e-6)
    figures = dict(line.split(" = ") for line in run_post("startup", tmp_path).stdout.split("\n") if " = " in line)
    assert float(figures["rdy_bias_pct"]) == pytest.approx(0.0, abs=0.01)


def test_post_startup_gives_no_rdy_figures_when_rdy_stays_low(tmp_path):
    startup_record(tmp_path, 40e-6, 0.42e-6, 39.6e-6)
    result = run_post("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "t_start_us" in result.stdout
    assert "rdy_bias_pct" not in result.stdout and "vdd_rdy_v" not in result.stdout


def test_post_startup_refuses_a_rdy_that_falls_again(tmp_path):
    startup_record(tmp_path, 40e-6, 0.3e-6, 40e-6, rdy_at=0.1e-6)
    data = np.loadtxt(tmp_path / "startup.txt", skiprows=1)
    data[(data[:, 0] > 0.65e-6) & (data[:, 0] < 0.7e-6), 6] = 0.0
    np.savetxt(tmp_path / "startup.txt", data, header=open(tmp_path / "startup.txt").readline().strip(),
               comments="")
    result = run_post("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "rdy_bias_pct" not in result.stdout and "falls again" in result.stderr


def test_last_rise_takes_the_edge_after_an_early_glitch():
    time = np.linspace(0, 10e-6, 2001)
    supply = np.minimum(time / 5e-6, 1.0) * 1.8
    rdy = np.where((time > 1e-6) & (time < 1.5e-6), supply, 0.0)
    rdy = np.where(time > 3e-6, supply, rdy)
    assert last_rise(time, rdy, supply, 0.0) == pytest.approx(3e-6, abs=1e-8)
    assert np.interp(last_rise(time, rdy, supply, 0.0), time, supply) == pytest.approx(1.08, abs=0.01)


def test_last_rise_refuses_a_signal_that_ends_low_or_a_short_supply():
    time = np.linspace(0, 10e-6, 2001)
    supply = np.full_like(time, 1.8)
    rdy = np.where((time > 1e-6) & (time < 9e-6), 1.8, 0.0)
    with pytest.raises(MeasureError):
        last_rise(time, rdy, supply, 0.0)
    with pytest.raises(MeasureError):
        last_rise(time, np.full_like(time, 1.8), supply[:-1], 0.0)


def test_centred_mean_flattens_a_short_spike_but_keeps_a_step():
    time = np.arange(0, 100e-9, 0.05e-9)
    signal = np.where(time < 50e-9, 0.0, 1.0)
    signal[(time >= 20e-9) & (time < 20.3e-9)] = 2.0
    centres, mean = centred_mean(time, signal, 2e-9)
    assert np.max(mean[centres < 40e-9]) == pytest.approx(0.3, abs=0.03)
    assert np.interp(50e-9, centres, mean) == pytest.approx(0.5, abs=0.03)
    with pytest.raises(MeasureError):
        centred_mean(time[:10], signal[:10], 2e-9)


def test_post_startup_refuses_a_dead_live_value(tmp_path):
    startup_record(tmp_path, 1e-9, 0.0, 1e-9)
    assert run_post("startup", tmp_path).returncode != 0


# common-mode kicks

from measure import kick_settling, pulse_intervals  # noqa: E402

KICK_STEP = 2e-9


def settling_record(taus, amplitudes, window=4e-6, start=1e-6):
    """One kick per window, each followed by an exponential decay of the given time constant."""
    time = np.arange(0, start + window * len(taus) + KICK_STEP / 2, KICK_STEP)
    trace = np.full(time.size, 0.9)
    kick = np.zeros(time.size)
    ends = []
    for index, (tau, amplitude) in enumerate(zip(taus, amplitudes)):
        begin = start + index * window
        end = begin + 10e-9
        kick[(time >= begin) & (time < end)] = 1.0
        after = (time >= end) & (time < begin + window)
        trace[after] += amplitude * np.exp(-(time[after] - end) / tau)
        ends.append((end, begin + window))
    return time, trace, kick, ends


def test_kick_settling_of_known_exponential():
    time, trace, _, ends = settling_record([0.1e-6], [0.3])
    settle, excursion = kick_settling(time, {"cm": trace}, *ends[0])
    assert settle == pytest.approx(0.1e-6 * math.log(0.3 / 1e-3), rel=1e-3)
    assert excursion == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("order", [(0.1e-6, 0.2e-6), (0.2e-6, 0.1e-6)])
def test_kick_settling_takes_the_slower_trace(order):
    time, fast, _, ends = settling_record([order[0]], [0.03])
    _, slow, _, _ = settling_record([order[1]], [0.03])
    settle, _ = kick_settling(time, {"a": fast, "b": slow}, *ends[0])
    assert settle == pytest.approx(0.2e-6 * math.log(0.03 / 1e-3), rel=1e-3)


def test_kick_that_never_settles_gives_the_whole_window():
    time, trace, _, ends = settling_record([0.1e-6], [0.3])
    kick_end, window_end = ends[0]
    ringing = (time > kick_end) & (time <= window_end)
    trace[ringing] += 5e-3 * np.sin(2 * math.pi * 1e6 * time[ringing])
    settle, _ = kick_settling(time, {"cm": trace}, kick_end, window_end)
    assert settle == pytest.approx(window_end - kick_end)


def test_pulse_intervals_finds_each_kick():
    time, _, kick, ends = settling_record([0.1e-6, 0.1e-6], [0.3, 0.03])
    kick[time >= 5e-6] *= 0.1
    found = pulse_intervals(time, kick)
    assert len(found) == 2
    assert found[0][1] == pytest.approx(ends[0][0], abs=KICK_STEP)


def test_pulse_at_the_edge_of_the_record_fails():
    time = np.arange(0, 1e-6, KICK_STEP)
    with pytest.raises(MeasureError):
        pulse_intervals(time, np.ones(time.size))


def test_kick_window_past_the_record_fails():
    time, trace, _, ends = settling_record([0.1e-6], [0.3])
    with pytest.raises(MeasureError):
        kick_settling(time, {"cm": trace}, ends[0][0], time[-1] + 1e-6)


def test_post_kick_fails_on_missing_and_garbled_records(tmp_path):
    assert run_post("kick", tmp_path).returncode != 0
    (tmp_path / "cm_kick.txt").write_text("time kick_n1 kick_n2 cm_out cm_n1\n0 0 0 0.9 0.9\n1e-9 0 0 nan 0.9\n")
    assert run_post("kick", tmp_path).returncode != 0


def test_post_kick_names_each_kick_and_the_worst(tmp_path):
    time, trace, kick, _ = settling_record([0.1e-6, 0.3e-6, 0.05e-6, 0.2e-6], [0.03, 0.3, 0.03, 0.3])
    scale = np.ones(time.size)
    scale[(time > 0.5e-6) & (time < 1.5e-6)] = 0.1
    scale[(time > 8.5e-6) & (time < 9.5e-6)] = 0.1
    kick_n1 = np.where(time < 9e-6, kick * scale, 0.0)
    kick_n2 = np.where(time >= 9e-6, kick * scale, 0.0)
    write_wrdata(tmp_path / "cm_kick.txt", {"time": time, "kick_n1": kick_n1, "kick_n2": kick_n2,
                                             "cm_out": trace, "cm_n1": trace, "cm_n2": trace,
                                             "rdy": np.full(time.size, 1.8)})
    result = run_post("kick", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["t_settle_n1_large_us"]) == pytest.approx(0.3 * math.log(0.3 / 1e-3), rel=1e-3)
    assert float(figures["t_settle_us"]) == pytest.approx(0.3 * math.log(0.3 / 1e-3), rel=1e-3)
    assert float(figures["excursion_max_mv"]) == pytest.approx(300, rel=1e-3)


def wake_columns(time, pd, wake, reference, cm_wake, cm_ref, source, ready=1.0e-6):
    rdy = np.where(time < ready, 0.0, 1.8)
    early = time < ready + 20e-9
    return {"time": time, "pd": pd, "vd_wake": wake, "vd_ref": reference, "cm_wake": cm_wake, "cm_ref": cm_ref,
            "vsource": source, "rdy": rdy, "n1cm": np.where(early, 0.85, 0.9), "n2cm": np.where(early, 0.86, 1.1),
            "iin": np.zeros_like(time), "vref": np.where(early, 0.88, 0.9), "vref_ref": np.full(time.size, 0.9),
            "n1cm_ref": np.full(time.size, 0.9), "n2cm_ref": np.full(time.size, 1.1),
            "cmc1": np.where(early, 1.03, 1.0), "cmc1_ref": np.full(time.size, 1.0),
            "cmc2": np.where(early, 0.93, 1.0), "cmc2_ref": np.full(time.size, 1.0)}


def wake_figures(tmp_path, columns):
    write_wrdata(tmp_path / "wake.txt", columns)
    result = run_post("wake", tmp_path)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.split("\n") if " = " in line)}


def test_post_wake_reads_the_peak_and_the_levels_at_rdy(tmp_path):
    time, pd, wake, reference, cm_wake, cm_ref, source = wake_record(0.9e-6, 0.2e-6)
    cm_wake[(time > 1.2e-6) & (time < 1.25e-6)] = 1.1
    figures = wake_figures(tmp_path, wake_columns(time, pd, wake, reference, cm_wake, cm_ref, source))
    assert figures["t_wake_us"] == pytest.approx(0.9, abs=0.002)
    assert figures["cm_peak_v"] == pytest.approx(1.1)
    assert figures["t_rdy_us"] == pytest.approx(0.5, abs=0.002)
    assert figures["n2_at_rdy_v"] == pytest.approx(0.98, abs=0.12)


def test_post_wake_reads_the_errors_at_rdy_with_their_signs(tmp_path):
    time, pd, wake, reference, cm_wake, cm_ref, source = wake_record(0.9e-6, 0.2e-6)
    figures = wake_figures(tmp_path, wake_columns(time, pd, wake, reference, cm_wake, cm_ref, source))
    assert figures["vref_rdy_mv"] == pytest.approx(-20, abs=0.01)
    assert figures["n1_rdy_mv"] == pytest.approx(-50, abs=0.01)
    assert figures["n2_rdy_mv"] == pytest.approx(-240, abs=0.01)
    assert figures["cmc1_rdy_mv"] == pytest.approx(30, abs=0.01)
    assert figures["cmc2_rdy_mv"] == pytest.approx(-70, abs=0.01)
    assert figures["cmc_rdy_mv"] == pytest.approx(70, abs=0.01)


def test_post_wake_reads_the_dip_after_rdy_and_the_input_current(tmp_path):
    time, pd, wake, reference, cm_wake, cm_ref, source = wake_record(0.9e-6, 0.2e-6)
    cm_wake[(time > 0.7e-6) & (time < 0.75e-6)] = 0.6
    cm_wake[(time > 1.2e-6) & (time < 1.25e-6)] = 0.8
    columns = wake_columns(time, pd, wake, reference, cm_wake, cm_ref, source)
    columns["iin"] = np.where((time > 0.6e-6) & (time < 0.7e-6), -40e-6, 0.0)
    columns["iin"][time > 1.5e-6] = 90e-6
    figures = wake_figures(tmp_path, columns)
    assert figures["cm_min_v"] == pytest.approx(0.8)
    assert figures["hold_input_ua"] == pytest.approx(40, rel=1e-3)


def test_post_wake_without_the_settled_levels_fails(tmp_path):
    time, pd, wake, reference, cm_wake, cm_ref, source = wake_record(0.9e-6, 0.2e-6)
    columns = wake_columns(time, pd, wake, reference, cm_wake, cm_ref, source)
    del columns["cmc2_ref"]
    write_wrdata(tmp_path / "wake.txt", columns)
    assert run_post("wake", tmp_path).returncode != 0


def test_post_wake_without_rdy_fails(tmp_path):
    time, pd, wake, reference, cm_wake, cm_ref, source = wake_record(0.9e-6, 0.2e-6)
    columns = wake_columns(time, pd, wake, reference, cm_wake, cm_ref, source)
    columns["rdy"] = np.zeros_like(time)
    write_wrdata(tmp_path / "wake.txt", columns)
    assert run_post("wake", tmp_path).returncode != 0


def test_post_duty_prints_each_wake_and_the_worst(tmp_path):
    time, pd, wake, reference, cm_wake, cm_ref, source = duty_record([0.7e-6, 1.2e-6, 0.9e-6], [1.0, 0.95, 1.05])
    write_wrdata(tmp_path / "duty.txt", {"time": time, "pd": pd, "vd_wake": wake, "vd_ref": reference,
                                         "cm_wake": cm_wake, "cm_ref": cm_ref, "vsource": source})
    result = run_post("duty", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.split("\n") if " = " in line)
    assert float(figures["t_wake1_us"]) == pytest.approx(1.2, abs=0.002)
    assert float(figures["t_wake_worst_us"]) == pytest.approx(1.2, abs=0.002)
    assert float(figures["cm_peak_worst_v"]) == pytest.approx(1.05)


def test_post_duty_without_record_fails(tmp_path):
    assert run_post("duty", tmp_path).returncode != 0


def test_post_kick_with_rdy_low_gives_no_figure(tmp_path):
    time, trace, kick, _ = settling_record([0.1e-6, 0.3e-6, 0.05e-6, 0.2e-6], [0.03, 0.3, 0.03, 0.3])
    kick_n1 = np.where(time < 9e-6, kick, 0.0)
    kick_n2 = np.where(time >= 9e-6, kick, 0.0)
    rdy = np.where(time < 5e-6, 1.8, 0.0)
    write_wrdata(tmp_path / "cm_kick.txt", {"time": time, "kick_n1": kick_n1, "kick_n2": kick_n2,
                                             "cm_out": trace, "cm_n1": trace, "cm_n2": trace, "rdy": rdy})
    result = run_post("kick", tmp_path)
    assert result.returncode != 0
    assert "rdy is low" in result.stderr
