"""Edge times, frequencies and charges taken from simulated waveforms."""

import math

import numpy


class MeasureError(ValueError):
    pass


def crossings(time, signal, level, edge="rise"):
    """Times where signal passes level, linearly interpolated; edge is rise, fall or both."""
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal need the same length of at least two points")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    above = signal >= level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    elif edge != "both":
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, signal, level, skip=2):
    """Mean frequency from rising crossings, leaving out the first skip periods."""
    edges = crossings(time, signal, level)
    if edges.size < skip + 3:
        raise MeasureError(f"only {edges.size} rising edges, too few to take a frequency")
    edges = edges[skip:]
    return (edges.size - 1) / (edges[-1] - edges[0])


def charge(time, current, start, stop):
    """Integral of current from start to stop (trapezoids, with the ends interpolated)."""
    time, current = numpy.asarray(time, float), numpy.asarray(current, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    t = numpy.concatenate(([start], time[inside], [stop]))
    i = numpy.concatenate(([numpy.interp(start, time, current)], current[inside], [numpy.interp(stop, time, current)]))
    return float(numpy.sum((i[1:] + i[:-1]) * numpy.diff(t)) / 2)


def figure_lines(figures):
    """'name = value' lines for signoff; a figure that is not a finite number stops the bench."""
    lines = []
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"figure {name} has no finite value ({value})")
        lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines)
