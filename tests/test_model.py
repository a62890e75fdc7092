"""Tests of the phase-domain model."""

import math

import control
import numpy as np
import pytest

from chobrel import MeasurementError, counting, model, ring_poles

RATIO = 14
REFERENCE_HZ = 300e6
RING_HZ = RATIO * REFERENCE_HZ

# As built at tt: Kpd 1.14 V/rad and gm * D 0.54 uA/V at trim 16
SLOPE = 0.54e-6 * 1.14 * 2 * math.pi * RATIO
BUILT = dict(reference_hz=REFERENCE_HZ, ratio=RATIO, kvco_hz_per_v=1.37e9, charge_slope=SLOPE,
             r_ohm=6.4e3, c1_farad=18.6e-12, c2_farad=1.44e-12, delay_s=1e-9)


def loop(**changes):
    return model.LoopParameters(**(BUILT | changes))


def compressed_curve(corner_s=15e-12, span_s=60e-12):
    """Q(e) that compresses like the pump, 0.65 of the slope at 20 ps."""
    errors = np.linspace(-span_s, span_s, 49)
    return errors, SLOPE * corner_s * np.tanh(errors / corner_s)


def test_known_crossover_and_margin():
    r, c1, c2, delay, kvco = 5e3, 20e-12, 1.5e-12, 0.8e-9, 1.2e9
    crossing = 4e6

    # Size the pump for unity gain at the crossing, from |G| by hand
    omega = 2 * math.pi * crossing
    tau = r * c1 * c2 / (c1 + c2)
    current = omega ** 2 * (c1 + c2) * abs(1 + 1j * omega * tau) / (2 * math.pi * kvco * abs(1 + 1j * omega * r * c1))
    margin = math.degrees(math.atan(omega * r * c1) - math.atan(omega * tau) - omega * delay)
    print(f"hand: {crossing / 1e6:.3f} MHz, {margin:.2f} degrees")

    parameters = model.LoopParameters(REFERENCE_HZ, RATIO, kvco, current * 2 * math.pi * RATIO, r, c1, c2, delay)
    found, phase_margin = model.crossover(parameters)
    print(f"model: {found / 1e6:.3f} MHz, {phase_margin:.2f} degrees")
    assert found == pytest.approx(crossing, rel=0.01)
    assert phase_margin == pytest.approx(margin, rel=0.01)


def test_first_cut_loop():
    # First cut: Kpd 0.4 V/rad, gm * D 2.5 uA/V, 0.84 GHz/V, 8.1 MHz and 58 degrees
    parameters = loop(kvco_hz_per_v=0.84e9, charge_slope=0.4 * 2.5e-6 * 2 * math.pi * RATIO)
    assert parameters.current_per_radian == pytest.approx(1e-6)
    _, margin = model.crossover(parameters)
    assert model.bandwidth(parameters) == pytest.approx(8.1e6, rel=0.02)
    assert margin == pytest.approx(58, abs=1)


def test_gain_error_moves_the_bandwidth():
    # A gain error of x0.7 or x1.3 gives about 5.7 or 10.5 MHz
    low = model.bandwidth(loop().scaled(0.7))
    high = model.bandwidth(loop().scaled(1.3))
    print(f"x0.7 {low / 1e6:.2f} MHz, x1.3 {high / 1e6:.2f} MHz")
    assert low == pytest.approx(5.7e6, rel=0.05)
    assert high == pytest.approx(10.5e6, rel=0.05)


def test_delay_costs_margin():
    _, with_delay = model.crossover(loop())
    frequency, without = model.crossover(loop(delay_s=0.0))
    assert without - with_delay == pytest.approx(360 * frequency * 1e-9, rel=1e-6)


@pytest.mark.parametrize("poles", [(0.35e-9, 1.05e-9), (1.05e-9, 0.35e-9)])
def test_ring_poles_cost_margin(poles):
    frequency, without = model.crossover(loop())
    moved, with_poles = model.crossover(loop(ring_poles_s=poles))
    expected = sum(math.degrees(math.atan(2 * math.pi * frequency * tau)) for tau in poles)
    print(f"poles cost {without - with_poles:.3f} degrees, atan sum {expected:.3f} at {frequency / 1e6:.3f} MHz")
    assert without - with_poles == pytest.approx(expected, rel=0.03)
    assert moved == pytest.approx(frequency, rel=0.01)


