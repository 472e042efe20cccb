"""Waveform measures for the gmc_lpf2 benches: ngspice wrdata reader, coherent harmonics, settling times."""

import math

import numpy as np


class MeasureError(Exception):
    """A record that cannot give a trustworthy figure."""


def read_wrdata(path, columns):
    """Read a file written by ngspice `wrdata` with wr_singlescale and wr_vecnames set.

    Comment lines (#) may stand ahead of the header. Returns a dict from each requested column name to a
    float array; the first column is the scale (time, frequency or the swept source).
    """
    try:
        with open(path) as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, start=1) if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    while lines and lines[0][1][0].startswith("#"):
        lines.pop(0)
    if len(lines) < 3:
        raise MeasureError(f"{path} holds {len(lines)} lines, too few for a record")

    header = lines[0][1]
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, the header {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}: unparsed line {number} ({error})") from error
    rows = np.array(rows)
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: non-finite values")

    data = {}
    for name in columns:
        if name not in header:
            raise MeasureError(f"{path}: no column {name!r} in {header}")
        data[name] = rows[:, header.index(name)]
    return data


def _record(time, signal, least):
    """Both columns as float arrays, after checking that they pair up and that time increases."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < least or time.size != signal.size:
        raise MeasureError("record too short or columns of unequal length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    return time, signal


def harmonics(time, signal, frequency, periods, count=5):
    """Amplitudes of the first `count` harmonics over the last `periods` whole periods.

    The record is resampled onto exactly periodic points (2000 a period) so the DFT bins fall on the
    harmonics, which avoids window leakage. Returns an array, index k holding harmonic k (index 0 is DC).
    """
    time, signal = _record(time, signal, 16)

    period = 1.0 / frequency
    span = periods * period
    start = time[-1] - span
    if start < time[0] - 1e-15:
        raise MeasureError(f"record of {time[-1] - time[0]:.3e} s is shorter than {periods} periods")
    step = np.median(np.diff(time[time >= start]))
    if step > period / 20:
        raise MeasureError(f"time step {step:.3e} s is too coarse for {frequency:.3e} Hz")

    points = 2000 * periods
    grid = start + np.arange(points) * (span / points)
    samples = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(samples) / points
    amplitudes = np.abs(spectrum[[k * periods for k in range(count + 1)]]) * 2.0
    amplitudes[0] /= 2.0
    return amplitudes


def hd3_dbc(amplitudes):
    """Third harmonic over the fundamental, in dBc."""
    if amplitudes[1] <= 0:
        raise MeasureError("no fundamental")
    ratio = max(amplitudes[3], 1e-12 * amplitudes[1]) / amplitudes[1]
    return 20.0 * math.log10(ratio)


def last_time_outside(time, error, band, start):
    """Last time at or after `start` at which abs(error) exceeds `band`, measured from `start`.

    Returns 0.0 when the error stays inside the band from `start` on. Crossings are placed by linear
    interpolation between the two samples around the last exit from the band.
    """
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(error, dtype=float))
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError("no samples after the start time")
    time, error = time[keep], error[keep]

    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == error.size - 1:
        return time[-1] - start
    t0, t1 = time[last], time[last + 1]
    e0, e1 = error[last], error[last + 1]
    crossing = t0 + (t1 - t0) * (e0 - band) / (e0 - e1)
    return crossing - start


def window_mean_peak(time, signal, start, width):
    """Largest mean of `signal` over any window of `width` that begins at or after `start`.

    The mean comes from the running integral, so a spike much shorter than the window counts only with
    its charge. Used for the supply current of the bias on a wake, where the PD inverter's edge would
    otherwise read as the reference's overshoot.
    """
    time, signal = _record(time, signal, 2)
    if time[-1] - start < width:
        raise MeasureError(f"record ends before one window of {width:.3e} s after {start:.3e} s")

    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (signal[1:] + signal[:-1]))])
    ends = np.union1d(time[time >= start + width], time[time >= start] + width)
    ends = ends[ends <= time[-1]]
    means = (np.interp(ends, time, charge) - np.interp(ends - width, time, charge)) / width
    return float(np.max(means))


def centred_mean(time, signal, width):
    """Mean of `signal` over a window of `width` centred on each sample and each window edge.

    Returns the times and the means, where a full window fits. Used to keep sub-nanosecond edges of logic that shares the
    supply out of a settling measure.
    """
    time, signal = _record(time, signal, 2)
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (signal[1:] + signal[:-1]))])
    centres = np.union1d(time, np.concatenate([time - width / 2, time + width / 2]))
    centres = centres[(centres >= time[0] + width / 2) & (centres <= time[-1] - width / 2)]
    if centres.size < 2:
        raise MeasureError(f"record shorter than one window of {width:.3e} s")
    return centres, (np.interp(centres + width / 2, time, charge) - np.interp(centres - width / 2, time, charge)) / width


def falling_edge(time, signal, threshold):
    """Time of the first falling crossing of `threshold`."""
    signal = np.asarray(signal, dtype=float)
    above = signal > threshold
    edges = np.nonzero(above[:-1] & ~above[1:])[0]
    if edges.size == 0:
        raise MeasureError("no falling edge")
    k = edges[0]
    t0, t1 = time[k], time[k + 1]
    return t0 + (t1 - t0) * (signal[k] - threshold) / (signal[k] - signal[k + 1])


def crossings(time, signal, threshold):
    """Times of every rising and every falling crossing of `threshold`, as two arrays."""
    time, signal = _record(time, signal, 2)
    above = signal > threshold
    changes = np.nonzero(above[:-1] != above[1:])[0]
    t0, t1 = time[changes], time[changes + 1]
    s0, s1 = signal[changes], signal[changes + 1]
    at = t0 + (t1 - t0) * (s0 - threshold) / (s0 - s1)
    rising = above[changes + 1]
    return at[rising], at[~rising]


def rising_edge(time, signal, threshold, after):
    """Time of the first rising crossing of `threshold` at or after `after`."""
    rising, _ = crossings(time, signal, threshold)
    rising = rising[rising >= after]
    if rising.size == 0:
        raise MeasureError(f"no rising edge after {after:.3e} s")
    return float(rising[0])


def last_rise(time, signal, supply, after, fraction=0.5):
    """Time of the last rising crossing of `fraction` of the supply at or after `after`.

    The supply may move (a ramp), so the threshold moves with it. The signal must end above it, so a
    logic output that never rises, or falls again, gives no time.
    """
    time, signal = _record(time, signal, 2)
    supply = np.asarray(supply, dtype=float)
    if supply.size != time.size:
        raise MeasureError("supply and signal of unequal length")
    margin = signal - fraction * supply
    if margin[-1] <= 0:
        raise MeasureError("signal ends low")
    rising, _ = crossings(time, margin, 0.0)
    rising = rising[rising >= after]
    if rising.size == 0:
        raise MeasureError(f"no rising edge after {after:.3e} s")
    return float(rising[-1])


def wake_time(time, pd, vd_wake, vd_ref, cm_wake, cm_ref, vd_source, frequency,
              gain_band=0.056, cm_band=0.010, least_run=6e-6, tail=1e-6):
    """Wake-up time after PD falls, against a reference run held awake with the same input.

    The wake-up ends at the last time the differential output differs from the reference by more than
    `gain_band` of the reference amplitude, or the common mode by more than `cm_band`. The run must last
    `least_run` after PD falls, its last `tail` must be inside both bands, and the reference must carry
    the tone at a plausible gain, so that a dead or stuck filter gives no figure.
    """
    time = np.asarray(time, dtype=float)
    fall = falling_edge(time, pd, 0.5 * (np.max(pd) + np.min(pd)))
    if time[-1] - fall < least_run - 1e-12:
        raise MeasureError(f"run ends {time[-1] - fall:.3e} s after PD falls, under {least_run:.1e} s")

    periods = max(1, int(round(tail * frequency)))
    reference = harmonics(time, vd_ref, frequency, periods, count=1)[1]
    source = harmonics(time, vd_source, frequency, periods, count=1)[1]
    if source <= 0 or not 0.5 < reference / source < 2.0:
        raise MeasureError(f"reference amplitude {reference:.3e} V against a source of {source:.3e} V")

    band = gain_band * reference
    difference = np.asarray(vd_wake) - np.asarray(vd_ref)
    common = np.asarray(cm_wake) - np.asarray(cm_ref)
    late = time >= time[-1] - tail
    if np.any(np.abs(difference[late]) > band) or np.any(np.abs(common[late]) > cm_band):
        raise MeasureError("output still outside its band in the last part of the run")

    return max(last_time_outside(time, difference, band, fall),
               last_time_outside(time, common, cm_band, fall))


def pulse_intervals(time, signal, fraction=0.01):
    """Start and end times of each pulse, where abs(signal) exceeds `fraction` of its largest value."""
    time, signal = _record(time, signal, 3)
    peak = np.max(np.abs(signal))
    if not peak > 0:
        return []
    above = np.abs(signal) > fraction * peak
    edges = np.diff(above.astype(int))
    starts = list(np.nonzero(edges == 1)[0] + 1)
    ends = list(np.nonzero(edges == -1)[0] + 1)
    if above[0] or above[-1]:
        raise MeasureError("a pulse runs into the edge of the record")
    return [(time[s], time[e]) for s, e in zip(starts, ends)]


def kick_settling(time, traces, kick_end, window_end, band=1e-3, tail=0.5e-6):
    """Settling time after one kick and the largest excursion, over several traces.

    Each trace's final level is its mean over the last `tail` of the window. The settling time is the
    last time any trace lies more than `band` from its final level, counted from `kick_end`. A trace
    that still moves by more than `band` within that tail has not settled, and the whole window is
    returned, which fails any row shorter than the window.
    """
    time = np.asarray(time, dtype=float)
    if window_end - kick_end <= tail or window_end > time[-1] + 1e-15:
        raise MeasureError("settling window shorter than its tail or past the end of the record")
    inside = (time >= kick_end) & (time <= window_end)
    late = inside & (time >= window_end - tail)
    if np.count_nonzero(late) < 3:
        raise MeasureError("too few samples in the tail of the settling window")

    settle = 0.0
    excursion = 0.0
    for name, trace in traces.items():
        time_in, trace_in = _record(time[inside], np.asarray(trace, dtype=float)[inside], 3)
        final = np.mean(np.asarray(trace, dtype=float)[late])
        error = trace_in - final
        excursion = max(excursion, float(np.max(np.abs(error))))
        if np.any(np.abs(error[time_in >= window_end - tail]) > band):
            settle = window_end - kick_end
            continue
        settle = max(settle, last_time_outside(time_in, error, band, kick_end))
    return settle, excursion


def duty_wakes(time, pd, vd_wake, vd_ref, cm_wake, cm_ref, vd_source, frequency):
    """Every wake of a record in which PD toggles, each judged by `wake_time`.

    A wake runs from the PD rise before it (or the start of the record) to the next PD rise (or the
    end), so each one must last `wake_time`'s least run. Returns one (fall, wake time, peak output
    common mode after the fall) for each falling edge of PD, in time order.
    """
    time = np.asarray(time, dtype=float)
    pd = np.asarray(pd, dtype=float)
    cm_wake = np.asarray(cm_wake, dtype=float)
    rises, falls = crossings(time, pd, 0.5 * (np.max(pd) + np.min(pd)))
    if falls.size == 0:
        raise MeasureError("PD never falls")

    wakes = []
    for fall in falls:
        before = rises[rises < fall]
        after = rises[rises > fall]
        start = before[-1] if before.size else time[0]
        end = after[0] if after.size else time[-1]
        keep = (time >= start) & (time <= end)
        settle = wake_time(time[keep], pd[keep], np.asarray(vd_wake)[keep], np.asarray(vd_ref)[keep],
                           cm_wake[keep], np.asarray(cm_ref)[keep], np.asarray(vd_source)[keep], frequency)
        peak = float(np.max(cm_wake[keep & (time >= fall)]))
        wakes.append((float(fall), settle, peak))
    return wakes


def value_at(time, signal, at):
    """Value of `signal` at time `at`, by linear interpolation inside the record."""
    time, signal = _record(time, signal, 2)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:.3e} s lies outside the record")
    return float(np.interp(at, time, signal))


def window_min(time, signal, start, end):
    """Lowest value of `signal` from `start` to `end`, both ends interpolated."""
    time, signal = _record(time, signal, 2)
    if end < start or start < time[0] or end > time[-1]:
        raise MeasureError(f"window {start:.3e} to {end:.3e} s is empty or outside the record")
    inside = signal[(time > start) & (time < end)]
    ends = np.interp([start, end], time, signal)
    return float(np.min(np.concatenate([ends, inside])))


def window_mean_largest(time, signal, start, end, width):
    """Largest magnitude of the mean of `signal` over any window of `width` within `start` to `end`.

    As in `window_mean_peak`, the mean comes from the running integral, so a short spike counts only
    with its charge.
    """
    time, signal = _record(time, signal, 2)
    if end - start < width or start < time[0] or end > time[-1]:
        raise MeasureError(f"no window of {width:.3e} s fits between {start:.3e} and {end:.3e} s")

    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (signal[1:] + signal[:-1]))])
    ends = np.concatenate([[start + width, end], time[(time >= start + width) & (time <= end)],
                           time[(time >= start) & (time <= end - width)] + width])
    means = (np.interp(ends, time, charge) - np.interp(ends - width, time, charge)) / width
    return float(np.max(np.abs(means)))


def larger_magnitude(first, second):
    """The larger of two magnitudes."""
    values = np.array([first, second], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    return float(np.max(np.abs(values)))
