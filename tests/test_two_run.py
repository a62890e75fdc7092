"""Tests of the loop bench's two-run form."""

import numpy as np
import pytest

from chobrel import MeasurementError, two_run
from chobrel.deck import REFERENCE_PERIOD

VDD = 0.735
RATIO = 14
RING_PERIOD = REFERENCE_PERIOD / RATIO
STEP = 1e-12

TOP = """* top
.subckt chobrel_pll vdd vss ref en_ring vctrl
xvco vdd vss en_ring settle vctrl bias_ring band0 band1 band2 band3 band4 out_p out_n tap vco
xpulser vdd vss ref tap ref_buf sample sample_b gate gate_b ref_pulser
xdivider vdd vss en_divider tap ratio0 ratio1 ratio2 div divider
xprescaler vdd vss en_prescaler tap count_clk prescaler
Cwire_tap tap vss {cwire*cscale}
.ends chobrel_pll
"""


class Raw:
    def __init__(self, time, data):
        self.time = time
        self.data = data

    def __getitem__(self, name):
        return self.data[name]


def shape(wave, gain, clip):
    return gain * wave * (1 + (gain / clip * wave) ** 8) ** -0.125


def free_ring(gain=1.6, clip=0.95, lead=0.18, stop=6e-9, edge=8):
    time = np.arange(0, stop, STEP / 4)
    phase = 2 * np.pi * time / RING_PERIOD
    differential = VDD * shape(np.sin(phase), gain, clip)
    tap = VDD / 2 * (1 + np.tanh(edge * np.sin(phase + 2 * np.pi * lead)))
    return Raw(time, {"v(xdut.out_p)": VDD / 2 + differential / 2, "v(xdut.out_n)": VDD / 2 - differential / 2,
                      "v(xdut.tap)": tap})


def test_settling_top_swaps_the_oscillator_and_dividers():
    print("the settling top places behavioural vco, divider and prescaler, and keeps the pulser")
    text = two_run.settling_top(TOP, {"f0": 4.2e9, "kvco": 1.5e9}, {"edge_time": 9.6e-12})
    lines = text.splitlines()
    assert ".subckt chobrel_pll_settling vdd vss ref en_ring vctrl" in lines
    assert ".ends chobrel_pll_settling" in lines
    assert any(line.endswith("tap vco_behavioural f0=4.2e+09 kvco=1.5e+09") for line in lines)
    assert any(line.endswith("div divider_behavioural edge_time=9.6e-12") for line in lines)
    assert any(line.endswith("count_clk prescaler_behavioural") for line in lines)
    assert any(line.endswith("gate_b ref_pulser") for line in lines)


def test_settling_top_refuses_a_top_it_cannot_swap():
    with pytest.raises(MeasurementError):
        two_run.settling_top(TOP.replace("chobrel_pll", "other_top"), {}, {})
    with pytest.raises(MeasurementError):
        two_run.settling_top(TOP.replace(" divider\n", " other_divider\n"), {}, {})
    doubled = TOP.replace("xpulser", "xvco2 vdd vss en_ring settle vctrl bias_ring b0 b1 b2 b3 b4 p n t vco\nxpulser")
    with pytest.raises(MeasurementError):
        two_run.settling_top(doubled, {}, {})


def test_oscillator_fit_reads_the_behavioural_ring_back():
    print("slope, clip and tap lead of a synthetic behavioural ring come back, in two settings")
    for gain, clip, lead, edge in ((1.6, 0.95, 0.18, 8), (1.2, 0.7, 0.3, 5)):
        raw = free_ring(gain, clip, lead, edge=edge)
        fit = two_run.oscillator_fit(raw, VDD, 1 / RING_PERIOD, 0.36, 1.5e9, (1e-9, 5e-9))
        print(fit)
        assert fit["gain"] == pytest.approx(gain, rel=0.01)
        assert fit["clip"] == pytest.approx(clip, rel=0.02)
        assert fit["tap_lead"] == pytest.approx(lead, abs=0.01)
        assert fit["edge"] == pytest.approx(edge, rel=0.02)
        assert (fit["f0"], fit["v0"], fit["kvco"]) == (1 / RING_PERIOD, 0.36, 1.5e9)


@pytest.mark.parametrize("poles, expected", [((0.35e-9, 1.05e-9), (0.35e-9, 1.05e-9)),
                                             ((1.05e-9, 0.35e-9), (0.35e-9, 1.05e-9)),
                                             ((0.0, 0.8e-9), (1e-12, 0.8e-9)), ((), (1e-12, 1e-12))])
