"""Tests of the noise bench's arithmetic."""

import math

import numpy as np
import pytest

from chobrel import MeasurementError, counting, noise


@pytest.mark.parametrize("text, value", [
    ("{3f*cscale}", 3.3e-15), ("2.5f", 2.5e-15), ("{cwire*cscale}", 0.165e-15), ("{7.76meg*rscale}", 9.312e6),
    ("1e-15", 1e-15), ("{(2f+1f)/2}", 1.5e-15),
])
def test_spice_value(text, value):
    assert noise.spice_value(text, {"cscale": 1.1, "cwire": 0.15e-15, "rscale": 1.2}) == pytest.approx(value)


@pytest.mark.parametrize("text, message", [
    ("{3f*nokit}", "no parameter"), ("{3q*cscale}", "unknown scale"), ("{3f*cscale", "cannot read"),
    ("{3f**}", "cannot evaluate"), ("{__import__}", "no parameter"),
])
def test_spice_value_refuses_garbled_text(text, message):
    with pytest.raises(MeasurementError, match=message):
        noise.spice_value(text, {"cscale": 1.0})


def test_hold_capacitance_reads_the_sampler():
    lines = ["N_switch_p_nfet in_p sample hold_p vss nmos_lvt l=20n nfin=4",
             "C_hold_p hold_p vss {3f*cscale}", "C_extra vss hold_p 0.5f", "C_hold_n hold_n vss {3f*cscale}"]
    assert noise.hold_capacitance(lines, "hold_p", {"cscale": 1.1}) == pytest.approx(3.8e-15)
    assert noise.hold_capacitance(lines, "hold_n", {"cscale": 0.9}) == pytest.approx(2.7e-15)
    with pytest.raises(MeasurementError, match="no capacitor"):
        noise.hold_capacitance(lines, "hold_x", {"cscale": 1.0})
    with pytest.raises(MeasurementError, match="not to vss"):
        noise.hold_capacitance(["C_bridge hold_p hold_n 1f"], "hold_p", {})


def test_sampled_density():
    print("kT/C samples held for a reference period")
    variance = 2 * 1.380649e-23 * 300 / 3e-15
    density = noise.sampled_density(variance, 300e6, np.array([1.0, 150e6]))
    assert density[0] == pytest.approx(2 * variance / 300e6, rel=1e-9)
    assert density[1] == pytest.approx(2 * variance / 300e6 * (2 / math.pi) ** 2, rel=1e-9)
    # the one-sided density integrates to the variance
    frequency = np.linspace(0, 300e6 * 200, 2_000_001)
    assert np.trapezoid(noise.sampled_density(variance, 300e6, frequency), frequency) == \
        pytest.approx(variance, rel=0.01)


def test_gated_density():
    frequency = np.array([1e4, 1e6])
    found = noise.gated_density(1e-22, 1e-16, 4 / 14, frequency)
    assert found == pytest.approx(4 / 14 * 1e-22 + (4 / 14) ** 2 * 1e-16 / frequency)
    with pytest.raises(MeasurementError, match="duty"):
        noise.gated_density(1e-22, 1e-16, 1.5, frequency)


def test_worst_ratio_in_both_orders():
    print("worst ratio with unequal jitter, both orders")
    assert noise.worst_ratio({12: 1.4, 13: 1.2, 14: 1.1, 15: 1.0, 16: 0.9}) == 12
    assert noise.worst_ratio({12: 0.9, 13: 1.0, 14: 1.1, 15: 1.2, 16: 1.4}) == 16
    assert noise.worst_ratio({16: 1.4, 12: 1.3}) == 16
    assert noise.worst_ratio({16: 1.3, 12: 1.4}) == 12
    assert noise.worst_ratio({13: 1.3, 14: 1.3}) == 13
    for bad in ({}, {12: float("nan")}, {12: 0.0}, {12: None}):
        with pytest.raises(MeasurementError):
            noise.worst_ratio(bad)


def ring_table(vdd=0.7):
    """A ring whose period grows linearly with the band's capacitance and falls with vctrl."""
    presets = np.array(counting.PRESETS) * vdd

    def frequency(band, vctrl):
        return 4.2e9 * (1 + 0.9 * (vctrl - 0.35)) / (1 - 0.011 * (band - 16))

    table = np.array([[frequency(band, vctrl) for band in noise.BAND_PROBES] for vctrl in presets])
    return table, frequency


