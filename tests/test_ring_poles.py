"""Tests of the ring pole fit."""

import numpy as np
import pytest

from chobrel import MeasurementError, ring_poles

RING_HZ = 4.2e9
STEP_HZ = 10.4e6
STEP_AT = ring_poles.STEP_AT


def ring_crossings(tau1, tau2, step_hz=STEP_HZ, stop=ring_poles.STOP, half=False, jitter=0.0, seed=1):
    """Crossings of a ring whose frequency follows a step through two poles."""
    time = np.arange(0.0, stop, 0.05e-12)
    cycles = RING_HZ * time + step_hz * ring_poles.excess_response(time - STEP_AT, tau1, tau2)
    targets = np.arange(np.ceil(cycles[0]), np.floor(cycles[-1])) + (0.5 if half else 0.0)
    targets = targets[targets < cycles[-1]]
    crossings = np.interp(targets, cycles, time)
    return crossings + np.random.default_rng(seed).normal(0, jitter, crossings.size)


def fitted(tau1, tau2, **options):
    rises = ring_crossings(tau1, tau2, **options)
    falls = ring_crossings(tau1, tau2, half=True, **options)
    return ring_poles.measure_crossings(rises, falls, STEP_AT)


def test_shares_of_the_slow_corner_step():
    # 0.35 and 1.05 ns give 47 % of the step at 1 ns, 78 % at 2 ns and 96.5 % at 4 ns
    shares = [float(ring_poles.step_share(np.array(t), 0.35e-9, 1.05e-9)) for t in (1e-9, 2e-9, 4e-9)]
    print("shares", shares)
    assert shares == pytest.approx([0.45, 0.78, 0.967], abs=0.01)


def test_excess_response_is_the_integral_of_the_step():
    time = np.linspace(0, 8e-9, 8001)
    share = ring_poles.step_share(time, 0.3e-9, 1.1e-9)
    area = np.concatenate([[0], np.cumsum((share[1:] + share[:-1]) / 2 * np.diff(time))])
    np.testing.assert_allclose(ring_poles.excess_response(time, 0.3e-9, 1.1e-9), area, atol=1e-15)


@pytest.mark.parametrize("order", [(0.35e-9, 1.05e-9), (1.05e-9, 0.35e-9)])
def test_fit_recovers_two_poles_in_either_order(order):
    poles = fitted(*order, jitter=0.005e-12)
    print(f"tau1 {poles.tau1_s * 1e9:.4f} ns, tau2 {poles.tau2_s * 1e9:.4f} ns, step {poles.frequency_step_hz / 1e6:.3f} "
          f"MHz, misfit {100 * poles.misfit:.2f} %")
    assert poles.tau1_s == pytest.approx(0.35e-9, rel=0.05)
    assert poles.tau2_s == pytest.approx(1.05e-9, rel=0.03)
    assert poles.frequency_step_hz == pytest.approx(STEP_HZ, rel=0.01)
    assert poles.ring_hz == pytest.approx(RING_HZ, rel=1e-4)


def test_fit_recovers_poles_far_apart():
    poles = fitted(0.04e-9, 0.9e-9)
    print(f"tau1 {poles.tau1_s * 1e12:.1f} ps, tau2 {poles.tau2_s * 1e9:.4f} ns")
    assert poles.tau1_s + poles.tau2_s == pytest.approx(0.94e-9, rel=0.02)
    assert poles.tau2_s == pytest.approx(0.9e-9, rel=0.05)


def test_fit_of_poles_faster_than_a_ring_period():
    # Tens of picoseconds lie below what crossings 240 ps apart resolve, so only their sum is held to
    poles = fitted(0.01e-9, 0.03e-9, jitter=0.005e-12)
    print(f"tau1 {poles.tau1_s * 1e12:.1f} ps, tau2 {poles.tau2_s * 1e12:.1f} ps, misfit {100 * poles.misfit:.2f} %")
    assert poles.tau1_s + poles.tau2_s == pytest.approx(0.04e-9, abs=0.01e-9)
    assert poles.frequency_step_hz == pytest.approx(STEP_HZ, rel=0.01)


def test_fit_recovers_nearly_equal_poles():
    poles = fitted(0.6e-9, 0.6001e-9)
    print(f"tau1 {poles.tau1_s * 1e9:.4f} ns, tau2 {poles.tau2_s * 1e9:.4f} ns")
    assert poles.tau1_s == pytest.approx(0.6e-9, rel=0.05)
    assert poles.tau2_s == pytest.approx(0.6e-9, rel=0.05)


def test_fit_of_a_single_pole():
    poles = fitted(0.0, 0.8e-9)
    print(f"tau1 {poles.tau1_s * 1e12:.2f} ps, tau2 {poles.tau2_s * 1e9:.4f} ns")
    assert poles.tau2_s == pytest.approx(0.8e-9, rel=0.03)
    assert poles.tau1_s < 0.02e-9


