# Waveform measurements
import numpy as np


class MeasureError(ValueError):
    pass


def waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 2 or len(time) != len(value):
        raise MeasureError("a waveform needs two points or more, as many times as values")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, value


def crossings(time, value, level, rising):
    """Times at which value passes level in the given direction, linearly interpolated."""
    time, value = waveform(time, value)
    below = value < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    found = []
    for i in index:
        t0, t1, v0, v1 = time[i], time[i + 1], value[i], value[i + 1]
        found.append(t0 if v1 == v0 else t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def last_crossing(time, value, level, rising, what="waveform"):
    found = crossings(time, value, level, rising)
    if not found:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"{what} never crosses {level:.4g} V {edge}")
    return found[-1]


def edge(time, value, vdd, rising, low=0.2, high=0.8, what="output"):
    """The 50 % time and the low-high transition time of the last edge."""
    t50 = last_crossing(time, value, 0.5 * vdd, rising, what)
    first, second = (low, high) if rising else (high, low)
    # Take the start level's last crossing before t50, the end level's first after it.
    start = [t for t in crossings(time, value, first * vdd, rising) if t <= t50]
    end = [t for t in crossings(time, value, second * vdd, rising) if t >= t50]
    if not start or not end:
        raise MeasureError(f"{what} edge at {t50:.4g} s has no full {low:.0%}-{high:.0%} swing")
    return t50, end[0] - start[-1]


def settled(value, vdd, high, tolerance=0.02, what="output"):
    if len(value) == 0:
        raise MeasureError(f"{what} has no points")
    final = float(np.asarray(value)[-1])
    target = vdd if high else 0.0
    if abs(final - target) > tolerance * vdd:
        raise MeasureError(f"{what} ends at {final:.4g} V, not within {tolerance:.0%} of {target:g} V")


def integral(time, value, start=None, stop=None):
    """Trapezoid integral of value over [start, stop] (the whole waveform by default)."""
    time, value = waveform(time, value)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not time[0] <= start <= stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid))
