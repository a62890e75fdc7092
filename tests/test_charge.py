"""Tests of the detector and pump charge measurements."""

from pathlib import Path

import numpy as np
import pytest

from chobrel import MeasurementError, charge

PERIOD = 1 / 300e6
GATE = (0.05e-9, 1.0e-9)
LEVELS = [level * 1e-12 for level in charge.LEVELS_PS]


def gated_pulses(time_grid, charges, start=1e-9):
    """Current pulses of known charge, one in each reference cycle's gate."""
    boundaries = start + PERIOD * np.arange(len(charges) + 1)
    time = time_grid(boundaries[-1] + 0.5e-9, step=5e-12)
    current = np.zeros_like(time)
    for boundary, amount in zip(boundaries, charges):
        inside = (time >= boundary + GATE[0]) & (time <= boundary + GATE[1])
        current[inside] = amount / (GATE[1] - GATE[0])
    return time, current, boundaries


def test_cycle_charges_known(time_grid):
    print("integrating gated pulses of 0.9, -0.44 and 0.2 fC")
    wanted = np.array([0.9e-15, -0.44e-15, 0.2e-15])
    time, current, boundaries = gated_pulses(time_grid, wanted)
    found = charge.cycle_charges(time, current, boundaries)
    # The pulses' square edges on a 5 ps grid cost at most one step of current each
    assert found == pytest.approx(wanted, abs=0.02e-15)
    assert found[0] / found[2] == pytest.approx(4.5, rel=0.03)
    assert np.sign(found).tolist() == [1, -1, 1]


def test_cycle_charges_doubled_current(time_grid):
    print("checking that twice the current reads twice the charge")
    time, current, boundaries = gated_pulses(time_grid, [0.5e-15, 0.5e-15])
    single = charge.cycle_charges(time, current, boundaries)
    double = charge.cycle_charges(time, 2 * current, boundaries)
    assert double == pytest.approx(2 * single, rel=1e-12)


def test_cycle_charges_between_points():
    print("integrating a ramp between boundaries that fall between points")
    time = np.linspace(0, 10e-9, 11)
    current = time * 1e3
    found = charge.cycle_charges(time, current, [0.5e-9, 2.5e-9, 7.25e-9])
    exact = lambda a, b: 1e3 * (b ** 2 - a ** 2) / 2
    assert found == pytest.approx([exact(0.5e-9, 2.5e-9), exact(2.5e-9, 7.25e-9)], rel=1e-12)


@pytest.mark.parametrize("case", ["outside", "unordered", "single", "nan", "shape"])
def test_cycle_charges_bad_input(case, time_grid):
    print(f"refusing {case} input")
    time, current, boundaries = gated_pulses(time_grid, [0.5e-15, 0.3e-15])
    if case == "outside":
        boundaries = np.append(boundaries, time[-1] + 1e-9)
    elif case == "unordered":
        boundaries = boundaries[::-1]
    elif case == "single":
        boundaries = boundaries[:1]
    elif case == "nan":
        current[100] = np.nan
    elif case == "shape":
        current = current[:-5]
    with pytest.raises(MeasurementError):
        charge.cycle_charges(time, current, boundaries)


def compressed(errors, null=-10.5e-12, slope=0.05e-15 / 1e-12):
    """A pump curve with a known slope at its null that compresses past 20 ps."""
    offset = np.asarray(errors) - null
    return slope * 20e-12 * np.tanh(offset / 20e-12)


def test_null_and_slope_known():
    print("finding the null and slope of a tanh curve")
    errors = np.array([-55, -24, -15, -9, -3, 12, 55]) * 1e-12
    null, slope = charge.null_and_slope(errors, compressed(errors))
    assert null == pytest.approx(-10.5e-12, abs=0.3e-12)
    # A tanh over +/-12 ps fits a line a little under its slope at the centre
    assert slope == pytest.approx(0.05e-15 / 1e-12, rel=0.05)


def test_null_and_slope_linear_exact():
    print("finding the null and slope of a straight line")
    errors = np.linspace(-50e-12, 50e-12, 11)
    null, slope = charge.null_and_slope(errors, 3e-5 * (errors - 7e-12))
    assert null == pytest.approx(7e-12, abs=1e-18)
    assert slope == pytest.approx(3e-5, rel=1e-9)


