"""Tests of the loop bench's own arithmetic."""

import numpy as np
import pytest

from chobrel import MeasurementError, counting, loop, model

VDD = 0.7
STEP = 1e-12


class Synthetic:
    """A locked loop as the main run's raw file would hold it."""

    def __init__(self, errors, start=10e-9, supply_amperes=-4e-3, fired_at=()):
        cycles = len(errors)
        self.time = np.arange(0, start + (cycles + 0.5) * loop.REFERENCE_PERIOD, STEP)
        instants = start + loop.REFERENCE_PERIOD * np.arange(cycles)

        # Delay the ring by the error, changing slowly between sampling instants
        delay = np.interp(self.time, instants, errors)
        phase = 2 * np.pi * (self.time - delay) / loop.RING_PERIOD
        differential = 0.7 * np.sin(phase)

        # Close the sample at each instant with a 10 ps ramp, 40 ps after it opens
        sample = np.zeros_like(self.time)
        for instant in instants:
            window = (self.time > instant - 50e-12) & (self.time < instant + 10e-12)
            sample[window] = VDD * np.clip(0.5 + (instant - self.time[window]) / 10e-12, 0, 1)
        fired = np.zeros_like(self.time)
        for moment in fired_at:
            fired[self.time > moment] = VDD
        self.data = {"v(xdut.out_p)": VDD / 2 + differential / 2, "v(xdut.out_n)": VDD / 2 - differential / 2,
                     "v(xdut.sample)": sample, "v(clk_out)": VDD / 2 + VDD / 2 * np.tanh(4 * np.sin(phase)),
                     "v(fired)": fired, "i(vdd)": np.full_like(self.time, supply_amperes),
                     "v(xdut.vctrl)": np.full_like(self.time, 0.4),
                     "v(xdut.xfilter.c1_top)": np.full_like(self.time, 0.4)}
        self.start = start

    def __getitem__(self, name):
        return self.data[name]


def decaying(cycles, initial=20e-12, final=-5e-12, tau=15):
    return final + (initial - final) * np.exp(-np.arange(cycles) / tau)


def test_measure_reads_a_settling_loop():
    print("measuring a synthetic loop that settles from 20 ps to -5 ps")
    errors = decaying(110)
    raw = Synthetic(errors)
    figures = loop.measure(raw, VDD, raw.start - 1e-9, raw.start)
    assert figures["initial_error_ps"] == pytest.approx(20, abs=0.1)
    assert figures["final_error_ps"] == pytest.approx(-5, abs=0.1)
    assert figures["locked_cycles"] == 109
    expected = 15 * np.log(25 / 0.5) * loop.REFERENCE_PERIOD * 1e9
    assert figures["settle_ns"] == pytest.approx(expected, abs=loop.REFERENCE_PERIOD * 1e9)
    assert figures["power_mw"] == pytest.approx(2.8, rel=1e-6)
    assert figures["spur_dbc"] < -60
    assert figures["spur_periods"] == loop.SPUR_PERIODS
    assert figures["fired_events"] == 0


def test_measure_keeps_the_sign_of_a_late_ring():
    print("a ring that stays late must read positive")
    raw = Synthetic(decaying(110, initial=10e-12, final=8e-12))
    figures = loop.measure(raw, VDD, raw.start - 1e-9, raw.start)
    assert figures["final_error_ps"] == pytest.approx(8, abs=0.1)


def test_measure_counts_only_late_fired_edges():
    print("fired edges before the clear are not counted")
    raw = Synthetic(decaying(110), fired_at=(5e-9,))
    assert loop.measure(raw, VDD, raw.start - 1e-9, raw.start)["fired_events"] == 0
    raw = Synthetic(decaying(110), fired_at=(200e-9,))
    assert loop.measure(raw, VDD, raw.start - 1e-9, raw.start)["fired_events"] == 1


def test_measure_counts_lock_from_the_last_slip():
    print("cycles before an error beyond 10 % of a ring period are not in lock")
    errors = decaying(110)
    errors[40] = 0.15 * loop.RING_PERIOD
    raw = Synthetic(errors)
    figures = loop.measure(raw, VDD, raw.start - 1e-9, raw.start)
    assert figures["locked_cycles"] == 110 - 41


def test_measure_fails_when_the_run_ends_too_soon():
    print("a run that ends before 20 settled cycles must fail")
    raw = Synthetic(decaying(70, tau=15))
    with pytest.raises(MeasurementError):
        loop.measure(raw, VDD, raw.start - 1e-9, raw.start)


def found(crossings, divided, sample_delay=75e-12, buffer_delay=40e-12):
    return {"crossings": np.asarray(crossings), "divided": np.asarray(divided),
            "sample_delay": sample_delay, "buffer_delay": buffer_delay}


