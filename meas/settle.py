"""Settling and averaging of transients"""

import numpy as np

from meas.errors import MeasError


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasError("transient needs matching time and value vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasError("transient holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise MeasError("time is not increasing")
    return time, value


def mean(time, value, start, stop):
    """Time average of a transient from start to stop."""
    time, value = _check(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasError(f"window {start:.4g} to {stop:.4g} s lies outside the transient")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def settle_time(time, value, start, final, tolerance):
    """Time from `start` until the value stays within `tolerance` of `final`."""
    time, value = _check(time, value)
    if tolerance <= 0:
        raise MeasError("tolerance must be positive")
    if not time[0] <= start < time[-1]:
        raise MeasError("start lies outside the transient")
    after = time >= start
    outside = np.nonzero(np.abs(value[after] - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    times = time[after]
    values = value[after]
    if last == times.size - 1:
        raise MeasError("the transient ends before the value settles")

    # interpolate the last crossing into the band
    t0, t1 = times[last], times[last + 1]
    e0 = abs(values[last] - final) - tolerance
    e1 = abs(values[last + 1] - final) - tolerance
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return float(crossing - start)


def peak_excursion(time, value, start, reference):
    """Largest |value - reference| after `start`."""
    time, value = _check(time, value)
    after = time >= start
    if not np.any(after):
        raise MeasError("start lies after the transient")
    return float(np.max(np.abs(value[after] - reference)))