def test_band_choice_lands_on_the_target():
    print("band, lock voltage, Kvco and trim from a synthetic band table")
    table, frequency = ring_table()
    curves = noise.band_curves(table, np.arange(32))
    assert curves[1] == pytest.approx([frequency(band, 0.35) for band in range(32)], rel=1e-9)
    for ratio in counting.RATIOS:
        choice = noise.choose_band(curves, ratio, 0.7)
        target = ratio * 300e6
        assert frequency(choice.band, choice.vctrl) == pytest.approx(target, rel=1e-6)
        assert choice.kvco == pytest.approx(4.2e9 * 0.9 / (1 - 0.011 * (choice.band - 16)), rel=1e-6)
        assert abs(frequency(choice.band, 0.35) / target - 1) < 0.011
        low, high = (counting.window_count(frequency(choice.band, share * 0.7), 256, 0.5)
                     for share in (counting.PRESETS[0], counting.PRESETS[2]))
        assert choice.trim == counting.trim_code(high - low, ratio)


def test_band_choice_refuses_a_falling_band():
    table, _ = ring_table()
    curves = noise.band_curves(table[::-1], np.arange(32))
    with pytest.raises(MeasurementError, match="tune up"):
        noise.choose_band(curves, 14, 0.7)


def test_kick_source_carries_its_charge():
    print("kick pulses of 2 fC")
    times = noise.kick_times(1 / 4.2e9)
    line = noise.kick_source(times, "xvco_kicked.ring1_p")
    words = line.split(None, 3)
    assert words[:3] == ["ikick", "0", "xvco_kicked.ring1_p"]
    values = np.array(words[3][4:-1].split(), dtype=float).reshape(-1, 2)
    charge = np.trapezoid(values[:, 1], values[:, 0])
    assert charge == pytest.approx(noise.KICKS * noise.KICK_CHARGE, rel=1e-6)
    centres = [np.average(values[4 * k + 1:4 * k + 5, 0]) for k in range(noise.KICKS)]
    assert centres == pytest.approx(times, abs=1e-14)
    assert len(times) == noise.KICKS and np.all(np.diff(times) > 3 / 4.2e9)


RING_CONTROL = """N1 en_b en vdd vdd pmos_lvt l=20n nfin=2
N5 chain_n bias_ring vdd vdd pmos_lvt l=320n nfin=32
N7 chain_n chain_n vss vss nmos_lvt l=320n nfin=16
R1 chain_n filter_n {1meg*rscale}
N8 filter_n settle chain_n vss nmos_lvt l=20n nfin=2
C1 filter_n vss {20p*cscale}
N10 fix_p filter_n vss vss nmos_lvt l=320n nfin=160
N11 fix_p fix_p vdd vdd pmos_lvt l=40n nfin=32
N13 fix_n fix_n vss vss nmos_lvt l=40n nfin=32
N15 tune_drain vctrl tune_source vss nmos_slvt l=40n nfin=16
R2 tune_source vss {1.5k*rscale}
N16 tune_p tune_p vdd vdd pmos_lvt l=40n nfin=24""".splitlines()


def test_control_groups_follow_the_driven_node():
    print("ring_control's devices grouped by the node each drives")
    groups = noise.control_groups(RING_CONTROL)
    assert groups == {"n1": "tuning_chain", "n5": "fixed_chain", "n7": "fixed_chain", "r1": "line_filter",
                      "n8": "fixed_chain", "n10": "line_drivers", "n11": "line_drivers", "n13": "line_drivers",
                      "n15": "tuning_chain", "r2": "tuning_chain", "n16": "tuning_chain"}
    assert noise.device_group("n.xvco.xcontrol.n11", groups) == "line_drivers"
    assert noise.device_group("r.xbias.r1", groups) == "bias"
    assert noise.device_group("r.xvco.xcontrol.r1", groups) == "line_filter"


@pytest.mark.parametrize("lines, message", [
    (RING_CONTROL + ["N30 stray_node fix_p vdd vdd pmos_lvt l=40n nfin=2"], "no noise group"),
    (RING_CONTROL + ["R3 vdd vss 1k"], "no noise group"),
    (RING_CONTROL + ["R3 chain_n tune_p 1k"], "no noise group"),
    ([line for line in RING_CONTROL if not line.startswith("R1")], "fill the groups"),
])
def test_control_groups_refuse_an_unknown_device(lines, message):
    with pytest.raises(MeasurementError, match=message):
        noise.control_groups(lines)


def test_device_group_refuses_other_blocks():
    groups = noise.control_groups(RING_CONTROL)
    for device in ("n.xvco.xstage1.n1", "n.xvco.xcontrol.n99", "n11"):
        with pytest.raises(MeasurementError):
            noise.device_group(device, groups)


