"""Tests of lock, settling and step response."""

import numpy as np
import pytest

from chobrel import MeasurementError, lock, waveform

RATIO = 14
REFERENCE_PERIOD = 1 / 300e6
RING_PERIOD = REFERENCE_PERIOD / RATIO


def ring_crossings(time_grid, delay, stop=60e-9):
    """Rising crossings of a ring in lock whose edges lag the ideal ones by delay."""
    time = time_grid(stop)
    values = np.sin(2 * np.pi * (time - delay) / RING_PERIOD)
    return waveform.crossings(time, values, 0.0, "rise")


def reference_instants(count=12, first=5.0):
    return (first + np.arange(count)) * REFERENCE_PERIOD


@pytest.mark.parametrize("delay", [20e-12, -20e-12])
def test_edge_error_sign(time_grid, delay):
    errors = lock.edge_errors(ring_crossings(time_grid, delay), reference_instants(), RING_PERIOD)
    np.testing.assert_allclose(errors, delay, rtol=0, atol=20e-15)


def test_edge_error_picks_nearest_crossing(time_grid):
    delay = 0.45 * RING_PERIOD
    errors = lock.edge_errors(ring_crossings(time_grid, delay), reference_instants(), RING_PERIOD)
    np.testing.assert_allclose(errors, delay, rtol=0, atol=20e-15)
    errors = lock.edge_errors(ring_crossings(time_grid, -delay), reference_instants(), RING_PERIOD)
    np.testing.assert_allclose(errors, -delay, rtol=0, atol=20e-15)


def test_edge_errors_of_a_stopped_ring_raise():
    ring = np.concatenate((np.arange(40) * RING_PERIOD, 200e-9 + np.arange(3) * RING_PERIOD))
    with pytest.raises(MeasurementError, match="within one ring period"):
        lock.edge_errors(ring, reference_instants(count=3, first=10), RING_PERIOD)


def test_reference_outside_ring_raises(time_grid):
    with pytest.raises(MeasurementError, match="outside the ring crossings"):
        lock.edge_errors(ring_crossings(time_grid, 0.0), reference_instants(count=30), RING_PERIOD)


