"""Tests of the loop bench's own arithmetic."""

import numpy as np
import pytest

from chobrel import MeasurementError, loop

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
                     "v(fired)": fired, "i(vdd)": np.full_like(self.time, supply_amperes)}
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


def test_trim_follows_the_oscillator_gain():
    print("trim is 16 at the nominal gain, scales inversely and stays in 1 to 31")
    assert loop.trim_code(loop.KVCO_NOMINAL) == 16
    assert loop.trim_code(loop.KVCO_NOMINAL * 2) == 8
    assert loop.trim_code(loop.KVCO_NOMINAL / 1.5) == 24
    assert loop.trim_code(loop.KVCO_NOMINAL / 10) == 31
    assert loop.trim_code(loop.KVCO_NOMINAL * 100) == 1
    with pytest.raises(MeasurementError):
        loop.trim_code(0.0)


def test_projection_counts_two_checks_and_the_main_run():
    print("projected minutes add the device evaluations spent, two short checks and the main run")
    found = {"operating_point_iterations": 1000, "iterations_per_ns": 900.0, "devices": 400}
    edge = 11e-9
    check = 1000 + 900.0 * 11.5
    main = 1000 + loop.MAIN_RATE * 900.0 * (11.0 + loop.MAIN_CYCLES * loop.REFERENCE_PERIOD * 1e9)
    expected = (2e6 + 400 * (2 * check + main)) * loop.DEVICE_ITERATION_SECONDS / 60
    assert loop.projected_minutes(2e6, found, edge) == pytest.approx(expected)
    assert loop.projected_minutes(2e6, found | {"iterations_per_ns": 1800.0}, edge) > \
        loop.projected_minutes(2e6, found, edge)
