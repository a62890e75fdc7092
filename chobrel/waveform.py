"""Waveform crossings, periods and slew."""

import numpy as np

from chobrel import MeasurementError


def as_series(time, values):
    """Return time and values as float arrays after checking them."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasurementError(f"time {time.shape} and values {values.shape} do not match")
    if len(time) < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, values


def crossings(time, values, level, direction):
    """Return the times at which values cross level, by linear interpolation.

    A rising crossing goes from below level to level or above, and a falling
    one from level or above to below, so a waveform that only touches level
    from above has no crossing. A waveform that never crosses gives an empty
    array, which is a valid count of events.
    """
    time, values = as_series(time, values)
    offset = values - level
    below = offset < 0
    if direction == "rise":
        index = np.flatnonzero(below[:-1] & ~below[1:])
    elif direction == "fall":
        index = np.flatnonzero(~below[:-1] & below[1:])
    else:
        raise MeasurementError(f"direction is '{direction}', not 'rise' or 'fall'")

    start, stop = offset[index], offset[index + 1]
    return time[index] + (time[index + 1] - time[index]) * start / (start - stop)


def periods(times):
    """Return the intervals between successive event times."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) < 2:
        raise MeasurementError("a period needs at least two event times")
    intervals = np.diff(times)
    if not np.all(intervals > 0):
        raise MeasurementError("event times do not increase")
    return intervals


def slew_at(time, values, at_times):
    """Return dV/dt at the given instants.

    The slope at each sample is the second-order difference on the
    non-uniform grid, and it is interpolated linearly between samples.
    """
    time, values = as_series(time, values)
    at_times = np.atleast_1d(np.asarray(at_times, dtype=float))
    if len(time) < 3:
        raise MeasurementError("a slope needs at least three points")
    if not np.all(np.isfinite(at_times)):
        raise MeasurementError("non-finite instant")
    if np.any(at_times < time[0]) or np.any(at_times > time[-1]):
        raise MeasurementError("an instant lies outside the waveform")

    slope = np.gradient(values, time, edge_order=2)
    return np.interp(at_times, time, slope)
