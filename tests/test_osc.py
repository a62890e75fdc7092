"""Tests of the osc bench's segment plan, search and lock arithmetic."""

import numpy as np
import pytest

from chobrel import MeasurementError, counting, osc

VDD = 0.70


def synthetic_table(base=3.0e9, step=1.025, tuning_share=0.10):
    """Bands a fixed ratio apart, each rising linearly across the control range by tuning_share."""
    table = {}
    bottom, top = counting.CONTROL_RANGE
    for band in range(counting.BANDS):
        low = base * step ** band
        for fraction in osc.CURVE_FRACTIONS:
            table[band, fraction] = low * (1 + tuning_share * (fraction - bottom) / (top - bottom))
    return table


def test_gray_order_flips_one_bit_a_step():
    print("the Gray order visits every band once and flips exactly one bit a step")
    order = [osc.gray(index) for index in range(counting.BANDS)]
    assert sorted(order) == list(range(counting.BANDS))
    assert all(bin(one ^ other).count("1") == 1 for one, other in zip(order, order[1:]))


def test_settle_follows_what_changed():
    print("a control step waits longest, band3, band4 or several bits next, one low bit least, and the first window waits for the start")
    plan = [(0, 0.2), (1, 0.2), (2, 0.2), (2, 0.35), (3, 0.35), (1, 0.35), (5, 0.35), (13, 0.35), (29, 0.35)]
    assert osc.settle_times(plan) == [osc.FIRST_SETTLE, osc.BIT_SETTLE, osc.BITS_SETTLE, osc.CONTROL_SETTLE,
                                      osc.BIT_SETTLE, osc.BIT_SETTLE, osc.BIT_SETTLE, osc.BITS_SETTLE, osc.BITS_SETTLE]
    assert osc.CONTROL_SETTLE > osc.BITS_SETTLE > osc.BIT_SETTLE


def test_search_and_lock_on_a_synthetic_bank():
    print("N = 14 on a bank 2.5 % apart: the chosen band's lock lies within half a band step of the middle")
    table = synthetic_table()
    band = osc.search_ratio(table, 14)
    middle = table[band, counting.PRESETS[1]]
    assert abs(middle / 4.2e9 - 1) < 0.0125 + 0.002
    found = osc.lock(table, band, 14, VDD)
    assert found["failed"] is False
    assert abs(found["share"] - 50) < 100 * 0.0125 / 0.10 + 2
    assert found["kvco"] == pytest.approx(table[band, counting.CONTROL_RANGE[0]] * 0.10 / (3 / 7 * VDD))


def test_lock_share_moves_the_right_way():
    print("a band that runs 2 % fast locks below the middle, and one 2 % slow above it")
    table = synthetic_table(base=4.2e9 / 1.05 * 1.02, step=1.0, tuning_share=0.10)
    assert osc.lock(table, 0, 14, VDD)["share"] < 40
    table = synthetic_table(base=4.2e9 / 1.05 * 0.98, step=1.0, tuning_share=0.10)
    assert osc.lock(table, 0, 14, VDD)["share"] > 60


def test_end_band_rule():
    print("a target in band 0's range below its middle is taken, and one far below sets search_failed")
    table = synthetic_table(base=3.6e9 / 1.03)
    band = osc.search_ratio(table, 12)
    assert band == 0
    assert osc.lock(table, band, 12, VDD)["failed"] is False
    table = synthetic_table(base=3.6e9 * 1.01)
    assert osc.search_ratio(table, 12) == 0
    found = osc.lock(table, 0, 12, VDD)
    assert found["failed"] is True
    assert found["share"] < 0


def test_missing_band_fails():
    print("a table without the chosen band's presets fails")
    table = synthetic_table()
    del table[14, counting.PRESETS[0]]
    with pytest.raises(MeasurementError):
        osc.lock(table, 14, 14, VDD)
    del table[20, counting.PRESETS[1]]
    with pytest.raises(MeasurementError):
        osc.search_ratio(table, 16)


class Raw:
    def __init__(self, time, data):
        self.time = time
        self.data = data

    def __getitem__(self, name):
        if name not in self.data:
            raise MeasurementError(f"no vector {name}")
        return self.data[name]


def settle_raw(frequency, fix_n, fix_p, stop=11e-9):
    time = np.arange(0, stop, 0.5e-12)
    wave = 0.3 * np.sin(2 * np.pi * frequency * time)
    ripple = 1e-3 * np.sin(2 * np.pi * 2 * frequency * time)
    settling = 2e-3 * (1 - np.exp(-time / 20e-9))
    return Raw(time, {"v(out_p)": 0.35 + wave, "v(out_n)": 0.35 - wave,
                      "v(xvco.fix_n)": fix_n + ripple + settling, "v(xvco.fix_p)": fix_p - ripple - settling})


def test_settle_figures_read_frequency_and_operating_point_lines():
    print("a 4.2 GHz sine with rippled lines reads 4.2 GHz and the lines' voltages at the operating point")
    frequency, lines = osc.settle_figures(settle_raw(4.2e9, 0.36, 0.30), 9e-9, 11e-9)
    assert frequency == pytest.approx(4.2e9, rel=2e-4)
    assert lines["fix_n"] == pytest.approx(0.36, abs=1e-9)
    assert lines["fix_p"] == pytest.approx(0.30, abs=1e-9)


def test_settle_shifts_pick_the_larger_line_in_both_orders():
    print("a 30 uV shift on fix_p and 10 uV on fix_n gives 30 uV, whichever line moves more; the ring shift is 0.1 %")
    low = (4.2e9, {"fix_n": 0.36, "fix_p": 0.30})
    high = (4.2042e9, {"fix_n": 0.36001, "fix_p": 0.30003})
    line, shift, ring = osc.settle_shifts(low, high)
    assert (line, shift) == ("fix_p", pytest.approx(30, rel=1e-3))
    assert ring == pytest.approx(0.1, rel=1e-3)
    high = (4.1958e9, {"fix_n": 0.35997, "fix_p": 0.30001})
    line, shift, ring = osc.settle_shifts(low, high)
    assert (line, shift) == ("fix_n", pytest.approx(30, rel=1e-3))
    assert ring == pytest.approx(0.1, rel=1e-3)


def test_settle_runs_fail_without_a_ring_or_a_line():
    print("a stopped ring, a missing line vector or a window with no points must fail")
    stopped = settle_raw(4.2e9, 0.36, 0.30)
    stopped.data["v(out_p)"] = np.full_like(stopped.time, 0.7)
    with pytest.raises(MeasurementError):
        osc.settle_figures(stopped, 9e-9, 11e-9)
    missing = settle_raw(4.2e9, 0.36, 0.30)
    del missing.data["v(xvco.fix_p)"]
    with pytest.raises(MeasurementError):
        osc.settle_figures(missing, 9e-9, 11e-9)
    with pytest.raises(MeasurementError):
        osc.settle_figures(settle_raw(4.2e9, 0.36, 0.30, stop=5e-9), 9e-9, 11e-9)
    late = settle_raw(4.2e9, 0.36, 0.30)
    late.time = late.time + 1e-12
    with pytest.raises(MeasurementError):
        osc.settle_figures(late, 9e-9, 11e-9)
    with pytest.raises(MeasurementError):
        osc.settle_shifts((4.2e9, {"fix_n": 0.36}), (4.2e9, {"fix_p": 0.30}))
    with pytest.raises(MeasurementError):
        osc.settle_shifts((0.0, {"fix_n": 0.36}), (4.2e9, {"fix_n": 0.36}))
