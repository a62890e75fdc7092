"""Tests of the mismatch bench's worst seeds, spread and ring measurement."""

import math

import numpy as np
import pytest

from chobrel import MeasurementError, mismatch

SEEDS = tuple(range(1, 11))
VDD = 0.70
RING = ("xvco.ring1_p", "xvco.ring1_n", "xvco.ring2_p", "xvco.ring2_n", "out_p", "out_n",
        "xvco.ring4_p", "xvco.ring4_n")


def sine(frequencies, amplitude=0.7, stop=3.6e-9, step=1e-12):
    """Differential ring output whose frequency follows a function of time."""
    time = np.arange(0, stop + step / 2, step)
    rate = np.array([frequencies(at) for at in time])
    phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * step)))
    return time, amplitude * np.sin(phase + 0.3)


def test_worst_seeds_are_picked_in_either_order():
    print("the highest and the lowest seed follow their values when two seeds swap them")
    values = {seed: 4.0e9 + 1e7 * seed for seed in SEEDS}
    values[3], values[7] = 4.9e9, 3.1e9
    assert mismatch.highest(values) == (3, pytest.approx(4.9e9))
    assert mismatch.lowest(values) == (7, pytest.approx(3.1e9))
    values[3], values[7] = 3.1e9, 4.9e9
    assert mismatch.highest(values) == (7, pytest.approx(4.9e9))
    assert mismatch.lowest(values) == (3, pytest.approx(3.1e9))


def test_spread_and_sigma_of_known_seeds():
    print("seeds 0 to 9 % above a 4 GHz nominal spread 9 % with a sigma of 3.03 %")
    values = {seed: 4.0e9 * (1 + 0.01 * (seed - 1)) for seed in SEEDS}
    assert mismatch.spread_pct(values, 4.0e9) == pytest.approx(9.0, abs=1e-9)
    assert mismatch.sigma_pct(values, 4.0e9) == pytest.approx(3.0277, abs=1e-4)

    # The nominal divides, so twice the nominal halves both
    assert mismatch.spread_pct(values, 8.0e9) == pytest.approx(4.5, abs=1e-9)
    assert mismatch.sigma_pct(values, 8.0e9) == pytest.approx(1.5138, abs=1e-4)


def test_missing_or_garbled_seeds_fail():
    print("a missing, extra, negative, infinite or non-numeric seed and a bad nominal all fail")
    good = {seed: 4.0e9 for seed in SEEDS}
    cases = [{seed: 4.0e9 for seed in SEEDS[:-1]},
             good | {11: 4.0e9},
             good | {4: -4.0e9},
             good | {4: 0.0},
             good | {4: float("inf")},
             good | {4: float("nan")},
             good | {4: "4.0e9"},
             good | {4: None},
             {}]
    for values in cases:
        for pick in (mismatch.highest, mismatch.lowest):
            with pytest.raises(MeasurementError):
                pick(values)
        with pytest.raises(MeasurementError):
            mismatch.spread_pct(values, 4.0e9)
    for nominal in (0.0, -4.0e9, float("nan"), None):
        with pytest.raises(MeasurementError):
            mismatch.spread_pct(good, nominal)
        with pytest.raises(MeasurementError):
            mismatch.sigma_pct(good, nominal)


def test_frequency_of_a_steady_ring():
    print("a steady 4.2 GHz ring reads 4.2 GHz within 0.01 %, and a 2.1 GHz one half of it")
    time, output = sine(lambda at: 4.2e9)
    assert mismatch.settled_frequency(time, output, 1.6e-9, 2.8e-9, VDD) == pytest.approx(4.2e9, rel=1e-4)
    time, output = sine(lambda at: 2.1e9)
    assert mismatch.settled_frequency(time, output, 1.6e-9, 3.6e-9, VDD) == pytest.approx(2.1e9, rel=1e-4)


def test_unsettled_dying_or_truncated_rings_fail():
    print("a ring that drifts 2 %, one that dies, a flat output, a short run and garbled samples all fail")
    time, output = sine(lambda at: 4.2e9 * (1 + 0.02 * at / 3.6e-9 * 3))
    with pytest.raises(MeasurementError, match="not settled"):
        mismatch.settled_frequency(time, output, 1.6e-9, 2.8e-9, VDD)
    time, output = sine(lambda at: 4.2e9)
    with pytest.raises(MeasurementError, match="swings"):
        mismatch.settled_frequency(time, output * np.exp(-time / 0.8e-9), 1.6e-9, 2.8e-9, VDD)
    with pytest.raises(MeasurementError):
        mismatch.settled_frequency(time, np.zeros_like(time), 1.6e-9, 2.8e-9, VDD)
    cut = time < 2.5e-9
    with pytest.raises(MeasurementError, match="covers"):
        mismatch.settled_frequency(time[cut], output[cut], 1.6e-9, 2.8e-9, VDD)
    garbled = output.copy()
    garbled[2000] = float("nan")
    with pytest.raises(MeasurementError):
        mismatch.settled_frequency(time, garbled, 1.6e-9, 2.8e-9, VDD)
    with pytest.raises(MeasurementError):
        mismatch.settled_frequency(time, output[:-5], 1.6e-9, 2.8e-9, VDD)


def test_held_nodes_leave_bias_and_vco_free():
    print("the ring's nodes and its loads' nodes are held, and every node of bias and vco and on their lines stays free")
    lines = ["vdd vdd 0 {vdd}",
             "xbias vdd 0 vdd bias_n bias_p bias_ring bias",
             "xvco vdd 0 en_ring 0 vctrl bias_n bias_ring band0 out_p out_n tap vco",
             "xpulser vdd 0 0 tap ref_buf sample sample_b gate gate_b ref_pulser",
             "xdivider vdd 0 en_ring tap 0 vdd 0 div divider",
             "vctrl vctrl 0 0.35"]
    names = ["vdd", "bias_n", "bias_p", "bias_ring", "vctrl", "tap", "en_ring", "band0", "xbias.en_b", "xbias.core",
             "xvco.fix_n", "xvco.tune_p", "xvco.xcontrol.filter", "xvco.xstage1.rail_pp", *RING,
             "xdivider.state1", "xpulser.count3", "gate_b", "div"]
    held = mismatch.held_nodes(names, RING, lines)
    assert held[:len(RING)] == list(RING)
    assert sorted(held[len(RING):]) == ["div", "gate_b", "xdivider.state1", "xpulser.count3"]
    with pytest.raises(MeasurementError):
        mismatch.held_nodes([name for name in names if name != "xvco.ring2_n"], RING, lines)
    with pytest.raises(MeasurementError):
        mismatch.held_nodes([name for name in names if not name.startswith(("xdivider", "xpulser"))], RING, lines)
    with pytest.raises(MeasurementError):
        mismatch.held_nodes(names, RING, [line for line in lines if not line.startswith("x")])


def test_settings_cover_the_range_ends():
    print("band 0 sits at 2/7 of vdd, band 31 at 5/7 and the fixed codes in a mid band at 1/2")
    assert mismatch.SETTINGS["low"][:2] == (0, pytest.approx(2 / 7))
    assert mismatch.SETTINGS["high"][:2] == (31, pytest.approx(5 / 7))
    assert mismatch.SETTINGS["fixed"][:2] == (16, pytest.approx(1 / 2))
