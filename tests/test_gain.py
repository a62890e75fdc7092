"""Tests of the gain bench's arithmetic."""

import numpy as np
import pytest

from chobrel import MeasurementError, charge, counting, gain
from chobrel.filter_fit import FilterFit

VDD = 0.7


def case(ratio, bandwidth_mhz, margin):
    return gain.Case(ratio, 19, 58, 16, bandwidth_mhz * 1e6, margin, 3e6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_cases_both_orders(order):
    print(f"picking the worst loop cases, order {order}")
    cases = [case(12, 9.1, 61.0), case(14, 8.0, 57.5), case(16, 6.2, 59.0)][::order]
    margin, spread = gain.worst_cases(cases)
    assert margin.ratio == 14
    assert spread.ratio == 16


@pytest.mark.parametrize("order", [1, -1])
def test_worst_bandwidth_is_by_ratio_to_target(order):
    print(f"weighing a high and a low bandwidth by their ratio to 8 MHz, order {order}")
    cases = [case(12, 11.0, 60.0), case(16, 5.9, 60.0)][::order]
    _, spread = gain.worst_cases(cases)
    # 11 / 8 = 1.375 lies further from 1 than 8 / 5.9 = 1.356, although 5.9 is further from 8 in MHz
    assert spread.ratio == 12


def test_worst_cases_bad_input():
    print("refusing no cases and a case without a bandwidth")
    with pytest.raises(MeasurementError):
        gain.worst_cases([])
    with pytest.raises(MeasurementError):
        gain.worst_cases([case(12, float("nan"), 60.0)])


def test_delta_counts_known():
    print("counting a 4.0 and 4.4 GHz ring over 256 reference cycles")
    least, most, low, high = gain.delta_counts(4.0e9 + 1e6, 4.4e9 + 1e6)
    # 256 cycles of the ring divided by 4 at 300 MHz: f * 256 / 1.2 GHz counts
    assert low == (853, 854)
    assert high == (938, 939)
    assert (least, most) == (84, 86)


def test_delta_counts_swapped_presets_fail():
    print("refusing a ring that slows as vctrl rises")
    least, most, _, _ = gain.delta_counts(4.4e9, 4.0e9)
    with pytest.raises(MeasurementError):
        counting.trim_code(most, 14)


def tuning():
    middle = {band: 3.0e9 * 1.02 ** band for band in range(32)}
    presets = {19: (middle[19] * 0.95, middle[19] * 1.04)}
    return gain.Tuning(VDD, middle, presets), middle


def test_tuning_through_presets():
    print("passing the parabola through the three presets")
    table, middle = tuning()
    voltages = [share * VDD for share in counting.PRESETS]
    values = [table(19, voltage) for voltage in voltages]
    assert values == pytest.approx([middle[19] * 0.95, middle[19], middle[19] * 1.04], rel=1e-12)
    assert table(5, voltages[1]) == middle[5]
    slope = table.slope(19, voltages[1])
    assert slope == pytest.approx((values[2] - values[0]) / (voltages[2] - voltages[0]), rel=0.02)


def test_tuning_refuses_unknown_points():
    print("refusing a band read away from the mid preset and a curve that falls")
    table, middle = tuning()
    with pytest.raises(MeasurementError):
        table(5, 0.3)
    with pytest.raises(MeasurementError):
        gain.Tuning(VDD, middle, {19: (middle[19] * 1.05, middle[19] * 1.1)})


def test_search_bands_nearest():
    print("searching a table 2 % a band")
    _, middle = tuning()
    bands = gain.search_bands(middle)
    for ratio, band in bands.items():
        target = ratio * 300e6
        assert abs(middle[band] / target - 1) <= 0.011
        assert all(abs(middle[band] - target) <= abs(middle[other] - target) + 0.002 * target
                   for other in (band - 1, band + 1) if other in middle)


def test_trimmed_loop_scales_pump():
    print("scaling the pump's charge from trim 16 to trim 8")
    errors = np.array([-50e-12, -10e-12, 0.0, 10e-12, 50e-12])
    curve = charge.ChargeCurve(errors=errors, charges=5e-5 * errors, null_s=0.0, slope=5e-5, share=1.0,
                               large_share=1.0, centre_s=0.7e-9, delay_s=0.7e-9, gate_periods=4.0,
                               gate_centre_s=0.7e-9, kpd_v_per_rad=1.1, ring_hz=4.2e9,
                               reference_period_s=1 / 300e6, settled_error=0.0)
    fit = FilterFit(6.4e3, 18.6e-12, 1.44e-12, 0.0)
    half = gain.trimmed_loop(curve, fit, 14, 1.37e9, 8)
    full = gain.trimmed_loop(curve, fit, 14, 1.37e9, 16)
    assert half.charge_slope == pytest.approx(full.charge_slope / 2)
    assert half.charge(20e-12) == pytest.approx(full.charge(20e-12) / 2)
    assert full.r_ohm == 6.4e3 and full.delay_s == 0.7e-9
    assert full.curve_ratio == charge.RATIO


def test_measured_figures():
    print("reading .meas results and refusing missing or garbled ones")
    log = "up_ua_mid           =  1.831208e+01 from=  3.500000e-09 to=  3.952500e-09\n" \
          "dn_ua_mid = 19.3\nnoise = here\n"
    assert gain.measured_figures(log, ("up_ua_mid", "dn_ua_mid"), "fll") == {"up_ua_mid": 18.31208,
                                                                              "dn_ua_mid": 19.3}
    with pytest.raises(MeasurementError):
        gain.measured_figures(log, ("up_ua_low",), "fll")
    with pytest.raises(MeasurementError):
        gain.measured_figures("up_ua_mid = 1.2.3e+01\n", ("up_ua_mid",), "fll")
    with pytest.raises(MeasurementError):
        gain.measured_figures("", ("up_ua_mid",), "fll")


def pulses(widths, step=1e-12):
    """up and dn pulses that the dead-zone run would give for qualified widths in ps."""
    edges = [gain.ZONE_FIRST_EDGE + k / 300e6 for k in range(len(gain.ZONE_SKEWS))]
    time = np.arange(0, edges[-1] + 1e-9, step)
    up, down = np.zeros_like(time), np.zeros_like(time)
    for edge, skew, name in zip(edges, gain.ZONE_SKEWS, gain.ZONE_NAMES):
        if name is None or widths.get(name) is None:
            continue
        start = edge + min(skew, 0) + abs(skew) - widths[name] * 1e-12
        output = up if skew > 0 else down
        output[(time >= start) & (time < start + widths[name] * 1e-12)] = VDD
    return time, up, down, edges


def test_dead_zones_known():
    print("reading zones of 60, 65, 500 and 480 ps from their pulses")
    widths = {"narrow_up": 90, "narrow_dn": 85, "wide_up": 500, "wide_dn": 520}
    time, up, down, edges = pulses(widths)
    zones = gain.dead_zones(time, up, down, VDD, edges)
    assert zones["narrow_up_zone_ps"] == pytest.approx(60, abs=2)
    assert zones["narrow_dn_zone_ps"] == pytest.approx(65, abs=2)
    assert zones["wide_up_zone_ps"] == pytest.approx(500, abs=2)
    assert zones["wide_dn_zone_ps"] == pytest.approx(480, abs=2)


def test_dead_zones_missing_pulse():
    print("refusing a run in which the wide zone lets no pulse through")
    widths = {"narrow_up": 90, "narrow_dn": 85, "wide_up": None, "wide_dn": 520}
    time, up, down, edges = pulses(widths)
    with pytest.raises(MeasurementError):
        gain.dead_zones(time, up, down, VDD, edges)
