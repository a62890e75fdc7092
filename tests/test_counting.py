"""Tests of the logic's counting, search, trim and lock rules."""

import math
from fractions import Fraction

import numpy as np
import pytest

from chobrel import MeasurementError, counting

RING_HZ = 14 * 300e6
VDD = 0.7
FIRST_CUT_KVCO = 1.372e9


def edges_in_gate(frequency_hz, cycles, phase):
    """Count count_clk edges in the gate by listing them."""
    period = counting.PRESCALE / frequency_hz
    gate = cycles / counting.REFERENCE_HZ
    edges = phase * period + period * np.arange(int(gate / period) + 3)
    return int(np.count_nonzero(edges < gate))


@pytest.mark.parametrize("frequency_hz", [RING_HZ, 4.1234e9, 3.6e9 * 1.0007, 4.8e9 * 0.9993])
def test_window_count_matches_listed_edges(frequency_hz):
    print(f"window counts at {frequency_hz / 1e9:.5f} GHz")
    for phase in np.linspace(0, 0.999, 37):
        for cycles in (counting.SEARCH_CYCLES, counting.GAIN_CYCLES):
            assert counting.window_count(frequency_hz, cycles, phase) == edges_in_gate(frequency_hz, cycles, phase)


def test_window_count_counts_the_ring_divided_by_four():
    assert counting.window_count(RING_HZ, 64, 0.3) == 224
    assert counting.count_bounds(RING_HZ, 64) == (224, 224)
    assert counting.target_count(14, 64) == 224
    assert counting.target_count(12, 256) == 768


def test_count_bounds_straddle_a_fractional_count():
    frequency = (224.5 / 64) * counting.PRESCALE * counting.REFERENCE_HZ
    assert counting.count_bounds(frequency, 64) == (224, 225)
    assert counting.window_count(frequency, 64, 0.2) == 225
    assert counting.window_count(frequency, 64, 0.7) == 224


@pytest.mark.parametrize("frequency, cycles, phase", [
    (math.nan, 64, 0.5), (-4e9, 64, 0.5), (4e9, 0, 0.5), (4e9, 64.5, 0.5), (4e9, 64, 1.0), (4e9, 64, -0.1),
])
def test_window_count_refuses_bad_input(frequency, cycles, phase):
    with pytest.raises(MeasurementError):
        counting.window_count(frequency, cycles, phase)


def test_decision_on_a_boundary_takes_the_wrong_way_bound():
    target = counting.target_count(14, 64)

    # A ring half a count fast: correct is to drop the bit, worst keeps it
    fast = (224.5 / 64) * counting.PRESCALE * counting.REFERENCE_HZ
    bounds = counting.count_bounds(fast, 64)
    assert bounds == (224, 225)
    assert counting.decision_count(bounds, target, worst=True) == 224
    assert counting.decision_count(bounds, target, worst=False) == 225

    # A ring half a count slow: worst takes the high bound, which still keeps it
    slow = (223.5 / 64) * counting.PRESCALE * counting.REFERENCE_HZ
    assert counting.decision_count(counting.count_bounds(slow, 64), target, worst=True) == 224


@pytest.mark.parametrize("bounds", [(225, 224), (224, 226), (224.0, 225), (-1, 0), (224,)])
def test_garbled_bounds_raise(bounds):
    with pytest.raises(MeasurementError):
        counting.decision_count(bounds, 224)


def test_worst_picker_in_both_orders():
    # Upper band right, worst picks the lower
    band, _ = counting.nearer_band((3, (100, 101)), (4, (102, 103)), 102, worst=True)
    assert band == 3
    band, _ = counting.nearer_band((3, (100, 101)), (4, (102, 103)), 102, worst=False)
    assert band == 3

    # Lower band right on a tie, worst picks the upper
    band, counts = counting.nearer_band((3, (101, 102)), (4, (102, 103)), 102, worst=True)
    assert (band, counts) == (4, (101, 102))

    # Clear cases are not moved
    assert counting.nearer_band((3, (98, 99)), (4, (102, 103)), 102, worst=True)[0] == 4
    assert counting.nearer_band((3, (101, 102)), (4, (105, 106)), 102, worst=True)[0] == 3