def test_oscillator_fit_carries_the_ring_poles(poles, expected):
    fit = two_run.oscillator_fit(free_ring(), VDD, 1 / RING_PERIOD, 0.36, 1.5e9, (1e-9, 5e-9), poles)
    assert (fit["tau1"], fit["tau2"]) == pytest.approx(expected)
    with pytest.raises(MeasurementError):
        two_run.oscillator_fit(free_ring(), VDD, 1 / RING_PERIOD, 0.36, 1.5e9, (1e-9, 5e-9), (-1e-9, 1e-9))


def test_oscillator_fit_fails_on_a_stopped_ring():
    raw = free_ring()
    raw.data["v(xdut.out_p)"] = np.full_like(raw.time, VDD / 2)
    raw.data["v(xdut.out_n)"] = np.full_like(raw.time, VDD / 2)
    with pytest.raises(MeasurementError):
        two_run.oscillator_fit(raw, VDD, 1 / RING_PERIOD, 0.36, 1.5e9, (1e-9, 5e-9))


def divided(rise, fall, stop=12e-9, period=REFERENCE_PERIOD):
    """A divided clock with linear edges of the given 0 to 100 % times, rising at each period's start."""
    time = np.arange(0, stop, STEP / 4)
    within = np.mod(time, period)
    rising = np.clip(within / rise, 0, 1)
    falling = np.clip((within - period / 2) / fall, 0, 1)
    return Raw(time, {"v(div)": VDD * (rising - falling)})


def test_divider_fit_reads_the_edge_time():
    print("linear edges of 10 and 15 ps, and of 15 and 10 ps, give 0.6 of their mean from 20 to 80 %")
    for rise, fall in ((10e-12, 15e-12), (15e-12, 10e-12)):
        fit = two_run.divider_fit(divided(rise, fall), VDD, (1e-9, 11e-9))
        print(fit)
        assert fit["edge_time"] == pytest.approx(0.6 * (rise + fall) / 2, rel=0.01)


def test_divider_fit_fails_without_whole_edges():
    print("a window that holds no falling edge, a flat divider, or a divider slower than a quarter period fails")
    with pytest.raises(MeasurementError):
        two_run.divider_fit(divided(10e-12, 10e-12), VDD, (3.0e-9, 4.5e-9))
    flat = divided(10e-12, 10e-12)
    flat.data["v(div)"] = np.zeros_like(flat.time)
    with pytest.raises(MeasurementError):
        two_run.divider_fit(flat, VDD, (1e-9, 11e-9))
    with pytest.raises(MeasurementError):
        two_run.divider_fit(divided(1.5e-9, 1.5e-9), VDD, (1e-9, 11e-9))


def test_transistor_tail_covers_the_pulser_delay():
    print("a run that ends at the tail after ten cycles holds the last gate, even 60 ps of pulser delay late")
    lock = -10e-12
    delay = 60e-12
    errors = lock + 5e-12 * np.exp(-np.arange(11) / 20)
    raw, start = near_lock(errors, stop_after=two_run.transistor_tail(delay) - delay)
    assert raw.time[-1] >= start + two_run.TRANSISTOR_CYCLES * REFERENCE_PERIOD + two_run.GATE_WAIT
    two_run.ten_cycles(raw, VDD, start - delay, lock, RATIO)
    raw, start = near_lock(errors, stop_after=two_run.GATE_WAIT - delay)
    with pytest.raises(MeasurementError):
        two_run.ten_cycles(raw, VDD, start - delay, lock, RATIO)


def near_lock(errors, vctrl_step=2e-3, cycles=two_run.TRANSISTOR_CYCLES + 1, slip_at=None, start=50 * RING_PERIOD,
              stop_after=two_run.GATE_WAIT + 0.2e-9):
    """The ring's timing error at each reference instant, and vctrl stepping after each sample."""
    stop = start + (cycles - 1) * REFERENCE_PERIOD + stop_after
    time = np.arange(0, stop, STEP)
    instants = start + REFERENCE_PERIOD * np.arange(cycles)
    delay = np.interp(time, instants, errors)
    if slip_at is not None:
        delay = delay + RING_PERIOD * np.clip((time - instants[slip_at] - 1e-9) / 1e-9, 0, 1)
    phase = 2 * np.pi * (time - delay) / RING_PERIOD
    differential = 0.7 * np.sin(phase)
    sample = np.zeros_like(time)
    vctrl = np.full_like(time, 0.36)
    for instant in instants:
        window = (time > instant - 50e-12) & (time < instant + 10e-12)
        sample[window] = VDD * np.clip(0.5 + (instant - time[window]) / 10e-12, 0, 1)
        vctrl += vctrl_step * np.clip((time - instant - 0.5e-9) / 1e-9, 0, 1) / cycles
    return Raw(time, {"v(xdut.out_p)": VDD / 2 + differential / 2, "v(xdut.out_n)": VDD / 2 - differential / 2,
                      "v(xdut.sample)": sample, "v(xdut.vctrl)": vctrl,
                      "v(clk_out)": VDD / 2 + VDD / 2 * np.tanh(4 * np.sin(phase)),
                      "i(vdd)": np.full_like(time, -3e-3)}), start


