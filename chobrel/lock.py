"""Lock, settling and step response of the loop."""

import numpy as np

from chobrel import MeasurementError


def edge_errors(ring_times, reference_times, ring_period):
    """Return the timing error e_k at each reference (sampling) instant t_k.

    e_k = c_k - t_k, where c_k is the ring's rising crossing nearest to t_k.
    A positive error means the ring is late: its crossing comes after the
    sampling instant, so the sample sees a negative out_p - out_n.
    """
    if not ring_period > 0:
        raise MeasurementError(f"ring period is {ring_period}")
    ring, reference, nearest = _nearest_crossings(ring_times, reference_times)
    errors = ring[nearest] - reference

    # Catch a stopped ring
    worst = np.argmax(np.abs(errors))
    if abs(errors[worst]) > ring_period:
        raise MeasurementError(
            f"no ring crossing within one ring period of reference instant {worst}")
    return errors


def cycle_counts(ring_times, reference_times):
    """Return the ring cycles in each interval between reference instants.

    Each reference instant is first moved to its nearest ring crossing. In
    lock the crossings sit on the sampling instants, and counting from the
    instants themselves would give N - 1 or N + 1 as the crossings jitter
    across them.
    """
    ring, reference, nearest = _nearest_crossings(ring_times, reference_times)
    if len(reference) < 2:
        raise MeasurementError("cycle counts need at least two reference instants")
    return np.diff(nearest)


def locked_cycles(counts, errors, ratio, ring_period, tolerance=0.1):
    """Return how many final consecutive reference cycles are in lock.

    Cycle k runs from reference instant k to k + 1 and is in lock when it
    holds exactly ratio ring cycles and the error at its end is within
    tolerance x ring_period. counts comes from cycle_counts and errors from
    edge_errors over the same reference instants. errors may be the whole
    series, one entry longer than counts, or only the errors at the cycle
    ends (errors[1:]).
    """
    counts = np.asarray(counts)
    errors = np.asarray(errors, dtype=float)
    if counts.ndim != 1 or len(counts) == 0:
        raise MeasurementError("no reference cycles")
    if len(errors) == len(counts) + 1:
        errors = errors[1:]
    if len(errors) != len(counts):
        raise MeasurementError(f"{len(errors)} errors do not fit {len(counts)} cycles")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("errors hold non-finite values")
    if not (ring_period > 0 and tolerance > 0):
        raise MeasurementError(f"ring period {ring_period} or tolerance {tolerance} not positive")

    locked = (counts == ratio) & (np.abs(errors) <= tolerance * ring_period)
    unlocked = np.flatnonzero(~locked)
    if len(unlocked) == 0:
        return len(locked)
    return int(len(locked) - 1 - unlocked[-1])


def settling_time(times, errors, fraction=0.02):
    """Return the first reference instant from which |e| stays within fraction x |e_0|.

    The instant is on the time axis of times, and e_0 is errors[0].
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or len(times) < 2:
        raise MeasurementError("times and errors must be matching series of two or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise MeasurementError("times or errors hold non-finite values")
    if not 0 < fraction < 1:
        raise MeasurementError(f"fraction is {fraction}")
    if errors[0] == 0:
        raise MeasurementError("initial error is zero, so there is no step to settle")

    outside = np.flatnonzero(np.abs(errors) > fraction * abs(errors[0]))
    last = outside[-1]
    if last == len(errors) - 1:
        raise MeasurementError(
            f"error is still {errors[-1]:.3g} s at the end, outside {fraction:g} of "
            f"{abs(errors[0]):.3g} s")
    return times[last + 1]


def step_error_pct(transistor_errors, model_errors, initial_error):
    """Return 100 x rms(e_transistor - e_model) / |e_0|."""
    difference = _difference(transistor_errors, model_errors)
    if initial_error == 0 or not np.isfinite(initial_error):
        raise MeasurementError(f"initial error is {initial_error}")
    return 100 * _rms(difference) / abs(initial_error)


def step_error_vs_response_pct(transistor_errors, model_errors):
    """Return 100 x rms(e_transistor - e_model) / rms(e_model).

    Unlike step_error_pct, this does not shrink as the run grows longer, so a
    loop gain that is off by two still shows.
    """
    difference = _difference(transistor_errors, model_errors)
    response = _rms(np.asarray(model_errors, dtype=float))
    if response == 0:
        raise MeasurementError("model response is zero")
    return 100 * _rms(difference) / response


def _nearest_crossings(ring_times, reference_times):
    ring = _increasing(ring_times, "ring crossings")
    reference = _increasing(reference_times, "reference instants")
    if len(ring) < 2:
        raise MeasurementError("fewer than two ring crossings")
    if reference[0] < ring[0] or reference[-1] > ring[-1]:
        raise MeasurementError("reference instants run outside the ring crossings")

    after = np.clip(np.searchsorted(ring, reference), 1, len(ring) - 1)
    before = after - 1
    nearest = np.where(reference - ring[before] <= ring[after] - reference, before, after)
    return ring, reference, nearest


def _increasing(times, what):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) == 0:
        raise MeasurementError(f"no {what}")
    if not np.all(np.isfinite(times)):
        raise MeasurementError(f"{what} hold non-finite values")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError(f"{what} do not increase")
    return times


def _difference(transistor_errors, model_errors):
    transistor = np.asarray(transistor_errors, dtype=float)
    model = np.asarray(model_errors, dtype=float)
    if transistor.ndim != 1 or transistor.shape != model.shape or len(model) == 0:
        raise MeasurementError(
            f"transistor errors {transistor.shape} and model errors {model.shape} do not match")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise MeasurementError("errors hold non-finite values")
    return transistor - model


def _rms(values):
    return np.sqrt(np.mean(values ** 2))