def bank(lowest_hz, step=1.025):
    """Bands at the mid preset, each step times the one below."""
    return [lowest_hz * step ** band for band in range(counting.BANDS)]


def counter(frequencies):
    return lambda band, cycles: counting.count_bounds(frequencies[band], cycles)


@pytest.mark.parametrize("ratio", counting.RATIOS)
def test_search_finds_the_nearest_band(ratio):
    frequencies = bank(3.1e9)
    target = ratio * counting.REFERENCE_HZ
    nearest = int(np.argmin(np.abs(np.log(np.array(frequencies) / target))))
    print(f"N = {ratio}: nearest band {nearest}")
    for worst in (False, True):
        result = counting.search(counter(frequencies), ratio, worst)
        assert result.band == nearest
        assert [decision.bit for decision in result.decisions] == [4, 3, 2, 1, 0]


def test_search_decisions_keep_bits_below_the_target():
    frequencies = bank(3.1e9)
    result = counting.search(counter(frequencies), 14, worst=False)
    for decision in result.decisions:
        assert decision.kept == (frequencies[decision.trial] <= 14 * counting.REFERENCE_HZ)


def test_worst_search_goes_wrong_on_a_boundary():
    # Band 9, the last trial, counts 224.5 against a target of 224
    band_nine = (224.5 / 64) * counting.PRESCALE * counting.REFERENCE_HZ
    frequencies = bank(band_nine / 1.025 ** 9)
    right = counting.search(counter(frequencies), 14, worst=False)
    wrong = counting.search(counter(frequencies), 14, worst=True)
    assert [decision.trial for decision in right.decisions] == [16, 8, 12, 10, 9]
    assert right.decisions[-1].kept is False and right.final_bands == (8, 9)
    assert wrong.decisions[-1].kept is True and wrong.final_bands == (9, 10)

    # The final count between neighbours recovers the nearest band
    assert right.band == wrong.band == 9


def test_search_of_a_target_below_band_zero():
    frequencies = bank(4.3e9)
    result = counting.search(counter(frequencies), 14)
    assert result.band == 0
    assert not any(decision.kept for decision in result.decisions)
    assert result.final_bands == (0, 1)


def test_search_of_a_target_above_band_thirty_one():
    frequencies = bank(1.8e9)
    result = counting.search(counter(frequencies), 14)
    assert result.band == 31
    assert result.final_bands == (31, 31)


def test_search_failed_only_two_counts_outside_the_range():
    target = int(counting.target_count(14, counting.GAIN_CYCLES))

    # Band 0 at the low preset above the target
    assert not counting.search_failed(target + 2, target + 60, 14)
    assert counting.search_failed(target + 3, target + 60, 14)

    # Band 31 at the high preset below the target
    assert not counting.search_failed(target - 60, target - 2, 14)
    assert counting.search_failed(target - 60, target - 3, 14)
    assert not counting.search_failed(target - 30, target + 30, 14)


@pytest.mark.parametrize("low, high, ratio", [(900, 800, 14), (-1, 800, 14), (800.0, 900, 14), (800, 900, 17)])
def test_search_failed_refuses_bad_counts(low, high, ratio):
    with pytest.raises(MeasurementError):
        counting.search_failed(low, high, ratio)


def gain_counts(kvco, ratio, phase=0.37):
    """The gain step's counts around a band locking at ratio times the reference."""
    middle = ratio * counting.REFERENCE_HZ
    low, _, high = counting.PRESETS
    return [counting.window_count(middle + kvco * (share - 0.5) * VDD, counting.GAIN_CYCLES, phase)
            for share in (low, high)]