def test_zero_poles_leave_the_loop_as_it_was():
    assert model.crossover(loop(ring_poles_s=(0.0, 0.0))) == model.crossover(loop())
    np.testing.assert_array_equal(model.step_response(loop(ring_poles_s=(0.0,)), 20e-12, 40),
                                  model.step_response(loop(), 20e-12, 40))


@pytest.mark.parametrize("poles", [(), (0.35e-9, 1.05e-9)])
def test_transfer_function_matches_the_gain(poles):
    parameters = loop(ring_poles_s=poles)
    transfer = model.open_loop_transfer(parameters)
    frequency = np.array([1e5, 1e6, 8e6, 3e7])
    ratio = transfer(2j * math.pi * frequency) / model.open_loop_gain(parameters, frequency)
    np.testing.assert_allclose(ratio, 1, atol=1e-6)


def first_order_loop(corner_hz):
    """A loop whose filter is R alone: C1 huge, C2 tiny, no delay."""
    r, kvco = 1e4, 1e9
    current = corner_hz / (r * kvco)
    return model.LoopParameters(REFERENCE_HZ, RATIO, kvco, current * 2 * math.pi * RATIO, r, 1e-3, 1e-18, 0.0)


def test_first_order_noise_shape():
    corner = 5e6
    parameters = first_order_loop(corner)
    frequency = np.logspace(4, 9, 2001)
    transfer = model.ring_noise_transfer(parameters, frequency)
    np.testing.assert_allclose(transfer, frequency ** 2 / (frequency ** 2 + corner ** 2), rtol=1e-3)

    # Find the -3 dB corner
    found = np.interp(0.5, transfer, frequency)
    print(f"ring noise corner {found / 1e6:.4f} MHz")
    assert found == pytest.approx(corner, rel=0.01)
    assert model.bandwidth(parameters) == pytest.approx(corner, rel=0.01)


def test_noise_transfers_at_their_ends():
    parameters = loop()
    low, high = 1e3, 2e9
    assert model.reference_noise_transfer(parameters, low) == pytest.approx(RATIO ** 2, rel=1e-3)
    assert model.reference_noise_transfer(parameters, high) < 1e-3
    assert model.ring_noise_transfer(parameters, low) < 1e-6
    assert model.ring_noise_transfer(parameters, high) == pytest.approx(1, rel=1e-2)
    np.testing.assert_allclose(model.sampler_noise_transfer(parameters, [low, 1e7], 1.14),
                               model.reference_noise_transfer(parameters, [low, 1e7]) / (RATIO * 1.14) ** 2)


def test_filter_against_its_network():
    parameters = loop()
    s = 2j * math.pi * np.logspace(4, 10, 50)
    r, c1, c2 = parameters.r_ohm, parameters.c1_farad, parameters.c2_farad
    capacitor1, capacitor2 = 1 / (s * c1), 1 / (s * c2)

    # Pump into C2 in parallel with R and C1
    shunt = capacitor2 * (r + capacitor1) / (capacitor2 + r + capacitor1)
    np.testing.assert_allclose(model.filter_impedance(parameters, s), shunt, rtol=1e-9)
    np.testing.assert_allclose(model.pump_noise_transfer(parameters, s.imag / (2 * math.pi)),
                               np.abs(shunt) ** 2 * model.control_noise_transfer(parameters, s.imag / (2 * math.pi)),
                               rtol=1e-9)

    # Resistor source in series with C1, divided onto C2
    divided = capacitor2 / (r + capacitor1 + capacitor2)
    expected = 4 * model.BOLTZMANN * 300 * r * np.abs(divided) ** 2
    np.testing.assert_allclose(model.resistor_noise(parameters, s.imag / (2 * math.pi), 300),
                               expected * model.control_noise_transfer(parameters, s.imag / (2 * math.pi)),
                               rtol=1e-9)