def test_group_densities_split_the_control_noise():
    print("control noise split 0.5, 0.3, 0.2 over three devices in two groups")
    groups = noise.control_groups(RING_CONTROL)
    density = np.array([4e-12, 1e-14])
    shares = {"n.xbias.n3": np.array([0.5, 0.1]), "r.xvco.xcontrol.r1": np.array([0.3, 0.6]),
              "n.xvco.xcontrol.n11": np.array([0.2, 0.3])}
    found = noise.group_densities(density, shares, groups)
    assert set(found) == set(noise.CONTROL_SOURCES)
    assert found["bias"] == pytest.approx([2e-12, 1e-15])
    assert found["line_filter"] == pytest.approx([1.2e-12, 6e-15])
    assert found["line_drivers"] == pytest.approx([0.8e-12, 3e-15])
    assert np.all(found["fixed_chain"] == 0) and np.all(found["tuning_chain"] == 0)
    shares["n.xvco.xcontrol.n13"] = np.array([0.2, 0.0])
    with pytest.raises(MeasurementError, match="more than"):
        noise.group_densities(density, shares, groups)


def test_line_slope_fits_held_levels():
    print("ring at 4.2 GHz with 15 GHz/V on a line, held at 0.30 V and +/- 3 mV")
    levels = [0.30, 0.303, 0.297]
    frequencies = [4.2e9 + 15e9 * (level - 0.30) + 2e11 * (level - 0.30) ** 2 for level in levels]
    assert noise.line_slope(levels, frequencies) == pytest.approx(15e9, rel=1e-3)
    falling = [4.2e9 - 2.1e9 * (level - 0.30) for level in levels]
    assert noise.line_slope(levels, falling) == pytest.approx(-2.1e9, rel=1e-9)


@pytest.mark.parametrize("levels, frequencies, message", [
    ([0.3, 0.3, 0.3], [4.2e9, 4.2e9, 4.2e9], "span"),
    ([0.3], [4.2e9], "two or more"),
    ([0.3, 0.303], [4.2e9, 4.2e9, 4.1e9], "two or more"),
    ([0.3, float("nan")], [4.2e9, 4.2e9], "finite"),
    ([0.3, 0.303], [4.2e9, 0.0], "positive"),
])
def test_line_slope_refuses_garbled_runs(levels, frequencies, message):
    with pytest.raises(MeasurementError, match=message):
        noise.line_slope(levels, frequencies)


def test_weighted_referral_gives_kvco():
    print("tuning lines at 0.3 and -0.3 V/V from vctrl, fixed lines still: the weights give Kvco")
    slopes = {"fix_n": 14.0e9, "fix_p": -13.0e9, "tune_n": 2.3e9, "tune_p": -2.1e9}
    kvco = 0.3 * 2.3e9 + 0.3 * 2.1e9
    weights = noise.line_weights(slopes, kvco)
    assert weights["fix_n"] == pytest.approx(14.0e9 / kvco)
    assert weights["tune_p"] == pytest.approx(-2.1e9 / kvco)
    gains = {"fix_n": 0.0, "fix_p": 0.0, "tune_n": 0.3, "tune_p": -0.3}
    assert noise.referred_gain(weights, gains) == pytest.approx(1.0, rel=1e-12)
    # A swapped sign on one tuning line leaves almost nothing
    assert noise.referred_gain(weights, gains | {"tune_p": 0.3}) == pytest.approx(0.06 / 1.32, rel=1e-9)
    # Twice the slopes give twice the gain
    assert noise.referred_gain(noise.line_weights({line: 2 * slope for line, slope in slopes.items()}, kvco),
                               gains) == pytest.approx(2.0)
    source = noise.weighted_sum_source(weights)
    assert source.startswith("bcontrol control_sum 0 v = ")
    for line in noise.LINE_NODES:
        assert f"v(xvco.{line})" in source


@pytest.mark.parametrize("slopes, kvco, message", [
    ({"fix_n": 1.0, "fix_p": 1.0, "tune_n": 1.0}, 1e9, "not for"),
    ({"fix_n": 1.0, "fix_p": 1.0, "tune_n": 1.0, "tune_p": float("inf")}, 1e9, "slope of tune_p"),
    ({"fix_n": 1.0, "fix_p": 1.0, "tune_n": 1.0, "tune_p": 1.0}, 0.0, "Kvco"),
    ({"fix_n": 1.0, "fix_p": 1.0, "tune_n": 1.0, "tune_p": 1.0}, -1e9, "Kvco"),
])
def test_line_weights_refuse_garbled_slopes(slopes, kvco, message):
    with pytest.raises(MeasurementError, match=message):
        noise.line_weights(slopes, kvco)


