"""Waveform measurements for the cuechop benches."""

import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(header) < 2 or not rows:
        raise MeasureError(f"{path}: no header or no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape} does not fit {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    return {name: data[:, index] for index, name in enumerate(header)}


def window_mean(time, value, start, stop):
    """Time-weighted mean of a piecewise-linear waveform over [start, stop]."""
    if not stop > start:
        raise MeasureError(f"empty window {start}..{stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start}..{stop} outside {time[0]}..{time[-1]}")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    return float(np.trapezoid(samples, points) / (stop - start))


def first_rise(time, value, level, after):
    """Time of the first rising crossing of level after a given time."""
    mask = time >= after
    t, v = time[mask], value[mask]
    above = v >= level
    for index in range(1, len(v)):
        if not above[index - 1] and above[index]:
            fraction = (level - v[index - 1]) / (v[index] - v[index - 1])
            return float(t[index - 1] + fraction * (t[index] - t[index - 1]))
    raise MeasureError(f"no rising crossing of {level} after {after}")


def settle_time(time, value, start, final, tolerance=0.01):
    """Time from start until value last leaves the band final*(1 +- tolerance).

    The band is relative to the final value, so a final value of zero is an
    error. A waveform still outside the band at its end has not settled.
    """
    if final == 0 or not math.isfinite(final):
        raise MeasureError(f"final value {final} gives no band")
    band = abs(final) * tolerance
    mask = time >= start
    t, v = time[mask], value[mask]
    if t.size < 2:
        raise MeasureError("no samples after start")
    outside = np.abs(v - final) > band
    if outside[-1]:
        raise MeasureError("still outside the band at the end")
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])

    # Interpolate the band edge between the last sample outside and the next.
    edge = final + band if v[last] > final else final - band
    fraction = (edge - v[last]) / (v[last + 1] - v[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def high_windows(time, value, level):
    """(start, stop) of every stretch where value is at or above level, edges interpolated."""
    above = value >= level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    crossings = []
    for index in edges:
        fraction = (level - value[index]) / (value[index + 1] - value[index])
        crossings.append(float(time[index] + fraction * (time[index + 1] - time[index])))
    starts = ([float(time[0])] if above[0] else []) + [t for t, i in zip(crossings, edges) if not above[i]]
    stops = [t for t, i in zip(crossings, edges) if above[i]] + ([float(time[-1])] if above[-1] else [])
    return list(zip(starts, stops))


def code_at_end(bits, level):
    """Binary code of logic waveforms, least significant first, at their last sample."""
    if not bits:
        raise MeasureError("no bits")
    return sum(1 << index for index, bit in enumerate(bits) if bit[-1] >= level)


def span(time, value, start, stop):
    """Largest minus smallest value over [start, stop]."""
    if not stop > start:
        raise MeasureError(f"empty window {start}..{stop}")
    inside = (time >= start) & (time <= stop)
    samples = np.concatenate((np.interp([start, stop], time, value), value[inside]))
    return float(samples.max() - samples.min())


def droop(time, value, windows):
    """Largest change of |value| across a window, against its value at the window's start."""
    if not windows:
        raise MeasureError("no windows")
    worst = 0.0
    for start, stop in windows:
        first, last = np.abs(np.interp([start, stop], time, value))
        if first == 0:
            raise MeasureError(f"zero level at {start}")
        change = (last - first) / first
        worst = change if abs(change) > abs(worst) else worst
    return worst


def report(figures, stream=sys.stdout):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}", file=stream)