def test_first_edge_places_the_sample_ahead_of_the_crossing():
    print("the chosen edge puts the sample 20 ps ahead of a ring crossing")
    crossings = 9e-9 + loop.RING_PERIOD * np.arange(12)
    edge, offset = loop.first_edge(found(crossings, [10.3e-9]))
    assert np.min(np.abs(crossings - (edge + 75e-12 + loop.INITIAL_ERROR))) < 1e-15
    assert offset <= loop.RING_PERIOD / 2


def test_first_edge_takes_the_crossing_nearest_the_divided_edge():
    print("of two crossings, the one that lines the buffered reference up with div wins, in both orders")
    first = loop.FIRST_EDGE_EARLIEST + 1e-9
    crossings = [first, first + 1e-9]
    for divided in ([first - 55e-12 + 10e-12], [first + 1e-9 - 55e-12 - 10e-12]):
        edge, offset = loop.first_edge(found(crossings, divided))
        chosen = edge + 75e-12 + loop.INITIAL_ERROR
        assert chosen == pytest.approx(min(crossings, key=lambda one: abs(one - 55e-12 - divided[0])))
        assert offset == pytest.approx(10e-12)


def test_first_edge_fails_without_a_divided_edge():
    with pytest.raises(MeasurementError):
        loop.first_edge(found([10e-9], []))



def test_measure_gives_the_settled_cycle():
    print("the settled index points at the first sample inside 2 % of the step")
    raw = Synthetic(decaying(110))
    figures = loop.measure(raw, VDD, raw.start - 1e-9, raw.start)
    errors = figures["errors"] - figures["final_error_ps"] * 1e-12
    index = figures["settled_index"]
    assert abs(errors[index - 1]) > 0.02 * abs(errors[0]) >= np.max(np.abs(errors[index:]))


def counts_for(kvco, vdd=0.7, phase=0.5):
    low, high = (share * vdd for share in (counting.PRESETS[0], counting.PRESETS[2]))
    mid = 4.2e9
    return [counting.window_count(mid + kvco * (level - 0.35), counting.GAIN_CYCLES, phase) for level in (low, high)]


def test_trim_carries_the_ratio():
    print("the gain step's trim is round(T0 N / delta_count) at N = 12 and 16")
    count_low, count_high = counts_for(1.372e9)
    delta = count_high - count_low
    for ratio in (12, 16):
        trim = loop.gain_trim(count_low, count_high, ratio)
        print(f"N = {ratio}: delta_count {delta}, trim {trim}")
        assert trim == round(counting.T0 * ratio / delta)
    assert loop.gain_trim(count_low, count_high, 12) == 14
    assert loop.gain_trim(count_low, count_high, 16) == 18

    # The gate duty 4/N times the trim stays within one trim step of constant
    products = [loop.gain_trim(count_low, count_high, ratio) * 4 / ratio for ratio in (12, 14, 16)]
    assert max(products) - min(products) <= 4 / 12


def test_trim_falls_as_the_oscillator_gain_rises():
    print("twice the oscillator gain halves the trim, in both orders")
    slow, fast = counts_for(1.0e9), counts_for(2.0e9)
    assert loop.gain_trim(*slow, 14) == pytest.approx(2 * loop.gain_trim(*fast, 14), abs=1)
    assert loop.gain_trim(*fast, 14) < loop.gain_trim(*slow, 14)


def test_trim_refuses_counts_that_do_not_rise():
    with pytest.raises(MeasurementError):
        loop.gain_trim(1000, 1000, 14)
    with pytest.raises(MeasurementError):
        loop.gain_trim(1010, 1000, 14)


def test_search_bands_follow_the_path_to_a_band():
    print("the bands counted on the way to band 19 are 16, 24, 20, 18 and 19, and its neighbour 20 is among them")
    assert loop.search_bands(19) == [16, 24, 20, 18, 19]
    assert loop.search_bands(20) == [16, 24, 20, 22, 21]
    assert loop.search_bands(0) == [16, 8, 4, 2, 1, 0]
    assert loop.search_bands(31) == [16, 24, 28, 30, 31]


def ring(band, vctrl=0.35):
    """A ring whose frequency rises 2.5 % a band and 1.4 GHz/V."""
    return 3.0e9 * 1.025 ** band + 1.4e9 * (vctrl - 0.35)