def test_jitter_of_a_flat_level():
    # -100 dBc/Hz single-sideband is 2e-10 rad^2/Hz one-sided
    frequency = np.logspace(3, 9, 61)
    psd = model.phase_psd_from_dbc(np.full(frequency.shape, -100.0))
    assert psd[0] == pytest.approx(2e-10)
    expected = math.sqrt(2e-10 * (150e6 - 10e3)) / (2 * math.pi * RING_HZ)
    print(f"flat -100 dBc/Hz: {model.integrated_jitter(frequency, psd, RING_HZ) * 1e12:.3f} ps")
    assert model.integrated_jitter(frequency, psd, RING_HZ) == pytest.approx(expected, rel=1e-9)


def test_jitter_of_a_falling_level():
    # S(f) = a / f^2 integrates to a (1 / f1 - 1 / f2)
    frequency = np.logspace(3, 9, 7)
    psd = 1e2 / frequency ** 2
    expected = math.sqrt(1e2 * (1 / 10e3 - 1 / 150e6)) / (2 * math.pi * RING_HZ)
    assert model.integrated_jitter(frequency, psd, RING_HZ) == pytest.approx(expected, rel=1e-9)
    psd = 1e-3 / frequency
    expected = math.sqrt(1e-3 * math.log(150e6 / 10e3)) / (2 * math.pi * RING_HZ)
    assert model.integrated_jitter(frequency, psd, RING_HZ) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("frequency, psd", [
    (np.logspace(5, 9, 20), np.full(20, 1e-12)),
    (np.logspace(3, 8, 20), np.full(20, 1e-12)),
    (np.logspace(3, 9, 20), np.full(19, 1e-12)),
    (np.logspace(3, 9, 20), np.r_[np.full(19, 1e-12), np.nan]),
    (np.logspace(3, 9, 20)[::-1], np.full(20, 1e-12)),
    (np.array([1e3]), np.array([1e-12])),
])
def test_jitter_refuses_bad_input(frequency, psd):
    with pytest.raises(MeasurementError):
        model.integrated_jitter(frequency, psd, RING_HZ)


def test_tiny_gain_step_matches_the_continuous_loop():
    parameters = loop(charge_slope=SLOPE / 20, c1_farad=4 * 18.6e-12, c2_farad=4 * 1.44e-12, delay_s=0.0)
    frequency, _ = model.crossover(parameters)
    print(f"tiny loop crosses at {frequency / 1e3:.0f} kHz")
    cycles = 600
    sampled = model.step_response(parameters, 20e-12, cycles)

    # Step the continuous error transfer 1 / (1 + G)
    times = np.arange(cycles + 1) / REFERENCE_HZ
    _, continuous = control.step_response(control.feedback(1, model.open_loop_transfer(parameters)), times)
    continuous = 20e-12 * continuous
    assert sampled.min() < -0.3 * 20e-12
    np.testing.assert_allclose(sampled, continuous, rtol=0, atol=0.01 * 20e-12)


@pytest.mark.parametrize("step", [20e-12, -20e-12])
def test_step_settles_from_either_side(step):
    errors = model.step_response(loop(), step, 200)
    assert abs(errors[1]) < abs(step)
    assert np.sign(errors[1] - step) == -np.sign(step)
    assert abs(errors[-1]) < 1e-3 * abs(step)


def test_compressed_pump_slows_the_step():
    linear = model.step_response(loop(), 20e-12, 60)
    curved = model.step_response(loop(charge_curve=compressed_curve()), 20e-12, 60)
    difference = np.sqrt(np.mean((linear - curved) ** 2)) / np.sqrt(np.mean(curved ** 2))
    print(f"slope alone misses the Q(e) step by {100 * difference:.1f} %")
    assert difference > 0.1
    assert curved[5] > linear[5]

    # A straight curve gives the slope's answer
    errors = np.linspace(-50e-12, 50e-12, 11)
    straight = model.step_response(loop(charge_curve=(errors, SLOPE * errors)), 20e-12, 60)
    np.testing.assert_allclose(straight, linear, rtol=0, atol=1e-18)