@pytest.mark.parametrize("case", ["swapped", "no_null", "two_nulls", "sparse", "nan", "unordered"])
def test_null_and_slope_bad_input(case):
    print(f"refusing a curve that is {case}")
    errors = np.linspace(-50e-12, 50e-12, 11)
    charges = 3e-5 * errors
    if case == "swapped":
        charges = -charges
    elif case == "no_null":
        charges = charges + 1e-14
    elif case == "two_nulls":
        charges = 1e-15 * np.sin(2 * np.pi * errors / 30e-12)
    elif case == "sparse":
        errors = np.array([-50e-12, -30e-12, 30e-12, 50e-12])
        charges = 3e-5 * errors
    elif case == "nan":
        charges[3] = np.nan
    elif case == "unordered":
        errors = errors[::-1]
    with pytest.raises(MeasurementError):
        charge.null_and_slope(errors, charges)


def settling_run(tau, levels=LEVELS, null=-10e-12, slope=0.05e-15 / 1e-12, step=2e-12):
    """A pump whose current follows each held value with a first-order lag, gated after each sample.

    Returns the time grid, the output current, the sampling instants and the errors.
    """
    samples = 1e-9 + PERIOD * np.arange(len(levels) + 1)
    errors = np.array(levels) + 0.1e-12 * np.arange(len(levels))
    target = slope * (errors - null) / (GATE[1] - GATE[0])
    time = np.arange(0, samples[-1] + 0.2e-9, step)
    inner = np.zeros_like(time)
    level = 0.0
    for k, start in enumerate(samples[:-1]):
        inside = (time >= start) & (time < samples[k + 1])
        inner[inside] = target[k] + (level - target[k]) * np.exp(-(time[inside] - start) / tau)
        level = target[k] + (level - target[k]) * np.exp(-PERIOD / tau)
    offset = time - samples[np.clip(np.searchsorted(samples, time, side="right") - 1, 0, len(samples) - 1)]
    gated = (offset >= GATE[0]) & (offset <= GATE[1]) & (time >= samples[0])
    return time, np.where(gated, inner, 0.0), samples, errors


def centroid_delay(tau, step=0.1e-12):
    """Centre of the gated charge that one held value delivers, from the impulse response itself."""
    time = np.arange(0, 3 * PERIOD, step)
    inner = np.where(time < PERIOD, 1 - np.exp(-time / tau),
                     (1 - np.exp(-PERIOD / tau)) * np.exp(-(time - PERIOD) / tau))
    offset = time % PERIOD
    delivered = np.where((offset >= GATE[0]) & (offset <= GATE[1]), inner, 0.0)
    return np.sum(time * delivered) / np.sum(delivered)


# At 0.9 ns the second cycle after a step still holds 2.5 % of it, which the measurement takes as settled
@pytest.mark.parametrize("tau, tolerance", [(0.3e-9, 0.005), (0.9e-9, 0.03)])
def test_delay_from_first_order_settling(tau, tolerance):
    print(f"measuring td of a pump that settles with a {tau * 1e9:.1f} ns time constant")
    time, current, samples, errors = settling_run(tau)
    charges = charge.cycle_charges(time, current, samples)
    curve = charge.settled_curve(errors, charges, LEVELS)
    null, slope = charge.null_and_slope(*curve)
    share = charge.settling_share(errors, charges, LEVELS, curve, null)
    delay = charge.charge_delay(share, sum(GATE) / 2, PERIOD)
    wanted = centroid_delay(tau)
    print(f"share {share:.4f}, td {delay * 1e9:.4f} ns against {wanted * 1e9:.4f} ns")
    assert null == pytest.approx(-10e-12, abs=0.2e-12)
    assert slope == pytest.approx(0.05e-15 / 1e-12, rel=tolerance)
    assert delay == pytest.approx(wanted, rel=tolerance)
    assert charge.settled_error(errors, charges, LEVELS) == pytest.approx(0, abs=tolerance)