def test_first_cut_gives_trim_sixteen():
    delta = FIRST_CUT_KVCO * (4 / 14 * VDD) * counting.GAIN_CYCLES / (counting.PRESCALE * counting.REFERENCE_HZ)
    print(f"first-cut count difference {delta:.2f}")
    assert counting.T0 == pytest.approx(16 * delta / 14, rel=1e-3)
    low, high = gain_counts(FIRST_CUT_KVCO, 14)
    assert counting.trim_code(high - low, 14) == 16
    assert counting.trim_code(math.floor(delta), 14) == 16
    assert counting.trim_code(math.ceil(delta), 14) == 16


@pytest.mark.parametrize("ratio", [12, 16])
@pytest.mark.parametrize("kvco", [0.98e9, FIRST_CUT_KVCO, 1.97e9])
def test_trim_scales_with_ratio(ratio, kvco):
    # The loop gain goes as trim * (4 / N) * Kvco, which must match the first cut's within one trim step
    reference = 16 * (4 / 14) * FIRST_CUT_KVCO
    low, high = gain_counts(kvco, ratio)
    trim = counting.trim_code(high - low, ratio)
    gain = trim * (4 / ratio) * kvco
    step = (4 / ratio) * kvco
    print(f"N = {ratio}, {kvco / 1e9:.3f} GHz/V: counts {low} to {high}, trim {trim}")
    assert abs(gain - reference) <= step

    # Leaving N out would miss by more than a step at these ratios
    untrimmed = counting.trim_code(high - low, 14) * (4 / ratio) * kvco
    assert abs(untrimmed - reference) > step


def test_trim_rounds_half_up():
    assert counting.trim_code(48, 12, t0=66) == 17
    assert counting.trim_code(38, 14, t0=66.5) == 25
    assert counting.trim_code(223, 15) == 5
    assert counting.trim_code(224, 15) == 4


def test_trim_clips_to_its_range():
    assert counting.trim_code(1, 16) == 31
    assert counting.trim_code(5000, 12) == 1


@pytest.mark.parametrize("delta, ratio", [(0, 14), (-3, 14), (58.5, 14), (58, 11), (58, 17), (True, 14)])
def test_trim_refuses_bad_input(delta, ratio):
    with pytest.raises(MeasurementError):
        counting.trim_code(delta, ratio)


def test_trim_refuses_a_bad_constant():
    with pytest.raises(MeasurementError):
        counting.trim_code(58, 14, t0=math.nan)


def test_sequence_fits_its_budget():
    assert counting.SEARCH_STEP_CYCLES == 5 * 68 + 2 * 260
    assert counting.GAIN_STEP_CYCLES == 2 * 288
    total = (counting.BIAS_STEP_CYCLES + counting.SEARCH_STEP_CYCLES + counting.GAIN_STEP_CYCLES
             + counting.PULL_IN_LIMIT_CYCLES + counting.CAPTURE_LIMIT_CYCLES)
    assert total / counting.REFERENCE_HZ == pytest.approx(8.0e-6, rel=1e-3)

    # Confirmation after the last capture window that fits the limit must still end within 10 us
    capture = counting.CAPTURE_LIMIT_CYCLES // counting.LOCK_WINDOW_CYCLES * counting.LOCK_WINDOW_CYCLES
    confirmed = (total - counting.CAPTURE_LIMIT_CYCLES + capture
                 + counting.CONFIRM_WINDOWS * counting.LOCK_WINDOW_CYCLES)
    print(f"longest sequence with confirmation {confirmed / counting.REFERENCE_HZ * 1e6:.2f} us")
    assert confirmed / counting.REFERENCE_HZ < 10e-6


