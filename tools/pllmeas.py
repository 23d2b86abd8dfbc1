"""Waveform measurements for the PLL benches: edges, windows, lock time, duty, t90, phase margin."""

import math
import os
import re

import numpy as np


class MeasureError(Exception):
    pass


# waveform files

def read_table(path):
    """A wrdata file with vector names, whatever its first column is."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    return {name: data[:, column] for column, name in enumerate(header)}


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    table = read_table(path)
    if next(iter(table)) not in ("time", "frequency"):
        raise MeasureError(f"{path}: first column is neither time nor frequency")
    return table


def read_raw(path):
    """Read an ngspice binary or ASCII raw file holding one real analysis."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, "rb") as handle:
        blob = handle.read()
    names = []
    points = variables = None
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: header ends without data")
        line = blob[position:end].decode("latin-1")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags" and "complex" in value:
            raise MeasureError(f"{path}: complex data is not read here")
        if key == "no. variables":
            variables = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            if variables is None:
                raise MeasureError(f"{path}: variables listed before their count")
            for _ in range(variables):
                end = blob.find(b"\n", position)
                fields = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise MeasureError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            binary = key == "binary"
            break
    if not names or points is None:
        raise MeasureError(f"{path}: header lacks variables or points")
    if binary:
        count = points * len(names)
        if len(blob) - position < 8 * count:
            raise MeasureError(f"{path}: data cut short")
        data = np.frombuffer(blob, dtype="<f8", count=count, offset=position)
        data = data.reshape(points, len(names))
    else:
        tokens = blob[position:].decode("latin-1").split()
        numbers = [token for index, token in enumerate(tokens) if index % (len(names) + 1) != 0]
        if len(numbers) < points * len(names):
            raise MeasureError(f"{path}: data cut short")
        data = np.array([float(number) for number in numbers[: points * len(names)]])
        data = data.reshape(points, len(names))
    return {name: data[:, column].copy() for column, name in enumerate(names)}


def column(waves, name):
    if name.lower() not in waves:
        raise MeasureError(f"no vector {name}; have {', '.join(sorted(waves))}")
    return waves[name.lower()]


# edges

def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if edge == "fall":
        value = -value
    below = value[:-1] < 0
    above = value[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(time, value, level, edge="rise"):
    times = crossings(time, value, level, edge)
    if len(times) == 0:
        raise MeasureError(f"signal never crosses {level:g} ({edge})")
    return times[0]


# frequency windows

def window_frequency(edges, start, length):
    """Mean frequency of the whole periods between edges in [start, start + length]."""
    inside = edges[(edges >= start) & (edges <= start + length)]
    if len(inside) < 2:
        return None
    return (len(inside) - 1) / (inside[-1] - inside[0])


def lock_time(edges, target_hz, ppm, window, t_enable, t_end):
    """Start of the first window, opened on an output edge, after which every window is within ppm.

    Windows open on every rising edge whose window still fits in the run. Returns the time from
    t_enable, or None when the last window is outside the band or there is no full window.
    """
    edges = np.asarray(edges, dtype=float)
    starts = edges[(edges >= t_enable) & (edges + window <= t_end)]
    if len(starts) == 0:
        return None
    good = []
    for start in starts:
        frequency = window_frequency(edges, start, window)
        good.append(frequency is not None and abs(frequency / target_hz - 1) * 1e6 <= ppm)
    if not good[-1]:
        return None
    first = len(good) - 1
    while first > 0 and good[first - 1]:
        first -= 1
    return starts[first] - t_enable


def frequency_error_ppm(edges, target_hz, start, length):
    frequency = window_frequency(np.asarray(edges, dtype=float), start, length)
    if frequency is None:
        raise MeasureError("fewer than two edges in the window")
    return abs(frequency / target_hz - 1) * 1e6


def duty_cycle_pct(rises, falls, start, stop):
    """High time over period, averaged over whole periods that start on a rising edge in the span."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 2:
        raise MeasureError("fewer than two rising edges in the span")
    high = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if len(fall) != 1:
            raise MeasureError(f"period at {first:g} s has {len(fall)} falling edges")
        high.append((fall[0] - first) / (second - first))
    return 100 * float(np.mean(high))


def mean_over(time, value, start, stop):
    """Time average of value over [start, stop], trapezoidal on the simulator's own steps."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"span {start:g} to {stop:g} is outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (stop - start))


# bias settling

def settle_time(time, value, t_event, fraction=0.9):
    """Time from t_event until value last rises through fraction of its final value; 0 if already there."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    final = value[-1]
    if final <= 0:
        raise MeasureError("final value is not positive")
    level = fraction * final
    low = np.nonzero(value < level)[0]
    if len(low) == 0:
        return 0.0
    last = low[-1]
    if last == len(value) - 1:
        raise MeasureError("signal ends below its own final value")
    t_cross = time[last] + (level - value[last]) / (value[last + 1] - value[last]) * (time[last + 1] - time[last])
    return max(0.0, t_cross - t_event)


# loop stability

def phase_margin(frequency, gain):
    """Phase margin in degrees of a complex open-loop gain sampled on rising frequencies.

    The gain must fall through unity exactly once; a second crossing is an error because a
    margin read at one of them would not describe the loop.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    above = magnitude >= 1
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if len(changes) == 0:
        raise MeasureError("the loop gain never crosses unity")
    if len(changes) > 1:
        raise MeasureError(f"the loop gain crosses unity {len(changes)} times")
    index = changes[0]
    if not above[index]:
        raise MeasureError("the loop gain rises through unity")
    ratio = (0 - math.log(magnitude[index])) / (math.log(magnitude[index + 1]) - math.log(magnitude[index]))
    phase = np.unwrap(np.angle(gain))
    crossing_phase = phase[index] + ratio * (phase[index + 1] - phase[index])
    crossing = math.exp(math.log(frequency[index]) + ratio * (math.log(frequency[index + 1]) - math.log(frequency[index])))
    return 180 + math.degrees(crossing_phase), crossing


# ngspice logs

FALLBACK = re.compile(r"transient op|starting transient|op failed|no convergence in dc", re.IGNORECASE)


def operating_point_fell_back(log_text):
    return bool(FALLBACK.search(log_text))