def test_delay_tells_slow_from_fast():
    print("checking that a slower pump gives a longer td")
    delays = []
    for tau in (0.3e-9, 0.9e-9):
        time, current, samples, errors = settling_run(tau)
        charges = charge.cycle_charges(time, current, samples)
        curve = charge.settled_curve(errors, charges, LEVELS)
        null, _ = charge.null_and_slope(*curve)
        share = charge.settling_share(errors, charges, LEVELS, curve, null)
        delays.append(charge.charge_delay(share, sum(GATE) / 2, PERIOD))
    assert delays[1] > delays[0] + 0.5e-9


def test_settled_error_sees_slow_tail():
    print("seeing a pump that has not settled by the second cycle")
    tau = 2.5e-9
    time, current, samples, errors = settling_run(tau)
    charges = charge.cycle_charges(time, current, samples)
    assert abs(charge.settled_error(errors, charges, LEVELS)) > 0.1


@pytest.mark.parametrize("case", ["no_pairs", "lengths", "no_triple", "nan"])
def test_sequence_bad_input(case):
    print(f"refusing a sequence with {case}")
    errors = np.array(LEVELS)
    charges = compressed(errors)
    levels = list(LEVELS)
    if case == "no_pairs":
        levels = list(range(len(levels)))
        with pytest.raises(MeasurementError):
            charge.settled_curve(errors, charges, levels)
    elif case == "lengths":
        with pytest.raises(MeasurementError):
            charge.settled_curve(errors[:-1], charges, levels)
    elif case == "no_triple":
        with pytest.raises(MeasurementError):
            charge.settled_error(errors[:8], charges[:8], levels[:8])
    elif case == "nan":
        charges[4] = np.nan
        with pytest.raises(MeasurementError):
            charge.settled_curve(errors, charges, levels)


def test_place_edges_follow_ring():
    print("placing edges on a ring of 238.1 ps with a 90 ps sample delay")
    period = 238.1e-12
    crossings = 0.013e-9 + period * np.arange(40)
    levels = [-20e-12, 5e-12, 40e-12]
    edges, ring_hz = charge.place_edges(crossings, 90e-12, levels, 8e-9)
    assert ring_hz == pytest.approx(1 / period, rel=1e-9)
    samples = edges + 90e-12
    for sample, level in zip(samples, levels):
        nearest = crossings[0] + period * np.round((sample - crossings[0]) / period)
        assert nearest - sample == pytest.approx(level, abs=1e-15)
    assert np.diff(edges) == pytest.approx([PERIOD] * 2, abs=period / 2 + 60e-12)


def test_place_edges_short_pre_run():
    print("refusing a pre-run with too few crossings")
    with pytest.raises(MeasurementError):
        charge.place_edges(np.arange(3) * 238e-12, 90e-12, [0.0], 8e-9)


def overshoot_run(peak, tau=0.6e-9, null=-10e-12, slope=0.05e-15 / 1e-12, step=2e-12):
    """A pump whose current jumps past each new held value by peak times the step and decays with tau."""
    samples = 1e-9 + PERIOD * np.arange(len(LEVELS) + 1)
    errors = np.array(LEVELS)
    target = slope * (errors - null) / (GATE[1] - GATE[0])
    time = np.arange(0, samples[-1] + 0.2e-9, step)
    inner = np.zeros_like(time)
    for k, start in enumerate(samples[:-1]):
        inside = (time >= start) & (time < samples[k + 1])
        before = target[k - 1] if k else target[0]
        inner[inside] = target[k] + peak * (target[k] - before) * np.exp(-(time[inside] - start) / tau)
    offset = time - samples[np.clip(np.searchsorted(samples, time, side="right") - 1, 0, len(samples) - 1)]
    gated = (offset >= GATE[0]) & (offset <= GATE[1]) & (time >= samples[0])
    return time, np.where(gated, inner, 0.0), samples, errors


