"""Tests of the duty cycle measurement."""

import numpy as np
import pytest

from chobrel import MeasurementError, duty

SUPPLY = 0.7
FREQUENCY = 4.2e9
PERIOD = 1 / FREQUENCY


def clock(time, high_share, rise=15e-12, fall=15e-12, delay=20e-12):
    """A trapezoid clock whose time above half supply is high_share of the period."""
    phase = np.mod(time - delay, PERIOD)
    top = high_share * PERIOD - rise / 2 - fall / 2
    return SUPPLY * np.interp(phase, [0, rise, rise + top, rise + top + fall, PERIOD], [0, 1, 1, 0, 0])


def test_known_duty_and_slew(time_grid):
    print("a 40 % clock with 15 ps edges reads 40 %, and 10 points of error, neither 60 % nor 20 points")
    time = time_grid(3e-9)
    value, cycles = duty.duty_pct(time, clock(time, 0.40), SUPPLY / 2, 0.2e-9, 3e-9)
    assert value == pytest.approx(40.0, abs=0.02)
    assert cycles >= 10
    assert duty.duty_error_pct(value) == pytest.approx(10.0, abs=0.02)


def test_unequal_edges_cross_at_half_supply(time_grid):
    print("a fall three times slower than the rise leaves the half-supply duty at the set share")
    time = time_grid(3e-9, step=0.5e-12)
    value, _ = duty.duty_pct(time, clock(time, 0.53, rise=10e-12, fall=30e-12), SUPPLY / 2, 0.2e-9, 3e-9)
    assert value == pytest.approx(53.0, abs=0.02)
    assert duty.duty_error_pct(value) == pytest.approx(3.0, abs=0.02)


def test_inverted_clock_reads_the_other_side(time_grid):
    print("the complement of a 45 % clock reads 55 %, so a swapped edge shows")
    time = time_grid(3e-9)
    value, _ = duty.duty_pct(time, SUPPLY - clock(time, 0.45), SUPPLY / 2, 0.2e-9, 3e-9)
    assert value == pytest.approx(55.0, abs=0.02)


def test_level_is_respected(time_grid):
    print("a slow-edged clock read near its top is high for less of the period")
    time = time_grid(3e-9)
    values = clock(time, 0.5, rise=60e-12, fall=60e-12)
    middle, _ = duty.duty_pct(time, values, SUPPLY / 2, 0.2e-9, 3e-9)
    high, _ = duty.duty_pct(time, values, 0.75 * SUPPLY, 0.2e-9, 3e-9)
    assert middle == pytest.approx(50.0, abs=0.02)
    assert high == pytest.approx(100 * (0.5 - 0.5 * 60e-12 / PERIOD), abs=0.05)


def test_worst_seed_in_both_orders():
    print("the largest error wins whether it comes first or last, and its seed comes with it")
    errors = {1: 0.3, 2: 1.7, 3: 0.9}
    assert duty.worst(errors) == (2, 1.7)
    reordered = {3: 0.9, 1: 0.3, 2: 1.7}
    assert duty.worst(reordered) == (2, 1.7)
    assert duty.worst({5: 2.5, 6: 0.1}) == (5, 2.5)
    assert duty.worst({6: 0.1, 5: 2.5}) == (5, 2.5)


def test_worst_refuses_bad_values():
    print("an empty set, a negative distance and a NaN all fail")
    with pytest.raises(MeasurementError):
        duty.worst({})
    with pytest.raises(MeasurementError):
        duty.worst({1: -0.5, 2: 0.2})
    with pytest.raises(MeasurementError):
        duty.worst({1: float("nan"), 2: 0.2})


def test_error_of_an_unmeasured_duty_fails():
    print("a duty of 0, 100 or NaN is no measurement")
    for value in (0.0, 100.0, float("nan")):
        with pytest.raises(MeasurementError):
            duty.duty_error_pct(value)


def test_too_few_cycles_fail(time_grid):
    print("a window holding three cycles fails")
    time = time_grid(3e-9)
    with pytest.raises(MeasurementError):
        duty.duty_pct(time, clock(time, 0.5), SUPPLY / 2, 0.2e-9, 0.2e-9 + 3.5 * PERIOD)


