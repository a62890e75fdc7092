"""Tests of the osc bench's segment plan, search and lock arithmetic."""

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