def test_counts_in_lock_with_edges_on_the_samples():
    instants = reference_instants()
    ring = np.arange(20 * RATIO) * RING_PERIOD

    # Put the crossings on the instants, alternately just after and just before
    ring += np.where(np.arange(len(ring)) // RATIO % 2 == 0, 1e-15, -1e-15)
    counts = lock.cycle_counts(ring, instants)
    assert len(counts) == len(instants) - 1
    assert np.all(counts == RATIO)


def test_counts_with_a_missing_and_an_extra_cycle():
    ring = np.arange(20 * RATIO) * RING_PERIOD + 20e-12

    # Drop one ring edge in cycle 2 and add one in cycle 6
    extra = 11 * REFERENCE_PERIOD + 2.5 * RING_PERIOD
    ring = np.sort(np.append(np.delete(ring, 7 * RATIO + 3), extra))

    counts = lock.cycle_counts(ring, reference_instants(count=10))
    expected = np.full(9, RATIO)
    expected[2] = RATIO - 1
    expected[6] = RATIO + 1
    np.testing.assert_array_equal(counts, expected)


def test_counts_of_a_fast_ring(time_grid):
    time = time_grid(60e-9)
    values = np.sin(2 * np.pi * time * (RATIO + 0.25) / REFERENCE_PERIOD)
    ring = waveform.crossings(time, values, 0.0, "rise")
    counts = lock.cycle_counts(ring, reference_instants())
    assert counts.sum() == pytest.approx(11 * (RATIO + 0.25), abs=1)
    assert set(counts) == {RATIO, RATIO + 1}


def test_locked_cycles_counts_the_final_run():
    counts = np.array([RATIO] * 6 + [RATIO + 1] + [RATIO] * 3)
    errors = np.full(11, 0.01 * RING_PERIOD)
    assert lock.locked_cycles(counts, errors, RATIO, RING_PERIOD) == 3
    assert lock.locked_cycles(counts[::-1], errors, RATIO, RING_PERIOD) == 6


def test_locked_cycles_accepts_the_cycle_end_errors():
    counts = np.full(8, RATIO)
    errors = np.full(9, 0.01 * RING_PERIOD)
    errors[3] = 0.2 * RING_PERIOD
    assert lock.locked_cycles(counts, errors, RATIO, RING_PERIOD) == 5
    assert lock.locked_cycles(counts, errors[1:], RATIO, RING_PERIOD) == 5


def test_locked_cycles_error_window():
    counts = np.full(6, RATIO)
    errors = np.array([0.5, 0.2, 0.09, -0.09, 0.05, -0.11, 0.02]) * RING_PERIOD
    assert lock.locked_cycles(counts, errors, RATIO, RING_PERIOD) == 1
    assert lock.locked_cycles(counts, errors, RATIO, RING_PERIOD, tolerance=0.2) == 6
    assert lock.locked_cycles(counts, -errors, RATIO, RING_PERIOD) == 1


def test_locked_cycles_with_none_in_lock():
    counts = np.array([RATIO, RATIO, RATIO - 1])
    assert lock.locked_cycles(counts, np.zeros(4), RATIO, RING_PERIOD) == 0


def test_locked_cycles_with_mismatched_lengths_raise():
    with pytest.raises(MeasurementError, match="do not fit"):
        lock.locked_cycles(np.full(5, RATIO), np.zeros(8), RATIO, RING_PERIOD)


def decaying(count=60, initial=20e-12, ratio=-0.8):
    return initial * ratio ** np.arange(count)


@pytest.mark.parametrize("initial", [20e-12, -20e-12])
def test_settling_time(initial):
    instants = reference_instants(count=60, first=0)
    errors = decaying(initial=initial)

    # 0.8^k falls to 0.02 after k = 17.5 and to 0.04 after k = 14.4
    assert lock.settling_time(instants, errors) == instants[18]
    assert lock.settling_time(instants, errors, fraction=0.04) == instants[15]


def test_settling_that_never_ends_raises():
    instants = reference_instants(count=10, first=0)
    with pytest.raises(MeasurementError, match="at the end"):
        lock.settling_time(instants, decaying(count=10))


def test_settling_of_no_step_raises():
    instants = reference_instants(count=10, first=0)
    with pytest.raises(MeasurementError, match="zero"):
        lock.settling_time(instants, np.zeros(10))


def test_step_error_against_initial_error():
    model = decaying()
    transistor = 2 * model
    count = len(model)
    expected = 100 * np.sqrt((1 - 0.8 ** (2 * count)) / (1 - 0.8 ** 2) / count)
    assert lock.step_error_pct(transistor, model, model[0]) == pytest.approx(expected, rel=1e-9)
    assert lock.step_error_pct(transistor, model, -model[0]) == pytest.approx(expected, rel=1e-9)
    assert lock.step_error_pct(model, transistor, model[0]) == pytest.approx(expected, rel=1e-9)


def test_step_error_against_response():
    model = decaying()
    assert lock.step_error_vs_response_pct(2 * model, model) == pytest.approx(100)
    assert lock.step_error_vs_response_pct(1.5 * model, model) == pytest.approx(50)
    assert lock.step_error_vs_response_pct(0.5 * model, model) == pytest.approx(50)


def test_long_run_hides_gain_error_only_in_step_error_pct():
    model = decaying()
    long_model = np.concatenate((model, np.zeros(600)))
    short = lock.step_error_pct(2 * model, model, model[0])
    long = lock.step_error_pct(2 * long_model, long_model, model[0])
    assert long == pytest.approx(short * np.sqrt(len(model) / len(long_model)))
    assert lock.step_error_vs_response_pct(2 * long_model, long_model) == pytest.approx(100)


def test_step_error_inputs_raise():
    model = decaying()
    with pytest.raises(MeasurementError):
        lock.step_error_pct(model[:-1], model, model[0])
    with pytest.raises(MeasurementError):
        lock.step_error_pct(model, model, 0.0)
    with pytest.raises(MeasurementError):
        lock.step_error_vs_response_pct(model, np.zeros_like(model))
