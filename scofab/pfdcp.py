"""Charge, overlap and pulse-width figures of the detector and pump bench."""

import numpy

from scofab.measure import MeasureError, charge


def cycle_charges(time, current, starts, period):
    """Net charge of current over one period from each start time."""
    if period <= 0:
        raise MeasureError(f"period must be positive, not {period}")
    return [charge(time, current, start, start + period) for start in starts]


def longest_overlap(time, first, second, level):
    """Longest stretch of time during which both signals are above level."""
    time = numpy.asarray(time, float)
    first, second = numpy.asarray(first, float), numpy.asarray(second, float)
    if not (time.shape == first.shape == second.shape) or time.size < 2:
        raise MeasureError("time and both signals need the same length of at least two points")
    if not numpy.all(numpy.isfinite(first)) or not numpy.all(numpy.isfinite(second)):
        raise MeasureError("a signal holds a value that is not a finite number")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError("time is not monotonic")

    # Crossings of the lower of the two signals, interpolated within each step
    margin = numpy.minimum(first, second) - level
    above = margin > 0
    longest, start = 0.0, (time[0] if above[0] else None)
    for i in numpy.nonzero(above[1:] != above[:-1])[0]:
        t = time[i] - margin[i] * (time[i + 1] - time[i]) / (margin[i + 1] - margin[i])
        if above[i + 1]:
            start = t
        else:
            longest = max(longest, t - start)
            start = None
    if start is not None:
        longest = max(longest, time[-1] - start)
    return longest


def detector_figures(errors, charges):
    """Worst right-sign charge and worst growth between neighbouring errors, each side of zero.

    errors and charges are paired; errors of zero are left out. Returns (sign_min, growth_min).
    """
    errors, charges = numpy.asarray(errors, float), numpy.asarray(charges, float)
    if errors.shape != charges.shape or errors.ndim != 1:
        raise MeasureError("errors and charges must be lists of the same length")
    if not numpy.all(numpy.isfinite(charges)) or not numpy.all(numpy.isfinite(errors)):
        raise MeasureError("an error or a charge is not a finite number")
    if len(set(errors.tolist())) != errors.size:
        raise MeasureError("an error appears twice")

    sign_min, growth_min = None, None
    for side in (1, -1):
        chosen = side * errors > 0
        if numpy.count_nonzero(chosen) < 2:
            raise MeasureError(f"need at least two errors of sign {side:+d}")
        order = numpy.argsort(side * errors[chosen])
        signed = side * charges[chosen][order]
        growth = numpy.diff(signed)
        sign_min = signed.min() if sign_min is None else min(sign_min, signed.min())
        growth_min = growth.min() if growth_min is None else min(growth_min, growth.min())
    return float(sign_min), float(growth_min)


def pulse_width(charge_late, charge_early, error, current):
    """Minimum pulse width tr from the charge step across zero error.

    charge_late is the charge at +error (ref first), charge_early at -error; each is current * (error + tr).
    """
    if current <= 0:
        raise MeasureError(f"pump current must be positive, not {current}")
    if error < 0:
        raise MeasureError(f"error must be given as a magnitude, not {error}")
    return (charge_late - charge_early) / (2 * current) - error