def test_ring_poles_delay_the_first_correction():
    # The first charge lands at td, so without poles the ring follows vctrl over the rest of the cycle
    poles = (0.35e-9, 1.05e-9)
    plain = model.step_response(loop(), 20e-12, 200)
    lagged = model.step_response(loop(ring_poles_s=poles), 20e-12, 200)
    rest = 1 / REFERENCE_HZ - BUILT["delay_s"]
    expected = float(ring_poles.excess_response(np.array(rest), *poles)) / rest
    ratio = (20e-12 - lagged[1]) / (20e-12 - plain[1])
    print(f"first correction with poles {ratio:.3f} of the one without, {expected:.3f} by hand")
    assert ratio == pytest.approx(expected, rel=0.05)
    assert np.all(lagged[1:6] > plain[1:6])
    assert abs(lagged[-1]) < 1e-3 * 20e-12


def test_continuous_poles_match_the_sampled_loop():
    parameters = loop(charge_slope=SLOPE / 20, c1_farad=4 * 18.6e-12, c2_farad=4 * 1.44e-12, delay_s=0.0,
                      ring_poles_s=(0.35e-9, 1.05e-9))
    cycles = 600
    sampled = model.step_response(parameters, 20e-12, cycles)
    times = np.arange(cycles + 1) / REFERENCE_HZ
    _, continuous = control.step_response(control.feedback(1, model.open_loop_transfer(parameters)), times)
    np.testing.assert_allclose(sampled, 20e-12 * continuous, rtol=0, atol=0.01 * 20e-12)


def test_charge_wraps_over_a_ring_period():
    parameters = loop(charge_curve=compressed_curve())
    period = 1 / RING_HZ
    assert parameters.charge(10e-12) == pytest.approx(float(parameters.charge(10e-12 + period)))
    assert abs(parameters.charge(0.499 * period)) < 0.02 * abs(parameters.charge(40e-12))
    assert parameters.charge(-70e-12) < 0 < parameters.charge(70e-12)


def test_pump_scales_with_trim():
    parameters = loop(charge_curve=compressed_curve())
    half = parameters.scaled(0.5)
    assert half.charge_slope == pytest.approx(SLOPE / 2)
    assert half.charge(30e-12) == pytest.approx(0.5 * parameters.charge(30e-12))


@pytest.mark.parametrize("ratio", [12, 16])
def test_curve_moves_with_ratio(ratio):
    # A curve measured at N = 14 with its null at -10 ps, compressed to 0.5 fC
    errors = np.linspace(-60e-12, 60e-12, 49)
    measured = (errors, 0.5e-15 * np.tanh((errors + 10e-12) / 15e-12))
    moved = loop(ratio=ratio, charge_curve=measured, curve_ratio=14)
    stretch = 14 / ratio
    print(f"N = {ratio}: charge at +40 ps {moved.charge(40e-12) * 1e15:.4f} fC, stretch {stretch:.4f}")

    # Keep the null and the slope through it, and stretch the compression
    assert abs(moved.charge(-10e-12)) < 1e-22
    slope = (moved.charge(-9e-12) - moved.charge(-11e-12)) / 2e-12
    assert slope == pytest.approx(0.5e-15 / 15e-12, rel=0.01)
    expected = stretch * 0.5e-15 * np.tanh(50e-12 / stretch / 15e-12)
    assert moved.charge(40e-12) == pytest.approx(expected, rel=1e-3)
    assert moved.charge(-60e-12) == pytest.approx(-stretch * 0.5e-15 * np.tanh(50e-12 / stretch / 15e-12),
                                                 rel=1e-3)

    # Leave a curve measured at its own ratio alone
    same = loop(ratio=ratio, charge_curve=measured)
    assert same.charge(40e-12) == pytest.approx(0.5e-15 * np.tanh(50e-12 / 15e-12))


