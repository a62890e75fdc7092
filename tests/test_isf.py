"""Tests of the impulse sensitivity and the ring's phase noise."""

import math

import numpy as np
import pytest

from chobrel import MeasurementError, isf

PERIOD = 1 / 4.2e9
CHARGE = 2e-15
KICKS = 24

# Phase advance per coulomb of the synthetic ring: a first harmonic and a mean, so a sign swap shows
PEAK = 1.2e13
MEAN = 0.3e13


def true_sensitivity(phase):
    return PEAK * np.sin(2 * np.pi * phase) + MEAN


def synthetic_ring(drift=0.0, settle_share=0.5):
    """Crossings of a quiet and a kicked ring in one run, and the kick centres.

    The ring's period drifts by `drift` over the run. After each kick the
    first crossing carries only settle_share of the shift, as a ring whose
    amplitude recovers over a cycle would.
    """
    count = 120
    periods = PERIOD * (1 + drift * np.arange(count) / count)
    quiet = 1e-9 + np.concatenate(([0.0], np.cumsum(periods[:-1])))
    kicks = quiet[10] + np.array([k * 3 * PERIOD + k * PERIOD / KICKS + 0.37 * PERIOD for k in range(KICKS)])
    lag = np.zeros(count)
    total = 0.0
    for time in kicks:
        index = np.searchsorted(quiet, time)
        local = (time - total - quiet[index - 1]) / (quiet[index] - quiet[index - 1])
        shift = -true_sensitivity(local % 1.0) * CHARGE * PERIOD / (2 * np.pi)
        lag[index] += settle_share * shift
        lag[index + 1:] += shift
        total += shift
    return quiet, quiet + lag, kicks


def test_sensitivity_matches_the_synthetic_ring():
    print("reading 24 kicks of a ring whose response is known")
    quiet, kicked, kicks = synthetic_ring()
    found = isf.sensitivity(quiet, kicked, kicks, CHARGE)
    assert len(found.phases) == KICKS
    assert np.all(np.diff(found.phases) > 0)
    assert found.values == pytest.approx(true_sensitivity(found.phases), rel=1e-3, abs=1e-4 * PEAK)
    assert found.period_s == pytest.approx(PERIOD, rel=1e-9)


def test_sensitivity_sign_and_scale():
    print("checking that a late ring is negative and the charge scales the result")
    quiet, kicked, kicks = synthetic_ring()
    found = isf.sensitivity(quiet, kicked, kicks, CHARGE)
    doubled = isf.sensitivity(quiet, kicked, kicks, 2 * CHARGE)
    assert doubled.values == pytest.approx(found.values / 2)
    swapped = isf.sensitivity(kicked, quiet, kicks, CHARGE)
    assert not np.allclose(swapped.values, true_sensitivity(swapped.phases), rtol=0.1)
    assert found.dc == pytest.approx(MEAN, rel=0.02)
    assert found.rms == pytest.approx(math.sqrt(PEAK ** 2 / 2 + MEAN ** 2), rel=0.02)


def test_sensitivity_follows_a_drifting_period():
    print("reading kicks while the ring's period drifts by 0.5 %")
    quiet, kicked, kicks = synthetic_ring(drift=0.005)
    found = isf.sensitivity(quiet, kicked, kicks, CHARGE)
    assert found.values == pytest.approx(true_sensitivity(found.phases), rel=0.02, abs=0.01 * PEAK)


def test_sensitivity_reads_after_settling():
    print("reading kicks whose first crossing has not settled")
    quiet, kicked, kicks = synthetic_ring(settle_share=0.0)
    found = isf.sensitivity(quiet, kicked, kicks, CHARGE)
    assert found.values == pytest.approx(true_sensitivity(found.phases), rel=1e-3, abs=1e-4 * PEAK)


@pytest.mark.parametrize("garble, message", [
    (lambda q, k, t: (q, k[:3], t), "too few"),
    (lambda q, k, t: (q, np.where(np.arange(len(k)) == 40, np.nan, k), t), "finite"),
    (lambda q, k, t: (q, k, t[::-1]), "time order"),
    (lambda q, k, t: (q, k + PERIOD / 3, t), "quarter"),
    (lambda q, k, t: (q, k, t[:1]), "two or more"),
    (lambda q, k, t: (q[q > t[0]], k, t), "before the first kick"),
    (lambda q, k, t: (q[q < t[-1]], k, t), "no settled crossing"),
])
def test_sensitivity_refuses_bad_inputs(garble, message):
    print(f"garbled input: {message}")
    quiet, kicked, kicks = synthetic_ring()
    with pytest.raises(MeasurementError, match=message):
        isf.sensitivity(*garble(quiet, kicked, kicks), CHARGE)


def test_zero_charge_fails():
    quiet, kicked, kicks = synthetic_ring()
    with pytest.raises(MeasurementError, match="charge"):
        isf.sensitivity(quiet, kicked, kicks, 0.0)


@pytest.mark.parametrize("delay_share", [0.3, 0.7])
def test_node_delay(delay_share):
    print(f"node delayed by {delay_share} of a period")
    time = np.linspace(0, 3 * PERIOD, 3001)
    reference = np.tanh(3 * np.sin(2 * np.pi * time / PERIOD))
    node = np.tanh(3 * np.sin(2 * np.pi * (time - delay_share * PERIOD) / PERIOD))
    assert isf.node_delay(time, reference, node, PERIOD) == pytest.approx(delay_share * PERIOD, abs=1e-3 * PERIOD)
    assert isf.node_delay(time, node, reference, PERIOD) == pytest.approx((1 - delay_share) * PERIOD,
                                                                          abs=1e-3 * PERIOD)