def test_ten_cycles_sees_the_count_and_a_correction_toward_lock():
    print("a run 5 ps late of a -10 ps lock point that comes back with vctrl rising passes")
    lock = -10e-12
    errors = lock + 5e-12 * np.exp(-np.arange(11) / 20)
    raw, start = near_lock(errors)
    found = two_run.ten_cycles(raw, VDD, start - 1e-9, lock, RATIO)
    assert found["transistor_cycles_at_ratio"] == 10
    assert found["transistor_correction_sign"] == 1
    assert found["transistor_first_offset_ps"] == pytest.approx(5, abs=0.05)
    assert found["transistor_last_offset_ps"] == pytest.approx(5 * np.exp(-0.5), abs=0.05)
    assert found["transistor_first_correction_mv"] > 0
    assert found["power_mw"] == pytest.approx(3e-3 * VDD * 1e3, rel=1e-6)

    # A run still settling has no settled window for the spur
    assert found["transistor_spur_periods"] < 2
    assert "spur_dbc" not in found


def test_ten_cycles_reads_the_spur_only_after_settling():
    print("a run that settles by its fourth cycle reads the spur over the periods after it")
    lock = -10e-12
    errors = lock + 5e-12 * np.exp(-np.arange(11) / 0.5)
    raw, start = near_lock(errors)
    found = two_run.ten_cycles(raw, VDD, start - 1e-9, lock, RATIO)
    settled = two_run.settled_instant(start + REFERENCE_PERIOD * np.arange(11), errors, 0.02)
    expected = int(np.floor((raw.time[-1] - settled) / REFERENCE_PERIOD + 1e-9))
    print(f"settled {settled * 1e9:.3f} ns, {found['transistor_spur_periods']} periods, {found['spur_dbc']:.1f} dBc")
    assert found["transistor_spur_periods"] == min(expected, two_run.TRANSISTOR_SPUR_PERIODS) >= 2
    assert found["spur_dbc"] < -60


def test_settled_instant_in_both_directions():
    samples = np.arange(11) * REFERENCE_PERIOD
    for sign in (1, -1):
        errors = -10e-12 + sign * 5e-12 * np.exp(-np.arange(11) / 0.8)
        assert two_run.settled_instant(samples, errors, 0.02) == pytest.approx(samples[4])
    assert two_run.settled_instant(samples, np.full(11, 3e-12), 0.02) == samples[0]


def test_ten_cycles_sees_a_correction_of_the_wrong_sign():
    print("vctrl falling for a late ring, or an error moving away from lock, fails the sign")
    lock = -10e-12
    raw, start = near_lock(lock + 5e-12 * np.exp(-np.arange(11) / 20), vctrl_step=-2e-3)
    assert two_run.ten_cycles(raw, VDD, start - 1e-9, lock, RATIO)["transistor_correction_sign"] == -1
    raw, start = near_lock(lock + 5e-12 * np.exp(np.arange(11) / 20))
    assert two_run.ten_cycles(raw, VDD, start - 1e-9, lock, RATIO)["transistor_correction_sign"] == -1


def test_ten_cycles_counts_a_slipped_cycle():
    print("a ring that drops a cycle shows fewer than ten cycles of N")
    lock = -10e-12
    raw, start = near_lock(lock + 5e-12 * np.exp(-np.arange(11) / 20), slip_at=4)
    found = two_run.ten_cycles(raw, VDD, start - 1e-9, lock, RATIO)
    assert found["transistor_cycles_at_ratio"] == 9


def test_ten_cycles_fails_on_a_short_run():
    lock = -10e-12
    raw, start = near_lock(lock + 5e-12 * np.ones(8), cycles=8)
    with pytest.raises(MeasurementError):
        two_run.ten_cycles(raw, VDD, start - 1e-9, lock, RATIO)