def test_curve_with_two_nulls_cannot_move():
    errors = np.linspace(-50e-12, 50e-12, 11)
    charges = np.array([-3, -2, 1, 2, -1, 1, 2, 3, 4, 5, 6]) * 1e-16
    assert loop(charge_curve=(errors, charges)).charge(0.0) == pytest.approx(-1e-16)
    with pytest.raises(MeasurementError):
        loop(ratio=12, charge_curve=(errors, charges), curve_ratio=14)


@pytest.mark.parametrize("changes", [
    {"reference_hz": math.nan}, {"c1_farad": -18.6e-12}, {"c2_farad": 0.0}, {"r_ohm": math.inf},
    {"kvco_hz_per_v": -1.37e9}, {"charge_slope": -SLOPE}, {"ratio": 0}, {"ratio": 14.5},
    {"delay_s": -1e-12}, {"delay_s": 4e-9}, {"delay_s": math.nan}, {"delay_s": None}, {"ratio": True},
    {"charge_curve": ([], [])},
    {"charge_curve": (np.linspace(-50e-12, 50e-12, 11), np.linspace(-1e-15, 1e-15, 10))},
    {"charge_curve": (np.linspace(-30e-12, 30e-12, 11), np.linspace(-1e-15, 1e-15, 11))},
    {"charge_curve": (np.linspace(-50e-12, 50e-12, 11), np.linspace(1e-15, -1e-15, 11))},
    {"charge_curve": (np.linspace(50e-12, -50e-12, 11), np.linspace(-1e-15, 1e-15, 11))},
    {"charge_curve": (np.linspace(-50e-12, 50e-12, 11), np.r_[np.linspace(-1e-15, 1e-15, 10), np.nan])},
    {"charge_curve": (np.linspace(-50e-12, 50e-12, 11),)},
    {"curve_ratio": 0}, {"curve_ratio": 14.0}, {"curve_ratio": True},
    {"ring_poles_s": (-0.3e-9, 1e-9)}, {"ring_poles_s": (math.nan,)}, {"ring_poles_s": (4e-9,)},
])
def test_bad_parameters_raise(changes):
    with pytest.raises(MeasurementError):
        loop(**changes)


def test_step_refuses_bad_input():
    with pytest.raises(MeasurementError):
        model.step_response(loop(), math.nan, 10)
    with pytest.raises(MeasurementError):
        model.step_response(loop(), 20e-12, 0)


def bands(lowest_hz=3.3e9, step=1.025, gain=0.33):
    """A band table with a relative gain per volt around 0.35 V."""
    return lambda band, vctrl: lowest_hz * step ** band * (1 + gain * (vctrl - 0.35))


@pytest.mark.parametrize("ratio", [12, 14, 16])
@pytest.mark.parametrize("offset", [-1.6e-9, 0.0, 0.8e-9])
def test_cold_start_locks_in_time(ratio, offset):
    started = model.cold_start(bands(), 0.7, ratio, loop(charge_curve=compressed_curve()),
                               20e-6, 20e-6, 63e-12, 500e-12, start_offset_s=offset)
    print(f"N = {ratio}, start {offset * 1e9:+.1f} ns: {started.failure or 'locked'}, steps {started.steps}, "
          f"band {started.band}, trim {started.trim}, {started.lock_time_s * 1e6:.2f} us")
    assert started.locked and started.failure is None
    assert started.lock_time_s == pytest.approx(sum(started.steps.values()) / REFERENCE_HZ)
    assert started.lock_time_s < 10e-6
    assert started.steps["search"] == counting.SEARCH_STEP_CYCLES
    assert started.steps["capture"] == counting.LOCK_WINDOWS * counting.LOCK_WINDOW_CYCLES
    assert started.steps["confirm"] == counting.CONFIRM_WINDOWS * counting.LOCK_WINDOW_CYCLES
    frequency = bands()(started.band, started.vctrl_lock)
    assert frequency == pytest.approx(ratio * REFERENCE_HZ, rel=1e-6)
    assert abs(started.capture_errors[-1]) < 1e-12