def test_search_on_measured_bands_matches_the_logic():
    print("a search fed measured bands picks the band that counting.search picks on the full table")
    for target_band in (3, 13, 19, 27):
        target = ring(target_band) * 1.004
        ratio = 14
        scale = ratio * 300e6 / target
        measured = {band: ring(band) * scale for band in loop.search_bands(target_band)}
        full = {band: ring(band) * scale for band in range(32)}
        found = loop.search(measured, ratio)
        assert found.band == loop.search(full, ratio).band
        assert found.band in (target_band, target_band + 1)


def test_search_asks_for_an_unmeasured_band():
    print("a band the runs have not measured stops the search with that band")
    with pytest.raises(loop.Unmeasured) as missing:
        loop.search({16: 4.0e9, 8: 3.5e9}, 14)
    assert missing.value.band == 24


def test_predicted_band_interpolates_and_extends():
    print("prediction between, below and above the measured bands")
    measured = {band: ring(band) for band in (8, 16, 24)}
    assert loop.predicted_band(measured, ring(13) * 1.001) in (12, 13)
    assert loop.predicted_band(measured, ring(16) * 1.001) == 16
    assert loop.predicted_band(measured, ring(16) * 0.999) == 15
    assert loop.predicted_band(measured, ring(2)) in (1, 2, 3)
    assert loop.predicted_band(measured, ring(29) * 1.001) in (28, 29, 30)
    assert loop.predicted_band(measured, 1e9) == 0
    assert loop.predicted_band(measured, 1e12) == 31
    with pytest.raises(MeasurementError):
        loop.predicted_band({8: 4e9, 16: 3e9}, 3.5e9)


def test_curve_voltage_finds_the_root_between_presets():
    print("the lock voltage guess lies on the parabola through the presets")
    presets = [0.25, 0.35, 0.45]
    curve = [4.0e9 + 1.4e9 * (v - 0.25) + 1e9 * (v - 0.25) ** 2 for v in presets]
    target = 4.0e9 + 1.4e9 * 0.13 + 1e9 * 0.13 ** 2
    assert loop.curve_voltage(presets, curve, target) == pytest.approx(0.38, abs=1e-9)
    with pytest.raises(MeasurementError):
        loop.curve_voltage(presets, curve[::-1], target)


def loop_parameters(gain=1.0):
    return model.LoopParameters(reference_hz=300e6, ratio=14, kvco_hz_per_v=1.372e9, charge_slope=gain * 5.27e-5,
                                r_ohm=6.4e3, c1_farad=18.6e-12, c2_farad=1.44e-12, delay_s=0.9e-9)


def test_step_error_is_zero_for_the_same_response():
    errors, final = loop.model_response(loop_parameters(), 20e-12, 112)
    assert final == pytest.approx(0, abs=1e-15)
    assert loop.step_error_pct(errors, errors, final, 80) == 0


def test_step_error_reads_a_gain_of_half_over_twenty_percent():
    print("a model with half the loop gain must read over 20 %, in both orders")
    full, final = loop.model_response(loop_parameters(), 20e-12, 200)
    half, half_final = loop.model_response(loop_parameters(0.5), 20e-12, 200)
    settled = int(np.flatnonzero(np.abs(full) > 0.02 * 20e-12)[-1]) + 1
    forward = loop.step_error_pct(full, half, half_final, settled)
    backward = loop.step_error_pct(half, full, final, settled)
    print(f"half-gain model {forward:.1f} %, half-gain transistors {backward:.1f} %")
    assert forward > 20 and backward > 20
    slight, slight_final = loop.model_response(loop_parameters(0.95), 20e-12, 200)
    assert loop.step_error_pct(full, slight, slight_final, settled) < 10


def test_step_error_sees_a_swapped_sign():
    full, final = loop.model_response(loop_parameters(), 20e-12, 112)
    assert loop.step_error_pct(-full, full, final, 60) > 150


def test_step_error_normalises_by_the_response_not_the_run():
    print("a longer quiet tail after settling does not dilute the error, since the window ends 20 cycles after it")
    full, final = loop.model_response(loop_parameters(), 20e-12, 300)
    half, half_final = loop.model_response(loop_parameters(0.5), 20e-12, 300)
    short = loop.step_error_pct(full[:112], half[:112], half_final, 80)
    long = loop.step_error_pct(full, half, half_final, 80)
    assert long == pytest.approx(short)


def test_step_error_fails_on_short_or_garbled_input():
    full, final = loop.model_response(loop_parameters(), 20e-12, 112)
    with pytest.raises(MeasurementError):
        loop.step_error_pct(full[:90], full[:90], final, 80)
    with pytest.raises(MeasurementError):
        loop.step_error_pct(full, full[:100], final, 60)
    garbled = full.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasurementError):
        loop.step_error_pct(garbled, full, final, 60)
    with pytest.raises(MeasurementError):
        loop.step_error_pct(full, np.zeros_like(full), 0.0, 60)