def test_overshoot_moves_centre_ahead():
    print("measuring a pump that overshoots each step in held value")
    time, current, samples, errors = overshoot_run(1.0)
    charges = charge.cycle_charges(time, current, samples)
    curve = charge.settled_curve(errors, charges, LEVELS)
    null, _ = charge.null_and_slope(*curve)
    share = charge.settling_share(errors, charges, LEVELS, curve, null)
    tau, centre = 0.6e-9, sum(GATE) / 2
    extra = tau * (np.exp(-GATE[0] / tau) - np.exp(-GATE[1] / tau)) / (GATE[1] - GATE[0])
    print(f"share {share:.4f} against {1 + extra:.4f}")
    assert share == pytest.approx(1 + extra, rel=0.01)
    assert charge.charge_delay(share, centre, PERIOD) == pytest.approx(centre - extra * PERIOD, rel=0.01)
    assert charge.charge_delay(share, centre, PERIOD) < 0
    assert charge.model_delay(share, centre, PERIOD) == centre


def test_model_delay_keeps_lag():
    print("keeping a lagging pump's delay for the model")
    assert charge.model_delay(0.6, 0.5e-9, PERIOD) == pytest.approx(0.5e-9 + 0.4 * PERIOD)


def test_period_settled_sees_settling_ring():
    print("telling a ring that still speeds up from a settled one")
    settled = 238e-12 * np.arange(60)
    speeding = np.cumsum(238e-12 * (1 + 5e-3 * np.exp(-np.arange(60) / 30)))
    assert charge.period_settled(settled, 12e-9)
    assert not charge.period_settled(speeding, 12e-9)
    period, _ = charge.ring_period(settled, 12e-9)
    assert period == pytest.approx(238e-12, rel=1e-9)


def landing(targets, late=3.9e-12, drift=0.15e-12, pull=0.05):
    """Errors at which edges aimed at targets land, with a pulser whose delay moves with the tap's phase.

    Every edge lands late by late plus drift for each cycle, and by pull of
    its own target, as the pulser's delay follows the phase that it samples.
    """
    targets = np.asarray(targets, dtype=float)
    return targets + late + drift * np.arange(len(targets)) + pull * targets


def lagging_charges(errors, null, share=1.14, slope=0.038e-15 / 1e-12):
    """Charge of each cycle: share of the step in settled charge, the rest from the cycle before."""
    settled = compressed(errors, null, slope)
    before = np.concatenate(([settled[0]], settled[:-1]))
    return before + share * (settled - before)


def test_estimated_null_between_points():
    print("reading the null between the settled points around it")
    errors = landing(LEVELS, late=0, drift=0, pull=0)
    charges = lagging_charges(errors, -10.5e-12, share=1.0)
    found = charge.estimated_null(errors, charges, LEVELS)
    assert found == pytest.approx(charge.null_and_slope(*charge.settled_curve(errors, charges, LEVELS))[0])
    assert found == pytest.approx(-10.5e-12, abs=0.5e-12)


@pytest.mark.parametrize("null", [-19e-12, 20e-12])
def test_estimated_null_beyond_either_end(null):
    print(f"carrying a straight Q(e) on to its null at {null * 1e12:.0f} ps beyond the settled points")
    levels = [-15e-12, -15e-12, -9e-12, -9e-12, -3e-12, -3e-12, 12e-12, 12e-12]
    errors = np.array(levels)
    found = charge.estimated_null(errors, 3e-5 * (errors - null), levels)
    assert found == pytest.approx(null, abs=1e-16)


@pytest.mark.parametrize("case", ["swapped", "two_nulls", "flat_end", "one_point"])
def test_estimated_null_bad_input(case):
    print(f"refusing a curve that is {case}")
    levels = [-15e-12, -15e-12, -9e-12, -9e-12, -3e-12, -3e-12, 12e-12, 12e-12]
    errors = np.array(levels)
    charges = 3e-5 * (errors + 10e-12)
    if case == "swapped":
        charges = -charges
    elif case == "two_nulls":
        charges = np.array([-1, -1, 1, 1, -1, -1, 1, 1]) * 1e-16
    elif case == "flat_end":
        charges = np.array([2, 2, 2, 2, 3, 3, 4, 4]) * 1e-16
    elif case == "one_point":
        levels = [levels[0]] * len(levels)
        errors = np.array(levels)
    with pytest.raises(MeasurementError):
        charge.estimated_null(errors, charges, levels)