def test_cold_start_flags_a_failed_search():
    started = model.cold_start(bands(lowest_hz=4.9e9), 0.7, 12, loop(), 20e-6, 20e-6, 63e-12, 500e-12)
    assert not started.locked
    assert started.failure == "search failed"
    assert started.band == 0 and started.lock_time_s == math.inf


def test_cold_start_takes_band_zero_within_two_counts():
    # Band 0 at the low preset one count above the target
    target = float(counting.target_count(12, counting.GAIN_CYCLES)) + 1
    low_share = counting.PRESETS[0]
    lowest = target * counting.PRESCALE * REFERENCE_HZ / counting.GAIN_CYCLES / (1 + 0.33 * (low_share * 0.7 - 0.35))
    started = model.cold_start(bands(lowest_hz=lowest), 0.7, 12, loop(), 20e-6, 20e-6, 63e-12, 500e-12)
    assert started.band == 0 and started.failure != "search failed"


def test_cold_start_refuses_bad_input():
    with pytest.raises(MeasurementError):
        model.cold_start(bands(), 0.7, 17, loop(), 20e-6, 20e-6, 63e-12, 500e-12)
    with pytest.raises(MeasurementError):
        model.cold_start(bands(), math.nan, 14, loop(), 20e-6, 20e-6, 63e-12, 500e-12)
    with pytest.raises(MeasurementError):
        model.cold_start(bands(), 0.7, 14, loop(), -20e-6, 20e-6, 63e-12, 500e-12)


def test_cold_start_flags_a_slow_pull_in():
    started = model.cold_start(bands(), 0.7, 14, loop(), 1e-9, 1e-9, 63e-12, 500e-12)
    assert started.failure == "pull-in did not settle"
    assert started.steps["pull_in"] == counting.PULL_IN_LIMIT_CYCLES
    assert not started.locked and started.lock_time_s == math.inf


def test_slowest_cold_start_over_offsets():
    parameters = loop(charge_curve=compressed_curve())
    slowest = model.slowest_cold_start(bands(), 0.7, 14, parameters, 20e-6, 20e-6, 63e-12, 500e-12, offsets=4)
    runs = [model.cold_start(bands(), 0.7, 14, parameters, 20e-6, 20e-6, 63e-12, 500e-12,
                             start_offset_s=(k / 4 - 0.5) / REFERENCE_HZ) for k in range(4)]
    times = sorted(run.lock_time_s for run in runs)
    print(f"lock times {[round(time * 1e6, 3) for time in times]} us")
    assert times[0] < times[-1]
    assert slowest.lock_time_s == times[-1]


def attempt(steps, failure=None):
    cycles = sum(steps.values())
    if failure:
        return model.ColdStart(False, math.inf, steps, failure=failure)
    return model.ColdStart(True, cycles / REFERENCE_HZ, steps)


STEPS = {"bias": 64, "search": 860, "gain": 576}


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_cold_start_retries_a_failed_attempt(monkeypatch, order):
    runs = [attempt(STEPS | {"pull_in": 200, "capture": 256, "confirm": 384}),
            attempt(STEPS | {"pull_in": 100, "capture": 192, "confirm": 0}, "fired in capture"),
            attempt(STEPS | {"pull_in": 320, "capture": 256, "confirm": 384}),
            attempt(STEPS | {"pull_in": 160, "capture": 64, "confirm": 0}, "fired in capture")][::order]
    calls = iter(runs)
    monkeypatch.setattr(model, "cold_start", lambda *args, **options: next(calls))
    found = model.slowest_cold_start(bands(), 0.7, 14, loop(), 20e-6, 20e-6, 63e-12, 500e-12, offsets=4)

    # The longest failed attempt, then the slowest that locks
    cycles = (sum(STEPS.values()) + 100 + 192) + (sum(STEPS.values()) + 320 + 256 + 384)
    print(f"two attempts: {found.lock_time_s * 1e6:.3f} us")
    assert found.locked and found.attempts == 2 and found.failed_offsets == 2
    assert found.first_failure == "fired in capture"
    assert found.lock_time_s == pytest.approx(cycles / REFERENCE_HZ)
    assert found.steps["pull_in"] == 320