def test_quiet_windows_bound_the_hand_over_drift():
    # The gain bench's ss narrow zone of 89.6 ps, crossed from edge to edge within the quiet windows
    admitted = 2 * 89.6e-12 / (counting.QUIET_WINDOWS * counting.LOCK_WINDOW_CYCLES)
    print(f"drift admitted at the hand-over {admitted * 1e12:.2f} ps a cycle")
    assert admitted < 3e-12
    assert (counting.QUIET_WINDOWS + 1) * counting.LOCK_WINDOW_CYCLES < counting.PULL_IN_LIMIT_CYCLES


def test_lock_after_eight_good_windows():
    assert counting.lock_window([32] * 8, [False] * 8, confirm_windows=0) == 7
    assert counting.lock_window([33, 31, 32, 32, 31, 33, 32, 32], [False] * 8, confirm_windows=0) == 7
    assert counting.lock_window([32] * 7, [False] * 7, confirm_windows=0) is None


def test_lock_after_confirmation():
    windows = counting.LOCK_WINDOWS + counting.CONFIRM_WINDOWS
    assert counting.lock_window([32] * windows, [False] * windows) == windows - 1
    assert counting.lock_window([32] * (windows - 1), [False] * (windows - 1)) is None


@pytest.mark.parametrize("count, fired", [(34, False), (30, False), (32, True)])
def test_confirmation_ends_the_attempt(count, fired):
    detector = counting.LockDetector()
    for _ in range(counting.LOCK_WINDOWS + 3):
        detector.window(32, False)
    assert detector.qualified and not detector.locked
    detector.window(count, fired)
    assert detector.ended == "lost in confirmation" and not detector.locked


def test_confirmation_holds_through_single_count_jitter():
    detector = counting.LockDetector()
    for count in [32] * counting.LOCK_WINDOWS + [33, 31] * (counting.CONFIRM_WINDOWS // 2):
        detector.window(count, False)
    assert detector.locked


def test_lock_waits_for_the_drift_to_close():
    counts = [33] + [32] * 9 + [31, 32]
    assert counting.lock_window(counts, [False] * len(counts), confirm_windows=0) == 10


def test_fired_in_capture_ends_the_attempt():
    fired = [False] * 12
    fired[3] = True
    assert counting.lock_window([32] * 12, fired, confirm_windows=0) is None
    detector = counting.LockDetector()
    detector.window(32, True)
    assert detector.ended == "fired in capture"
    with pytest.raises(MeasurementError):
        detector.window(32, False)


def test_lock_restarts_on_a_bad_window():
    assert counting.lock_window([32, 32, 34] + [32] * 9, [False] * 12, confirm_windows=0) == 10
    assert counting.lock_window([33, 33] + [32] * 8, [False] * 10, confirm_windows=0) == 9


@pytest.mark.parametrize("after, fired", [([34], [False]), ([30], [False]), ([32], [True]),
                                          ([33, 32, 33], [False] * 3), ([31, 31], [False] * 2)])
def test_lock_is_lost(after, fired):
    detector = counting.LockDetector()
    states = [detector.window(32, False) for _ in range(counting.LOCK_WINDOWS + counting.CONFIRM_WINDOWS)]
    assert states[-1]
    states = [detector.window(count, flag) for count, flag in zip(after, fired)]
    assert not states[-1] and detector.lost and detector.ended == "lock lost"


def test_lock_holds_through_single_count_jitter():
    detector = counting.LockDetector(confirm_windows=0)
    for count in [32] * 8 + [33, 31, 31, 33, 32]:
        detector.window(count, False)
    assert detector.locked and not detector.lost


def test_lock_refuses_garbled_windows():
    with pytest.raises(MeasurementError):
        counting.LockDetector(confirm_windows=-1)
    with pytest.raises(MeasurementError):
        counting.lock_window([32, 32], [False])
    with pytest.raises(MeasurementError):
        counting.lock_window([32, 32.5], [False, False])


def test_target_is_exact():
    assert counting.target_count(13, 64) == Fraction(13 * 16)
    with pytest.raises(MeasurementError):
        counting.target_count(11, 64)
