"""Waveform measurements on ngspice's wrdata output."""

import math
import numbers
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class TdeltaError(ValueError):
    pass


def read(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: ngspice wrote no waveforms")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no vector names in the first line")
    index = {name.lower(): k for k, name in enumerate(header)}
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(header)} columns")
        try:
            rows.append([float(x) for x in words])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    out = {"time": data[:, 0]}
    for name in names:
        key = name.lower()
        if key not in index:
            raise MeasureError(f"{path}: no column {name}")
        out[name] = data[:, index[key]]
    return out


def crossing(t, v, level, rising, start, stop):
    """First time in [start, stop] that v crosses level in the given sense, interpolated."""
    t = np.asarray(t)
    v = np.asarray(v)
    inside = np.nonzero((t >= start) & (t <= stop))[0]
    if len(inside) < 2:
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    a = inside[0]
    for k in range(max(a, 1), inside[-1] + 1):
        v0, v1 = v[k - 1], v[k]
        hit = (v0 < level <= v1) if rising else (v0 > level >= v1)
        if hit:
            return t[k - 1] + (level - v0) * (t[k] - t[k - 1]) / (v1 - v0)
    sense = "rising" if rising else "falling"
    raise MeasureError(f"no {sense} crossing of {level:.4g} V between {start:.4g} and {stop:.4g} s")


def settled(t, v, target, tolerance, start, stop, what):
    """v stays within tolerance of target over [start, stop]."""
    t = np.asarray(t)
    v = np.asarray(v)
    inside = (t >= start) & (t <= stop)
    if not inside.any():
        raise MeasureError(f"{what}: no samples between {start:.4g} and {stop:.4g} s")
    worst = float(np.max(np.abs(v[inside] - target)))
    if worst > tolerance:
        raise MeasureError(f"{what}: {worst:.4g} V off {target:.4g} V, more than {tolerance:.4g} V")


def integral(t, y, start, stop):
    """Trapezoids over [start, stop], with the waveform interpolated at both ends, so a window
    that falls between samples is counted whole. A window that runs past the simulated time is
    cut at its end."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.size >= 2:
        start, stop = max(start, t[0]), min(stop, t[-1])
    if t.size < 2 or not stop > start:
        raise MeasureError(f"no samples to integrate between {start:.4g} and {stop:.4g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.trapezoid(values, times))


# T-DELTA

def checked_delay(edge, value):
    if value is None:
        raise TdeltaError(f"no {edge} delay")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TdeltaError(f"{edge} delay {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise TdeltaError(f"{edge} delay {value} ps is not a positive, finite delay")
    return float(value)


def lesser(rise, fall):
    """The t-delta: the lesser of the two delays, in ps."""
    return min(checked_delay("rise", rise), checked_delay("fall", fall))