def test_node_delay_refuses_short_or_flat_waveforms():
    time = np.linspace(0, PERIOD / 2, 100)
    with pytest.raises(MeasurementError, match="shorter"):
        isf.node_delay(time, np.sin(time / PERIOD), np.sin(time / PERIOD), PERIOD)
    time = np.linspace(0, 2 * PERIOD, 100)
    with pytest.raises(MeasurementError, match="flat"):
        isf.node_delay(time, np.ones(100), np.sin(time / PERIOD), PERIOD)


def flat(value, points=32):
    phases = np.arange(points) / points
    return isf.Sensitivity(phases, np.full(points, value), PERIOD)


def test_white_noise_against_a_hand_computed_case():
    print("flat sensitivity 1e13 rad/C and 4e-22 A^2/Hz white noise")
    # L(1 MHz) = 10 log10(h^2 W / (2 (2 pi 1e6)^2)) = 10 log10(1e26 * 4e-22 / 7.8957e13) = -92.953 dBc/Hz,
    # the same as Gamma_rms^2 W / (2 q_max^2 dw^2) with Gamma_rms 0.5 and q_max 50 fC
    phases = np.arange(16) / 16
    node = isf.NodeNoise(phases, 0.0, np.full(16, 4e-22), np.zeros((1, 16)))
    noise = isf.phase_noise(flat(1e13), [node])
    assert noise.dbc(1e6) == pytest.approx(-92.953, abs=0.002)
    assert noise.dbc(1e7) == pytest.approx(-112.953, abs=0.002)
    assert noise.flicker == 0


def test_noise_only_where_the_sensitivity_is_high():
    print("white noise on for the half cycle where a sine sensitivity is positive")
    points = 64
    phases = np.arange(points) / points
    sensitivity = isf.Sensitivity(phases, 1e13 * np.sin(2 * np.pi * phases), PERIOD)
    gate = (phases < 0.5).astype(float)
    node = isf.NodeNoise(phases, 0.0, 4e-22 * gate, np.zeros((1, points)))
    noise = isf.phase_noise(sensitivity, [node])
    # mean of sin^2 over the half cycle that is on is 1/4
    assert noise.white == pytest.approx(1e26 * 4e-22 / 4, rel=1e-3)

    # A node delayed by half a period sees the negative half, with the same square
    delayed = isf.NodeNoise(phases, PERIOD / 2, 4e-22 * gate, np.zeros((1, points)))
    assert isf.phase_noise(sensitivity, [delayed]).white == pytest.approx(noise.white, rel=1e-3)


def test_flicker_takes_the_mean_sensitivity():
    print("flicker through a sensitivity with a mean")
    points = 32
    phases = np.arange(points) / points
    sensitivity = isf.Sensitivity(phases, 1e13 * (0.3 + np.sin(2 * np.pi * phases)), PERIOD)
    node = isf.NodeNoise(phases, 0.0, np.zeros(points), np.full((1, points), 1e-17))
    noise = isf.phase_noise(sensitivity, [node])
    assert noise.flicker == pytest.approx((0.3e13) ** 2 * 1e-17, rel=1e-6)


def test_flicker_of_separate_devices_adds():
    print("two devices on opposite halves of a sine sensitivity")
    points = 64
    phases = np.arange(points) / points
    sensitivity = isf.Sensitivity(phases, 1e13 * np.sin(2 * np.pi * phases), PERIOD)
    first = (phases < 0.5).astype(float)
    rows = np.vstack([1e-17 * first, 1e-17 * (1 - first)])
    noise = isf.phase_noise(sensitivity, [isf.NodeNoise(phases, 0.0, np.zeros(points), rows)])
    one = np.mean(1e13 * np.sin(2 * np.pi * phases) * np.sqrt(1e-17 * first)) ** 2
    assert noise.flicker == pytest.approx(2 * one, rel=1e-6)
    assert noise.flicker > 1e-3 * 1e26 * 1e-17


def test_corner_frequency():
    noise = isf.PhaseNoise(white=2.0, flicker=2e6)
    assert noise.corner_hz == pytest.approx(1e6)
    assert noise.psd(1e6) == pytest.approx(4.0 / (2 * np.pi * 1e6) ** 2)


@pytest.mark.parametrize("change, message", [
    (dict(white=np.full(15, 1e-22)), "bias points"),
    (dict(white=np.full(16, -1e-22)), "negative"),
    (dict(flicker=np.zeros(16)), "row per device"),
    (dict(phases=np.arange(16) / 20), "evenly"),
    (dict(white=np.full(16, np.nan)), "finite"),
])
def test_phase_noise_refuses_bad_inputs(change, message):
    fields = dict(phases=np.arange(16) / 16, delay_s=0.0, white=np.full(16, 1e-22), flicker=np.zeros((1, 16)))
    fields |= change
    with pytest.raises(MeasurementError, match=message):
        isf.phase_noise(flat(1e13), [isf.NodeNoise(**fields)])
    with pytest.raises(MeasurementError, match="no node"):
        isf.phase_noise(flat(1e13), [])
