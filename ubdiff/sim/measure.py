"""Measurements on sampled waveforms."""

from bisect import bisect_left


class MeasureError(Exception):
    pass


def check(time, values):
    if len(time) != len(values):
        raise MeasureError(f"{len(time)} time points against {len(values)} values")
    if len(time) < 2:
        raise MeasureError("a waveform needs at least two points")


def value_at(time, values, when):
    check(time, values)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    index = bisect_left(time, when)
    if time[index] == when:
        return values[index]
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return v0 + (v1 - v0) * (when - t0) / (t1 - t0)


def window(time, values, start, stop):
    """Points inside [start, stop] with interpolated end points."""
    if stop <= start:
        raise MeasureError(f"empty window {start:.4g} to {stop:.4g} s")
    inner = [(t, v) for t, v in zip(time, values) if start < t < stop]
    return [(start, value_at(time, values, start))] + inner + [(stop, value_at(time, values, stop))]


def minimum(time, values, start, stop):
    check(time, values)
    return min(v for _, v in window(time, values, start, stop))


def maximum(time, values, start, stop):
    check(time, values)
    return max(v for _, v in window(time, values, start, stop))


def crossing(time, values, level, edge, start=None, stop=None):
    """First time after start at which the waveform crosses level on the given edge, or None."""
    check(time, values)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    points = window(time, values, start, stop)
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if edge == "rise" and v0 < level <= v1 or edge == "fall" and v0 > level >= v1:
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    return None


def integral(time, values, start, stop):
    check(time, values)
    points = window(time, values, start, stop)
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
