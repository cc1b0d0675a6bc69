"""Waveform reading and the basic measurements that the benches share."""

from pathlib import Path

import numpy as np


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the vector names of the header,
    with the scale as 'time'.
    """
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty waveform file")
    names = lines[0].split()
    if len(names) < 2 or names[0] != "time":
        raise ValueError(f"{path}: header must start with 'time', got {lines[0]!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, signal, level, edge):
    """Times at which signal crosses level, linearly interpolated.

    edge is 'rise' or 'fall'.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    y0, y1 = signal[index], signal[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def first_crossing(time, signal, level, edge, after=0.0):
    """First crossing of level on the given edge at or after 'after', or None."""
    times = crossings(time, signal, level, edge)
    times = times[times >= after]
    return float(times[0]) if times.size else None


def value_at(time, signal, at):
    """Signal linearly interpolated at one time inside the record."""
    if at < time[0] or at > time[-1]:
        raise ValueError(f"time {at} outside the record {time[0]} to {time[-1]}")
    return float(np.interp(at, time, signal))


def mean_between(time, signal, start, stop):
    """Time average of signal between start and stop (trapezoidal)."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start} to {stop} not inside the record")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))
