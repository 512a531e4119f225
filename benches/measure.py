"""Waveform measurements on ngspice wrdata files."""
import math
import pathlib

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Read a wrdata file written with one vector a name, in order.

    wrdata writes a time column before each vector; every time column must agree.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
    if not rows:
        raise MeasureError(f"{path}: empty waveform file")
    width = 2 * len(names)
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: expected {width} columns for {len(names)} vectors")
    data = np.array(rows)
    time = data[:, 0]
    if not np.all(np.diff(time) >= 0):
        raise MeasureError(f"{path}: time is not monotonic")
    for column in range(2, width, 2):
        if not np.allclose(data[:, column], time, rtol=0, atol=1e-15):
            raise MeasureError(f"{path}: time columns differ")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def crossings(time, value, level, edge):
    """All times where value crosses level, rising or falling, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossing(time, value, level, edge, after=-math.inf):
    """First crossing after a time; a missing crossing is an error."""
    times = crossings(time, value, level, edge)
    times = times[times > after]
    if times.size == 0:
        raise MeasureError(f"no {edge} through {level:g} after {after:g} s")
    return float(times[0])


def value_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s lies outside the waveform")
    return float(np.interp(when, time, value))


def mean_between(time, value, start, stop):
    """Time average over [start, stop], trapezoidal on the simulator's own points."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))