@pytest.mark.parametrize("failure", ["search failed", "no lock voltage in the control range"])
def test_slowest_cold_start_does_not_retry_a_stop(monkeypatch, failure):
    runs = iter([attempt(STEPS | {"pull_in": 200, "capture": 256, "confirm": 384}), attempt(STEPS, failure)])
    monkeypatch.setattr(model, "cold_start", lambda *args, **options: next(runs))
    found = model.slowest_cold_start(bands(), 0.7, 14, loop(), 20e-6, 20e-6, 63e-12, 500e-12, offsets=2)
    assert not found.locked and found.failure == failure and found.failed_offsets == 1


def test_slowest_cold_start_without_retry_or_any_lock(monkeypatch):
    locked = attempt(STEPS | {"pull_in": 200, "capture": 256, "confirm": 384})
    failed = attempt(STEPS | {"pull_in": 100, "capture": 192, "confirm": 0}, "fired in capture")
    runs = iter([locked, failed, failed, failed])
    monkeypatch.setattr(model, "cold_start", lambda *args, **options: next(runs))
    arguments = (bands(), 0.7, 14, loop(), 20e-6, 20e-6, 63e-12, 500e-12)
    assert not model.slowest_cold_start(*arguments, offsets=2, retry=False).locked
    assert not model.slowest_cold_start(*arguments, offsets=2).locked


def test_hand_over_waits_for_quiet_windows():
    parameters = loop(charge_curve=compressed_curve())
    for quiet in (1, 2):
        started = model.cold_start(bands(), 0.7, 14, parameters, 20e-6, 20e-6, 63e-12, 500e-12,
                                   start_offset_s=0.8e-9, quiet_windows=quiet)
        fired = [abs(offset) % (1 / REFERENCE_HZ) > 63e-12 for offset in started.pull_in_errors[:-1]]
        print(f"{quiet} quiet windows: pull-in {started.steps['pull_in']} cycles, last fired at "
              f"{max(np.flatnonzero(fired), default=-1)}")
        assert started.locked
        assert started.steps["pull_in"] >= quiet * counting.LOCK_WINDOW_CYCLES
        assert not any(fired[-quiet * counting.LOCK_WINDOW_CYCLES:])
    with pytest.raises(MeasurementError):
        model.cold_start(bands(), 0.7, 14, parameters, 20e-6, 20e-6, 63e-12, 500e-12, quiet_windows=0)


def test_hand_over_follows_the_logic_by_default():
    parameters = loop(charge_curve=compressed_curve())
    arguments = (bands(), 0.7, 14, parameters, 20e-6, 20e-6, 63e-12, 500e-12)
    default = model.cold_start(*arguments, start_offset_s=0.8e-9)
    logic = model.cold_start(*arguments, start_offset_s=0.8e-9, quiet_windows=counting.QUIET_WINDOWS)
    print(f"default hand-over after {default.steps['pull_in']} cycles of pull-in")
    assert counting.QUIET_WINDOWS == 3
    assert default.steps == logic.steps and default.lock_time_s == logic.lock_time_s


# Listed miss: after pull-in the helper can leave a drift under 0.7 ps a cycle, which a dead sampler
# does not carry out of a 500 ps wide zone within the lock and confirmation windows, so lock is asserted
@pytest.mark.xfail(reason="listed miss: the lock rule cannot see a dead sampler at low residual drift",
                   strict=False)
def test_cold_start_with_a_dead_sampler_stays_unlocked():
    dead = loop().scaled(1e-6)
    for k in range(16):
        started = model.cold_start(bands(), 0.7, 14, dead, 20e-6, 20e-6, 63e-12, 500e-12,
                                   start_offset_s=(k / 16 - 0.5) / REFERENCE_HZ)
        print(f"start {k}/16 of a period: {started.failure or 'locked'}")
        assert not started.locked