def test_projection_counts_the_main_run():
    print("projected minutes add the device evaluations spent and the main run")
    found = {"operating_point_iterations": 1000, "iterations_per_ns": 900.0, "devices": 400}
    main = 1000 + loop.MAIN_RATE * 900.0 * (loop.PRE_RUN_EDGE + loop.MAIN_CYCLES * loop.REFERENCE_PERIOD) * 1e9
    expected = (2e6 + 400 * main) * loop.DEVICE_ITERATION_SECONDS / 60
    assert loop.projected_minutes(2e6, found) == pytest.approx(expected)
    assert loop.projected_minutes(2e6, found | {"iterations_per_ns": 1800.0}) > loop.projected_minutes(2e6, found)


def test_filter_charges_known():
    print("reading the charge into the filter from vctrl and the C1 node")
    c1, c2 = 20e-12, 1.5e-12
    vctrl = np.array([0.400, 0.401, 0.4005, 0.4005])
    c1_voltage = np.array([0.400, 0.4001, 0.4003, 0.4002])
    found = loop.filter_charges(vctrl, c1_voltage, c1, c2)
    wanted = [1.5e-12 * 1e-3 + 20e-12 * 1e-4, -1.5e-12 * 5e-4 + 20e-12 * 2e-4, -20e-12 * 1e-4]
    assert found == pytest.approx(wanted, rel=1e-9, abs=1e-22)


def test_filter_charges_swapped_capacitors_differ():
    print("telling C1 from C2")
    vctrl, c1_voltage = np.array([0.0, 1e-3]), np.array([0.0, 0.0])
    assert loop.filter_charges(vctrl, c1_voltage, 20e-12, 1.5e-12)[0] == pytest.approx(1.5e-15)
    assert loop.filter_charges(vctrl, c1_voltage, 1.5e-12, 20e-12)[0] == pytest.approx(20e-15)


@pytest.mark.parametrize("case", ["short", "unequal", "nan", "no_c2"])
def test_filter_charges_bad_input(case):
    print(f"refusing filter voltages that are {case}")
    vctrl, c1_voltage, c2 = np.zeros(4), np.zeros(4), 1.5e-12
    if case == "short":
        vctrl, c1_voltage = vctrl[:1], c1_voltage[:1]
    elif case == "unequal":
        c1_voltage = c1_voltage[:3]
    elif case == "nan":
        vctrl[2] = np.nan
    elif case == "no_c2":
        c2 = 0.0
    with pytest.raises(MeasurementError):
        loop.filter_charges(vctrl, c1_voltage, 20e-12, c2)


def test_settled_after_counts_from_the_final_error():
    print("a step that decays by a tenth a cycle settles to 2 % of its start, as read from the last ten errors")
    errors = 20e-12 * 0.9 ** np.arange(112)
    settled = int(np.ceil(np.log(0.02) / np.log(0.9)))
    assert loop.settled_after(errors) == 111 - settled
    with pytest.raises(MeasurementError):
        loop.settled_after(20e-12 * np.linspace(1, -1, 112))


def test_main_cycles_cover_the_model_settling_and_the_margin():
    print("a slow-tailed loop gets a longer main run than a quick one")
    quick = loop.main_cycles(loop_parameters(2.0), 20e-12)
    assert loop.SHORTEST_CYCLES <= quick < loop.MAIN_CYCLES
    slow = loop_parameters()
    cycles = loop.main_cycles(slow, 20e-12)
    run = model.sampled_loop(slow, 20e-12, cycles).errors[:cycles]
    print(f"{cycles} cycles, {loop.settled_after(run)} after settling")
    assert cycles > loop.MAIN_CYCLES
    assert loop.settled_after(run) >= loop.SETTLED_CYCLES + loop.TAIL_MARGIN
    shorter = model.sampled_loop(slow, 20e-12, cycles - 1).errors[:cycles - 1]
    assert loop.settled_after(shorter) < loop.SETTLED_CYCLES + loop.TAIL_MARGIN


def test_main_cycles_refuse_a_loop_too_slow_for_the_longest_run():
    with pytest.raises(MeasurementError):
        loop.main_cycles(loop_parameters(0.5), 20e-12)


def test_a_smaller_margin_never_asks_for_more_cycles():
    parameters = loop_parameters()
    whole = loop.main_cycles(parameters, 20e-12)
    settling = loop.main_cycles(parameters, 20e-12, margin=loop.SETTLING_TAIL_MARGIN)
    print(f"{whole} cycles with the whole deck's margin, {settling} with the settling run's")
    assert loop.SHORTEST_CYCLES <= settling <= whole