def test_a_halved_step_keeps_the_poles():
    poles = fitted(0.35e-9, 1.05e-9, step_hz=STEP_HZ / 2)
    assert poles.frequency_step_hz == pytest.approx(STEP_HZ / 2, rel=0.01)
    assert poles.tau2_s == pytest.approx(1.05e-9, rel=0.03)


def test_a_falling_frequency_fails():
    with pytest.raises(MeasurementError, match="sign"):
        fitted(0.35e-9, 1.05e-9, step_hz=-STEP_HZ)


def test_a_short_record_fails():
    with pytest.raises(MeasurementError):
        fitted(0.35e-9, 1.05e-9, stop=STEP_AT + 1.5e-9)
    with pytest.raises(MeasurementError, match="slower pole"):
        fitted(0.35e-9, 1.5e-9, stop=STEP_AT + 4e-9)


def test_too_few_steady_crossings_fail():
    rises = ring_crossings(0.35e-9, 1.05e-9)
    with pytest.raises(MeasurementError, match="steady"):
        ring_poles.excess_phase(rises, STEP_AT, STEP_AT - 1e-9)


def test_garbled_crossings_fail():
    rises = ring_crossings(0.35e-9, 1.05e-9)
    with pytest.raises(MeasurementError, match="missing"):
        ring_poles.excess_phase(np.delete(rises, len(rises) - 10), STEP_AT, ring_poles.STEADY_FROM)
    with pytest.raises(MeasurementError, match="rise"):
        ring_poles.excess_phase(rises[::-1], STEP_AT, ring_poles.STEADY_FROM)
    garbled = rises.copy()
    garbled[-5] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        ring_poles.excess_phase(garbled, STEP_AT, ring_poles.STEADY_FROM)


def test_a_response_without_two_poles_fails():
    rises = ring_crossings(0.35e-9, 1.05e-9)
    times, leads, period = ring_poles.excess_phase(rises, STEP_AT, ring_poles.STEADY_FROM)
    alternating = leads + 2e-12 * (-1) ** np.arange(len(leads))
    with pytest.raises(MeasurementError, match="unexplained"):
        ring_poles.fit(times, alternating, period)


def drifting_crossings(tau1, tau2, step_hz, half=False, drift=1.8e-3, settle=22e-9):
    """Crossings of a ring that slows by drift with a time constant of settle after its enable, as the fixed
    lines move to their running values, and follows a step through two poles."""
    time = np.arange(0.0, ring_poles.STOP, 0.05e-12)
    cycles = (RING_HZ * (time - drift * settle * (1 - np.exp(-time / settle)))
              + step_hz * ring_poles.excess_response(time - STEP_AT, tau1, tau2))
    targets = np.arange(np.ceil(cycles[0]), np.floor(cycles[-1])) + (0.5 if half else 0.0)
    return np.interp(targets[targets < cycles[-1]], cycles, time)


def test_held_run_takes_out_the_drift_after_the_enable():
    print("fitting 0.16 and 0.88 ns on a ring that slows 1.8e-3 with 22 ns after its enable")
    stepped = [drifting_crossings(0.16e-9, 0.88e-9, STEP_HZ, half) for half in (False, True)]
    held = [drifting_crossings(0.16e-9, 0.88e-9, 0.0, half) for half in (False, True)]
    poles = ring_poles.measure_crossings(*stepped, STEP_AT, held=held)
    print(f"against the held run: {poles.tau1_s * 1e9:.3f} and {poles.tau2_s * 1e9:.3f} ns")
    assert poles.tau1_s == pytest.approx(0.16e-9, rel=0.05)
    assert poles.tau2_s == pytest.approx(0.88e-9, rel=0.03)
    assert poles.frequency_step_hz == pytest.approx(STEP_HZ, rel=0.01)
    # A line through the steady crossings carries the drift on and misreads the poles
    try:
        alone = ring_poles.measure_crossings(*stepped, STEP_AT)
        print(f"against a line: {alone.tau1_s * 1e9:.3f} and {alone.tau2_s * 1e9:.3f} ns")
        assert abs(alone.tau2_s / 0.88e-9 - 1) > 0.1
    except MeasurementError as error:
        print(f"against a line: {error}")


def test_held_run_of_another_ring_fails():
    print("refusing a held run whose crossings before the step are not the stepped run's")
    stepped = [ring_crossings(0.16e-9, 0.88e-9, half=half) for half in (False, True)]
    held = [ring_crossings(0.16e-9, 0.88e-9, step_hz=0.0, half=half) + 3e-12 for half in (False, True)]
    with pytest.raises(MeasurementError, match="not the same ring|no crossing within"):
        ring_poles.measure_crossings(*stepped, STEP_AT, held=held)