def test_first_pass_kept_where_it_serves_the_null():
    print("keeping a first pass that lands within 1 ps around a null at -10 ps")
    errors = landing(LEVELS, late=0.5e-12, drift=0.05e-12, pull=0.01)
    charges = lagging_charges(errors, -10e-12)
    assert charge.second_pass(errors, charges, LEVELS) is None


@pytest.mark.parametrize("case", ["first_edge", "below", "above", "steps"])
def test_placement_misses_each_reason(case):
    print(f"naming a first pass that misses by {case}")
    levels = [-15e-12, -15e-12, -9e-12, -9e-12, -3e-12, -3e-12, 12e-12, 12e-12, 12e-12]
    errors = np.array(levels)
    null = -10e-12
    wanted = {"first_edge": "first edge", "below": "below the null", "above": "above the null",
              "steps": "no step"}[case]
    if case == "first_edge":
        errors[0] += 2.5e-12
    elif case == "below":
        null = -16e-12
    elif case == "above":
        null = -1e-12
    elif case == "steps":
        levels = [-30e-12, -30e-12, -14e-12, -14e-12, 30e-12, 30e-12, -6e-12, -6e-12]
        errors = np.array(levels)
    misses = charge.placement_misses(errors, np.zeros_like(errors), levels, null)
    print(misses)
    assert len(misses) == 1 and wanted in misses[0]


@pytest.mark.parametrize("levels_ps", [charge.LEVELS_PS, (-15, -15, -9, -9, -3, -3, 12, 12, 12)],
                         ids=["gain", "noise_to_15ps"])
def test_second_pass_lands_around_the_null(levels_ps):
    print("placing again a run whose edges land 4 to 6 ps late around a null at -14.3 ps")
    null = -14.3e-12
    levels = [level * 1e-12 for level in levels_ps]
    errors = landing(levels)
    charges = lagging_charges(errors, null)

    # The first pass does not serve the null
    again = charge.second_pass(errors, charges, levels)
    assert again is not None
    print(again.misses)
    assert "first edge lands +" in again.misses[0]
    assert again.null_s == pytest.approx(null, abs=1.5e-12)
    shift = again.null_s - charge.EXPECTED_NULL
    assert again.levels == pytest.approx([level + shift for level in levels], abs=1e-18)

    # Aimed off by each cycle's own miss, the second pass lands on its levels, off only by the pull of
    # the pulser's delay over the distance that each edge moved
    moved = np.array(again.levels)
    errors = landing(again.targets)
    print("second pass misses (ps): " + ", ".join(f"{miss * 1e12:.2f}" for miss in errors - moved))
    assert errors - moved == pytest.approx(0.05 * (np.array(again.targets) - levels), abs=1e-18)
    assert np.max(np.abs(errors - moved)) < 1e-12
    charges = lagging_charges(errors, null)
    assert charge.placement_misses(errors, charges, again.levels, null) == []
    curve = charge.settled_curve(errors, charges, again.levels)
    found, slope = charge.null_and_slope(*curve)
    assert found == pytest.approx(null, abs=0.3e-12)
    assert slope == pytest.approx(0.038e-15 / 1e-12, rel=0.05)
    assert charge.settling_share(errors, charges, again.levels, curve, found) == pytest.approx(1.14, rel=0.03)


def test_second_pass_moves_early_edges_too():
    print("placing again a run whose edges land 3 ps early around a null at -6 ps")
    errors = landing(LEVELS, late=-3e-12, drift=-0.1e-12, pull=0.0)
    charges = lagging_charges(errors, -6e-12)
    again = charge.second_pass(errors, charges, LEVELS)
    assert again is not None and "first edge lands -" in again.misses[0]
    assert np.array(again.targets) - np.array(again.levels) == pytest.approx(
        3e-12 + 0.1e-12 * np.arange(len(LEVELS)), abs=1e-18)
    assert again.levels[0] - LEVELS[0] == pytest.approx(again.null_s + 10e-12, abs=1e-18)


TOP = """* Wire loads added by tools/wireload.py to spice/chobrel_pll.spice
.subckt chobrel_pll vdd vss ref
xpump vdd vss en hold_p hold_n gate gate_b bias_n t0 t1 t2 t3 t4 vctrl gm_pump
Cwire_bias_n bias_n vss {cwire*cscale}
Cwire_hold_p hold_p vss {cwire*cscale}
Cwire_hold_n hold_n vss {2*cwire*cscale}
Cwire_gate gate vss {cwire*cscale}
.ends chobrel_pll
.subckt other vdd vss
Cwire_sample sample vss {cwire*cscale}
.ends other
"""