def test_noise_by_source():
    parameters = loop()
    frequency = np.logspace(4, 8, 9)
    found = model.phase_noise_by_source(parameters, frequency, ring=1e-10, reference=1e-15, sampler=1e-12,
                                        kpd_v_per_rad=1.14, pump=1e-24, control_voltage=1e-16, temperature_k=300)
    assert sorted(found) == ["control", "pump", "reference", "resistor", "ring", "sampler"]
    np.testing.assert_allclose(found["ring"], 1e-10 * model.ring_noise_transfer(parameters, frequency))
    np.testing.assert_allclose(found["pump"], 1e-24 * model.pump_noise_transfer(parameters, frequency))
    assert set(model.phase_noise_by_source(parameters, frequency, ring=1e-10)) == {"ring"}
    with pytest.raises(MeasurementError):
        model.phase_noise_by_source(parameters, frequency, sampler=1e-12)
    with pytest.raises(MeasurementError):
        model.phase_noise_by_source(parameters, frequency, ring=-1e-10)


def worst_capture_excursion(ratio, drift_s_per_cycle, narrow_zone_s=63e-12):
    """Largest excursion over both start sides, both drift signs and nulls swept over a ring period."""
    parameters = loop(ratio=ratio, charge_curve=compressed_curve())
    period = 1 / parameters.ring_hz
    start = narrow_zone_s - 20e-12
    return max(model.capture_excursion(parameters, side * start, k * period / 16, sign * drift_s_per_cycle)
               for side in (-1, 1) for sign in (-1, 1) for k in range(16))


def test_capture_excursion_follows_the_null():
    parameters = loop(charge_curve=compressed_curve())
    assert model.capture_excursion(parameters, 0.0, 0.0) == 0.0
    assert model.capture_excursion(parameters, 43e-12, 0.0) == pytest.approx(43e-12)
    assert 60e-12 < model.capture_excursion(parameters, 0.0, 60e-12) < 1.3 * 60e-12
    drifting = model.sampled_loop(parameters, 0.0, 2, -4e-12 * REFERENCE_HZ * RING_HZ / 1.37e9,
                                  -4e-12 * REFERENCE_HZ * RING_HZ / 1.37e9)
    assert drifting.errors[1] == pytest.approx(4e-12, rel=1e-3)


@pytest.mark.parametrize("ratio", [12, 16])
@pytest.mark.parametrize("drift", [0.0, 2e-12])
def test_capture_stays_inside_the_wide_zone(ratio, drift):
    # Design review R3: start at the narrow zone less 20 ps with the null anywhere in a ring period
    worst = worst_capture_excursion(ratio, drift)
    print(f"N = {ratio}, drift {drift * 1e12:.0f} ps a cycle: excursion {worst * 1e12:.0f} ps")
    assert worst < 300e-12


@pytest.mark.parametrize("ratio", [12, 16])
def test_capture_at_the_admitted_drift(ratio):
    # The hand-over waits for quiet windows, so a 63 ps zone admits 2 zones over their cycles of drift
    drift = 2 * 63e-12 / (counting.LOCK_WINDOW_CYCLES * counting.QUIET_WINDOWS)
    worst = worst_capture_excursion(ratio, drift)
    print(f"N = {ratio}, drift {drift * 1e12:.2f} ps a cycle: excursion {worst * 1e12:.0f} ps")
    assert worst < 300e-12


def test_ring_jitter_of_a_first_order_loop():
    # a / f^2 through f^2 / (f^2 + fc^2) integrates to a (atan(f2 / fc) - atan(f1 / fc)) / fc
    corner = 5e6
    parameters = first_order_loop(corner)
    frequency = np.logspace(4, math.log10(150e6), 2001)
    level = 2 * 10 ** (-8.8) * 1e12
    found = model.phase_noise_by_source(parameters, frequency, ring=level / frequency ** 2)
    jitter = model.integrated_jitter(frequency, found["ring"], parameters.ring_hz)
    expected = math.sqrt(level * (math.atan(150e6 / corner) - math.atan(10e3 / corner)) / corner)
    expected /= 2 * math.pi * parameters.ring_hz
    print(f"ring jitter {jitter * 1e12:.3f} ps against {expected * 1e12:.3f} ps")
    assert jitter == pytest.approx(expected, rel=1e-3)