def test_stuck_and_outside_windows_fail(time_grid):
    print("a clock stuck high, a window past the data and an empty window all fail")
    time = time_grid(3e-9)
    with pytest.raises(MeasurementError):
        duty.duty_pct(time, np.full_like(time, SUPPLY), SUPPLY / 2, 0.2e-9, 3e-9)
    with pytest.raises(MeasurementError):
        duty.duty_pct(time, clock(time, 0.5), SUPPLY / 2, 0.2e-9, 4e-9)
    with pytest.raises(MeasurementError):
        duty.duty_pct(time, clock(time, 0.5), SUPPLY / 2, 2e-9, 1e-9)


def test_garbled_waveforms_fail(time_grid):
    print("a glitch, a lost pulse, a NaN and a time axis that runs back all fail")
    time = time_grid(3e-9)
    values = clock(time, 0.5)

    # Add a runt pulse inside one low phase
    glitched = values.copy()
    runt = (time > 1.5e-9 + 0.6 * PERIOD) & (time < 1.5e-9 + 0.6 * PERIOD + 5e-12)
    glitched[np.flatnonzero(runt)[0] - 1:np.flatnonzero(runt)[-1] + 2] = 0.0
    glitched[runt] = SUPPLY
    assert duty.duty_pct(time, values, SUPPLY / 2, 0.2e-9, 3e-9)
    with pytest.raises(MeasurementError):
        duty.duty_pct(time, glitched, SUPPLY / 2, 0.2e-9, 3e-9)

    dropped = values.copy()
    lost = 20e-12 + 6 * PERIOD
    dropped[(time > lost - 5e-12) & (time < lost + PERIOD / 2 + 5e-12)] = 0.0
    with pytest.raises(MeasurementError):
        duty.duty_pct(time, dropped, SUPPLY / 2, 0.2e-9, 3e-9)

    broken = values.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        duty.duty_pct(time, broken, SUPPLY / 2, 0.2e-9, 3e-9)
    backwards = time.copy()
    backwards[200], backwards[201] = backwards[201], backwards[200]
    with pytest.raises(MeasurementError):
        duty.duty_pct(backwards, values, SUPPLY / 2, 0.2e-9, 3e-9)


def write_raw(path, time, values):
    """An ASCII raw file of one clock node, as ngspice writes it."""
    lines = ["Title: clock", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: 2", f"No. Points: {len(time)}", "Variables:",
             "\t0\ttime\ttime", "\t1\tv(clk_out)\tvoltage", "Values:"]
    for index, (at, value) in enumerate(zip(time, values)):
        lines += [f" {index}\t{at:.15e}", f"\t{value:.15e}", ""]
    path.write_text("\n".join(lines) + "\n")


def test_raw_file_reads_and_truncated_or_garbled_fails(tmp_path, time_grid):
    print("a raw file of a 47 % clock reads 47 %; cut short or with a word in place of a number, it fails")
    time = time_grid(3e-9)
    path = tmp_path / "clock.raw"
    write_raw(path, time, clock(time, 0.47))
    value, _ = duty.from_raw(path, "v(clk_out)", SUPPLY / 2, 0.2e-9, 3e-9)
    assert value == pytest.approx(47.0, abs=0.02)

    text = path.read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:len(text) // 2])
    with pytest.raises(MeasurementError):
        duty.from_raw(cut, "v(clk_out)", SUPPLY / 2, 0.2e-9, 3e-9)

    garbled = tmp_path / "garbled.raw"
    lines = text.splitlines()
    lines[40] = "\tnot-a-number"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        duty.from_raw(garbled, "v(clk_out)", SUPPLY / 2, 0.2e-9, 3e-9)

    with pytest.raises(MeasurementError):
        duty.from_raw(path, "v(out)", SUPPLY / 2, 0.2e-9, 3e-9)
    with pytest.raises(MeasurementError):
        duty.from_raw(tmp_path / "missing.raw", "v(clk_out)", SUPPLY / 2, 0.2e-9, 3e-9)