def test_top_wire_loads_known():
    print("copying the top level's wire loads onto the charge deck's nets")
    lines = charge.top_wire_loads(TOP, nets=("hold_n", "hold_p", "gate"))
    assert lines == ["Cwire_hold_n hold_n 0 {2*cwire*cscale}", "Cwire_hold_p hold_p 0 {cwire*cscale}",
                     "Cwire_gate gate 0 {cwire*cscale}"]


def test_top_wire_loads_on_the_top_level():
    print("reading every wire load that the charge deck needs from the annotated top level")
    import importlib.util
    root = Path(__file__).resolve().parents[1]
    spec = importlib.util.spec_from_file_location("wireload", root / "tools/wireload.py")
    wireload = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(wireload)
    top = wireload.annotate((root / "spice/chobrel_pll.spice").read_text())
    lines = charge.top_wire_loads(top)
    assert [line.split()[1] for line in lines] == list(charge.WIRED_NETS)
    assert all(line.split()[2:] == ["0", "{cwire*cscale}"] for line in lines)


@pytest.mark.parametrize("case", ["missing_net", "other_subckt", "garbled", "no_top", "empty"])
def test_top_wire_loads_bad_input(case):
    print(f"refusing a top netlist with {case}")
    text, nets = TOP, ("hold_p", "hold_n")
    if case == "missing_net":
        nets = ("hold_p", "tap")
    elif case == "other_subckt":
        nets = ("sample",)
    elif case == "garbled":
        text = TOP.replace("Cwire_hold_p hold_p vss", "Cwire_hold_p hold_n vss")
    elif case == "no_top":
        text = TOP.replace("chobrel_pll", "chobrel_top")
    elif case == "empty":
        text = ""
    with pytest.raises(MeasurementError):
        charge.top_wire_loads(text, nets=nets)


def test_curve_levels_fill_the_curve_alone():
    print("adding the curve levels to Q(e) while slope, share and settled error keep to the first levels")
    null = -13e-12
    first = [level * 1e-12 for level in charge.LEVELS_PS]
    levels = first + [level * 1e-12 for level in charge.CURVE_LEVELS_PS]
    errors = np.array(levels)
    charges = lagging_charges(errors, null)
    alone = charge.curve_figures(errors[:len(first)], charges[:len(first)], first)
    both = charge.curve_figures(errors, charges, levels, len(first))
    assert both[2:] == pytest.approx(alone[2:], rel=1e-12)
    assert both[1] == pytest.approx(alone[1], abs=1e-18)
    assert set(np.round(np.array(charge.CURVE_LEVELS_PS) * 1e-12, 15)) <= set(np.round(both[0][0], 15))
    assert len(both[0][0]) == len(alone[0][0]) + 2
    assert both[0][1][np.argmin(np.abs(both[0][0] + 20e-12))] == pytest.approx(
        float(compressed([-20e-12], null, 0.038e-15 / 1e-12)[0]), rel=1e-9)

    # Taken over every cycle, the slope would reach into the compressed point at -20 ps
    assert abs(charge.curve_figures(errors, charges, levels)[2] / both[2] - 1) > 0.005


@pytest.mark.parametrize("small_signal", [2, 20])
def test_curve_figures_bad_split(small_signal):
    print(f"refusing {small_signal} small-signal cycles")
    errors = np.array(LEVELS)
    with pytest.raises(MeasurementError):
        charge.curve_figures(errors, lagging_charges(errors, -10e-12), LEVELS, small_signal)


def test_line_conditions_hold_both_fixed_lines():
    print("holding the fixed lines at their settled values at the operating point")
    assert charge.line_conditions(None) == []
    assert charge.line_conditions({"fix_n": 0.3551288, "fix_p": 0.3359469}, ring="xdut.xvco") == [
        ".ic v(xdut.xvco.fix_n)=0.3551288 v(xdut.xvco.fix_p)=0.3359469"]