def test_referred_gain_refuses_missing_lines():
    weights = {line: 1.0 for line in noise.LINE_NODES}
    with pytest.raises(MeasurementError, match="line gains"):
        noise.referred_gain(weights, {"fix_n": 0.0})
    with pytest.raises(MeasurementError, match="gain of tune_n"):
        noise.referred_gain(weights, {line: float("nan") if line == "tune_n" else 0.0 for line in noise.LINE_NODES})


def test_settled_drift_picks_the_worst_excursion():
    print("a ring 0.1 % fast after its enable, then 0.05 % slow, and the reverse")
    period = 238e-12
    steady = np.cumsum(np.full(60, period))
    assert noise.settled_drift(steady, steady[10]) == pytest.approx(0.0, abs=1e-9)
    excursion = np.zeros(60)
    excursion[15:20], excursion[35:40] = -1e-3, 0.5e-3
    fast_first = np.cumsum(period * (1 + excursion))
    assert noise.settled_drift(fast_first, fast_first[10]) == pytest.approx(-1e-3, rel=1e-6)
    excursion[15:20], excursion[35:40] = 0.5e-3, -1e-3
    slow_last = np.cumsum(period * (1 + excursion))
    assert noise.settled_drift(slow_last, slow_last[10]) == pytest.approx(-1e-3, rel=1e-6)
    # An excursion before the start does not count
    assert noise.settled_drift(slow_last, slow_last[41]) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasurementError, match="fewer than"):
        noise.settled_drift(steady, steady[55])
    with pytest.raises(MeasurementError, match="time order"):
        noise.settled_drift(steady[::-1], steady[30])


def test_largest_in_both_orders():
    print("largest sources with unequal jitter, both orders")
    assert noise.largest({"bias": 0.2, "line_filter": 0.4, "ring": 0.7}, 2) == [("ring", 0.7), ("line_filter", 0.4)]
    assert noise.largest({"ring": 0.4, "line_filter": 0.7, "bias": 0.2}, 2) == [("line_filter", 0.7), ("ring", 0.4)]
    assert noise.largest({"b": 0.5, "a": 0.5}, 1) == [("a", 0.5)]
    for bad in ({"ring": float("nan")}, {"ring": -0.1}, {"ring": None}):
        with pytest.raises(MeasurementError):
            noise.largest(bad, 1)


def test_device_jitter_splits_the_bias_source():
    print("two devices sharing the noise at vctrl 3:1")
    from chobrel import model
    loop = model.LoopParameters(reference_hz=300e6, ratio=14, kvco_hz_per_v=1.37e9, charge_slope=5.3e-5,
                                r_ohm=6.4e3, c1_farad=18.6e-12, c2_farad=1.44e-12, delay_s=1e-9)
    control = np.full(noise.GRID.shape, 1e-13)
    whole = model.integrated_jitter(noise.GRID, control * model.control_noise_transfer(loop, noise.GRID),
                                    loop.ring_hz) * 1e12
    found = noise.device_jitter(loop, noise.GRID, control, {"a": np.full(noise.GRID.shape, 0.75),
                                                            "b": np.full(noise.GRID.shape, 0.25)})
    assert found["a"] == pytest.approx(whole * math.sqrt(0.75), rel=1e-9)
    assert found["b"] == pytest.approx(whole * 0.5, rel=1e-9)
    assert math.hypot(found["a"], found["b"]) == pytest.approx(whole, rel=1e-9)


def test_charge_levels_reach_past_the_slow_null():
    print("charge run landing 4 ps late around a null at -14.3 ps")
    from chobrel import charge

    def settled(levels_ps):
        levels = [level * 1e-12 for level in levels_ps]
        errors = np.array(levels) + 4e-12
        return errors, 0.038e-15 / 1e-12 * 20e-12 * np.tanh((errors + 14.3e-12) / 20e-12), levels

    errors, charges, levels = settled(noise.CHARGE_LEVELS_PS)
    null, slope = charge.null_and_slope(*charge.settled_curve(errors, charges, levels))
    assert null == pytest.approx(-14.3e-12, abs=0.5e-12)
    # A tanh over +/-12 ps fits a line a little under its slope at the centre
    assert slope == pytest.approx(0.038e-15 / 1e-12, rel=0.08)
    assert charge.placement_misses(errors, charges, levels, null, tolerance=5e-12) == []

    # The levels that stopped at -15 ps never reach the null
    errors, charges, levels = settled((-15, -15, -9, -9, -3, -3, 12, 12, 12))
    with pytest.raises(MeasurementError, match="0 times"):
        charge.null_and_slope(*charge.settled_curve(errors, charges, levels))
