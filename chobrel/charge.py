"""Detector and pump charge per reference cycle."""

import math
import re
from dataclasses import dataclass, replace

import numpy as np

from chobrel import MeasurementError, lock, waveform
from chobrel.deck import EDGE, LOGIC_LOAD, REFERENCE_PERIOD, RING_ENABLE, SOURCE_OHMS, STROBE_LOAD, diff

RATIO = 14
TRIM = 16

# Timing error of each reference cycle in ps, ring late positive. Each level is held for two cycles, so
# the second gives the settled charge and the first the charge that follows a step in held value. The
# levels near the lock point come first, and +20 ps is held for a third cycle to show that the second one
# has settled.
LEVELS_PS = (-9, -9, -3, -3, -15, -15, 20, 20, 20, -30, -30, -55, -55, 55, 55)

# A loop started 20 ps late overshoots to about 10 ps early of its null, where the pump compresses. These
# levels follow the others and only fill Q(e) between -30 and -15 ps, while the slope and the first
# cycle's share still come from the cycles before them, so that bandwidth and td keep their meaning.
CURVE_LEVELS_PS = (-25, -25, -20, -20)

# The ring's period settles to 3e-5 by about 7.5 ns after its enable at tt and later at ss. The pre-run
# checks the last two windows of PERIOD_WINDOW before the first edge and moves the edge to a later one
# if they differ by more than PERIOD_SETTLED, since 1e-4 would walk the edges 0.3 ps a cycle.
FIRST_EDGE = 9.5e-9

# A slower drift follows, from the stage enable. When en rises, the starving devices' drains leave the
# rails and their channel charge moves the fixed lines by about +0.2 mV (fix_n) and -0.23 mV (fix_p) at ff within 0.4 ns;
# the lines then return over tens of nanoseconds to the values that the enabled ring's operating point
# gives (355.129 and 335.947 mV at ff, against 355.133 and 335.943 mV after 58 ns of running). So the
# decks hold each line at the operating point, by .ic, at its running value less the kick that the
# enable gives it, and the ring starts as it does on the chip, from its enable edge, with its lines where
# they would be after a long run. settled_lines measures both: an operating point with en high, and the
# lines' mean over KICK_WINDOW after the enable of a short run from the usual operating point. Where
# either run fails, the bench says so, the lines start from the disabled ring's operating point, and the
# ring slows by 4e-4 to 1.8e-3 over some 50 ns, which walks a constant period's edges by 12 to 62 ps over
# the run's 19 cycles. A first pass whose edges walk off their levels by more than EDGE_TOLERANCE is
# then placed again, each edge aimed off by its own miss; the drift repeats, since the deck is the same.
KICK_WINDOW = (0.6e-9, 1.6e-9)
LINES = ("fix_n", "fix_p")
LATER_EDGES = (11.5e-9, 13.5e-9, 17.5e-9, 21.5e-9)
FIRST_EDGE_LATEST = LATER_EDGES[-1]
PERIOD_WINDOW = 1.0e-9
PERIOD_SETTLED = 1e-4
PRE_RUN_AFTER = 0.5e-9
RUN_AFTER = 0.3e-9

# Slope of Q(e) from the settled points this close to the null
SLOPE_SPAN = 12e-12
# Steps in held value whose both ends lie this close to the null give the small-signal share of the
# first cycle after a step; larger steps reach into the pump's compression
STEP_SPAN = 15e-12

# A first pass is placed again where its first edge lands more than PLACEMENT_TOLERANCE from its level or
# where its settled points do not lie on both sides of the null. The pulser's delay moves with the phase of
# the tap, which the pre-run samples at an arbitrary point, and with doubled wire loads at ss the edges land
# 4 to 6 ps late. The levels are written for a null near EXPECTED_NULL, the tt null, and the second pass
# moves them all by the difference from the null that the first pass found.
EXPECTED_NULL = -10e-12
PLACEMENT_TOLERANCE = 2e-12
# A walk of 10 ps over 19 cycles moves an edge 0.5 ps a cycle, under the 2 ps that PLACEMENT_TOLERANCE
# allows the first edge, and leaves the +/-55 ps levels outside the +/-40 ps that the gain bench needs
EDGE_TOLERANCE = 10e-12

# The loop's top level puts one wire load on each net between its blocks, which a deck of the bare blocks
# leaves out. The charge deck copies those of its own nets, since the sample's and the ring's loads move the
# sampling instant against the ring's crossing, and so the null.
TOP_NETLIST = "build/netlist/chobrel_pll.spice"
TOP_WIRE = re.compile(r"^Cwire_(\w+)\s+(\w+)\s+vss\s+(\{[^}\s]+\})\s*$", re.I)
WIRED_NETS = ("bias_n", "bias_p", "out_p", "out_n", "tap", "sample", "sample_b", "gate", "gate_b",
              "hold_p", "hold_n")

SAVED = ["v(out_p)", "v(out_n)", "v(sample)", "v(gate)", "v(hold_p)", "v(hold_n)", "i(vpump)"]


@dataclass
class ChargeCurve:
    """Q(e) of the detector and pump at one corner, band and trim."""

    errors: np.ndarray
    charges: np.ndarray
    null_s: float
    slope: float
    share: float
    large_share: float
    centre_s: float
    delay_s: float
    gate_periods: float
    gate_centre_s: float
    kpd_v_per_rad: float
    ring_hz: float
    reference_period_s: float
    settled_error: float
    passes: int = 1
    first_miss_s: float = 0.0


@dataclass
class SecondPass:
    """Levels and edge targets of a charge run placed again around the null of its first pass."""

    null_s: float
    misses: list
    levels: list
    targets: list


# Waveform measurements

def cycle_charges(time, current, boundaries):
    """Charge of current over each interval between successive boundaries."""
    time, current = waveform.as_series(time, current)
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.ndim != 1 or len(boundaries) < 2:
        raise MeasurementError("cycle charges need at least two boundaries")
    if not np.all(np.isfinite(boundaries)) or np.any(np.diff(boundaries) <= 0):
        raise MeasurementError("cycle boundaries do not increase")
    if boundaries[0] < time[0] or boundaries[-1] > time[-1]:
        raise MeasurementError(
            f"cycles from {boundaries[0]:.4g} to {boundaries[-1]:.4g} s run outside the waveform "
            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))

    # Interpolate the running integral inside the step, with the current taken as linear there
    index = np.clip(np.searchsorted(time, boundaries, side="right") - 1, 0, len(time) - 2)
    width = boundaries - time[index]
    step = time[index + 1] - time[index]
    at = current[index] + (current[index + 1] - current[index]) * width / step
    integral = cumulative[index] + width * (current[index] + at) / 2
    return np.diff(integral)


def settled_curve(errors, charges, levels):
    """Q(e) from the cycles whose level equals the one before, sorted by error, equal errors averaged."""
    errors, charges, levels = _cycles(errors, charges, levels)
    settled = [k for k in range(1, len(levels)) if levels[k] == levels[k - 1]]
    if len(settled) < 3:
        raise MeasurementError(f"{len(settled)} settled cycles, too few for Q(e)")
    curve_errors, inverse = np.unique(errors[settled], return_inverse=True)
    curve_charges = np.bincount(inverse, weights=charges[settled]) / np.bincount(inverse)
    return curve_errors, curve_charges


def null_and_slope(errors, charges, span=SLOPE_SPAN):
    """Error at which Q(e) crosses zero going up, and dQ/de there.

    The slope is a straight-line fit to the points within span of the null.
    """
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or len(errors) < 2:
        raise MeasurementError("Q(e) needs matching errors and charges, two or more")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasurementError("Q(e) holds non-finite values")
    if np.any(np.diff(errors) <= 0):
        raise MeasurementError("Q(e) errors do not rise")
    rising = np.flatnonzero((charges[:-1] < 0) & (charges[1:] >= 0))
    if len(rising) != 1:
        raise MeasurementError(f"Q(e) crosses zero going up {len(rising)} times, not once")
    low = rising[0]
    null = errors[low] - charges[low] * (errors[low + 1] - errors[low]) / (charges[low + 1] - charges[low])
    near = np.abs(errors - null) <= span
    if np.count_nonzero(near) < 2:
        raise MeasurementError(f"fewer than two points of Q(e) lie within {span * 1e12:.0f} ps of its null")
    slope = np.polyfit(errors[near], charges[near], 1)[0]
    if not slope > 0:
        raise MeasurementError(f"Q(e) falls through its null (slope {slope:.3g} C/s), so its sign is swapped")
    return float(null), float(slope)


def settling_share(errors, charges, levels, curve, null, span=STEP_SPAN):
    """Share of a step in settled charge that the first cycle after the step delivers.

    Each step cycle k is compared with the settled charge of its own error,
    read from the curve, and the settled charge of cycle k - 1. The share is
    the least-squares ratio over the steps whose both ends lie within span
    of the null, where the pump is linear.
    """
    errors, charges, levels = _cycles(errors, charges, levels)
    curve_errors, curve_charges = curve
    found, wanted = [], []
    for k in near_steps(errors, levels, null, span):
        found.append(charges[k] - charges[k - 1])
        wanted.append(np.interp(errors[k], curve_errors, curve_charges) - charges[k - 1])
    found, wanted = np.array(found), np.array(wanted)
    if len(found) == 0:
        raise MeasurementError(f"no step in held value lies within {span * 1e12:.0f} ps of the null")
    share = float(np.sum(found * wanted) / np.sum(wanted ** 2))
    if not 0 < share < 3:
        raise MeasurementError(f"the first cycle after a step delivers {share:.2f} of the step's charge")
    return share


def near_steps(errors, levels, null, span=STEP_SPAN):
    """Cycles that follow a step from a settled level, both of whose ends lie within span of the null."""
    return [k for k in range(2, len(levels))
            if levels[k] != levels[k - 1] and levels[k - 1] == levels[k - 2]
            and abs(errors[k] - null) <= span and abs(errors[k - 1] - null) <= span]


def charge_delay(share, gate_centre_s, reference_period_s):
    """Sample to the centre of the charge that one held value delivers.

    A pump whose memory lasts one cycle delivers the share in the cycle's
    own gate and the rest in the next gate, a reference period later. A
    share above 1 overshoots and is made up in the next gate, so the centre
    moves ahead of the gate's own and can fall before the sample.
    """
    if not 0 < share < 3:
        raise MeasurementError(f"settling share {share}")
    return gate_centre_s + (1 - share) * reference_period_s


def model_delay(share, gate_centre_s, reference_period_s):
    """td for the model, which delays every charge by one time and has no lead.

    A lagging pump gives the centre of its charge. An overshooting one gives
    the gate's own centre, which drops the lead and so understates the
    phase margin.
    """
    if share <= 1:
        return charge_delay(share, gate_centre_s, reference_period_s)
    return gate_centre_s


def settled_error(errors, charges, levels):
    """Change from the second to the third cycle of a level held three times, against the step into it."""
    errors, charges, levels = _cycles(errors, charges, levels)
    for k in range(3, len(levels)):
        if levels[k] == levels[k - 1] == levels[k - 2] != levels[k - 3]:
            step = charges[k - 1] - charges[k - 3]
            if step == 0:
                raise MeasurementError("the step into the held level moves no charge")
            return float((charges[k] - charges[k - 1]) / step)
    raise MeasurementError("no level is held for three cycles")


# Placement around the null

def estimated_null(errors, charges, levels):
    """Null of the settled Q(e), between the points where it crosses zero going up, or beyond its nearer end.

    Where every settled charge has one sign, the line through the two points
    at that end is carried on to zero.
    """
    curve_errors, curve_charges = settled_curve(errors, charges, levels)
    if len(curve_errors) < 2:
        raise MeasurementError("Q(e) has fewer than two settled errors")
    rising = np.flatnonzero((curve_charges[:-1] < 0) & (curve_charges[1:] >= 0))
    if len(rising) > 1:
        raise MeasurementError(f"Q(e) crosses zero going up {len(rising)} times, not once")
    if len(rising) == 1:
        low = rising[0]
    elif np.all(curve_charges >= 0):
        low = 0
    elif np.all(curve_charges < 0):
        low = len(curve_errors) - 2
    else:
        raise MeasurementError("Q(e) falls through zero and never rises, so its sign is swapped")
    errors_at, charges_at = curve_errors[low:low + 2], curve_charges[low:low + 2]
    if not charges_at[1] > charges_at[0]:
        raise MeasurementError(f"Q(e) does not rise between {errors_at[0] * 1e12:.1f} and "
                               f"{errors_at[1] * 1e12:.1f} ps, so its null cannot be placed")
    rate = (charges_at[1] - charges_at[0]) / (errors_at[1] - errors_at[0])
    return float(errors_at[0] - charges_at[0] / rate)


def placement_misses(errors, charges, levels, null, tolerance=PLACEMENT_TOLERANCE):
    """What keeps a charge run's cycles from serving the null, one line each, none where they do."""
    errors, charges, levels = _cycles(errors, charges, levels)
    misses = []
    first = errors[0] - levels[0]
    if abs(first) > tolerance:
        misses.append(f"the first edge lands {first * 1e12:+.1f} ps from its level")
    walk = errors - np.asarray(levels, dtype=float)
    worst = int(np.argmax(np.abs(walk)))
    if abs(walk[worst]) > EDGE_TOLERANCE:
        misses.append(f"edge {worst + 1} lands {walk[worst] * 1e12:+.1f} ps from its level, past "
                      f"{EDGE_TOLERANCE * 1e12:.0f} ps")
    settled = errors[[k for k in range(1, len(levels)) if levels[k] == levels[k - 1]]]
    sides = (("below", (settled < null) & (settled >= null - SLOPE_SPAN)),
             ("above", (settled > null) & (settled <= null + SLOPE_SPAN)))
    for side, inside in sides:
        if not np.any(inside):
            misses.append(f"no settled point lies within {SLOPE_SPAN * 1e12:.0f} ps {side} the null")
    if not near_steps(errors, levels, null):
        misses.append(f"no step in held value lies within {STEP_SPAN * 1e12:.0f} ps of the null")
    return misses


def second_pass(errors, charges, levels, expected=EXPECTED_NULL, tolerance=PLACEMENT_TOLERANCE):
    """The levels and edge targets of a second pass, or None where the first pass serves its null.

    Every level moves by the first pass's null less expected. Each edge is
    then aimed off its level by what its own cycle missed by in the first
    pass, since the miss follows the sequence of levels.
    """
    errors, charges, levels = _cycles(errors, charges, levels)
    null = estimated_null(errors, charges, levels)
    misses = placement_misses(errors, charges, levels, null, tolerance)
    if not misses:
        return None
    shift = null - expected
    moved = [level + shift for level in levels]
    targets = [level + shift - (error - level) for level, error in zip(levels, errors)]
    return SecondPass(null_s=null, misses=misses, levels=moved, targets=targets)


def _cycles(errors, charges, levels):
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or len(levels) != len(errors):
        raise MeasurementError(f"{len(errors)} errors, {len(charges)} charges and {len(levels)} levels")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasurementError("cycle errors or charges hold non-finite values")
    return errors, charges, list(levels)


# Placement of the reference edges

def ring_period(crossings, end, window=PERIOD_WINDOW):
    """Ring period from a straight-line fit to the crossings in the window before end."""
    crossings = np.asarray(crossings, dtype=float)
    inside = crossings[(crossings < end) & (crossings > end - window)]
    if len(inside) < 4:
        raise MeasurementError(f"{len(inside)} ring crossings in the {window * 1e9:.1f} ns before {end * 1e9:.2f} ns")
    period, start = np.polyfit(np.arange(len(inside)), inside, 1)
    return period, start


def period_settled(crossings, end, window=PERIOD_WINDOW, tolerance=PERIOD_SETTLED):
    """True when the ring's period in the last window before end matches the window before it."""
    late, _ = ring_period(crossings, end, window)
    early, _ = ring_period(crossings, end - window, window)
    return abs(late / early - 1) <= tolerance


def place_edges(crossings, sample_delay, levels_s, first_edge, reference_period=REFERENCE_PERIOD,
                window=PERIOD_WINDOW):
    """Reference edges that put each sample levels_s[k] ahead of a ring crossing.

    The ring's crossings are extrapolated from those of the pre-run in the
    window before the first edge, so the edges follow the ring's own period.
    """
    period, start = ring_period(crossings, first_edge, window)
    edges = []
    for k, level in enumerate(levels_s):
        wanted = first_edge + k * reference_period + sample_delay + level
        crossing = start + period * round((wanted - start) / period)
        edges.append(crossing - level - sample_delay)
    return np.array(edges), 1 / period


# Decks

def reference_source(edges, stop):
    """A reference through SOURCE_OHMS with 30 ps edges, rising at each edge and falling half a period later."""
    points = ["0", "0"]
    for edge in edges:
        for at, level in ((edge - EDGE / 2, "0"), (edge + EDGE / 2, "{vdd}"),
                          (edge + REFERENCE_PERIOD / 2 - EDGE / 2, "{vdd}"),
                          (edge + REFERENCE_PERIOD / 2 + EDGE / 2, "0")):
            if at < stop:
                points += [f"{at:.6e}", level]
    lines = [f"vref ref_source 0 pwl({' '.join(points)})", f"rref ref_source ref {SOURCE_OHMS}"]
    return lines


def deck(bench, band, vctrl, edges, stop, trim=TRIM, lines=None):
    """Bias, ring, pulser, sampler and pump with the top level's wire loads, vctrl and the pump's output held.

    lines, from settled_lines, sets the fixed lines at the operating point.
    """
    held = line_conditions(lines)
    ratio = RATIO - 12
    wires = top_wire_loads((bench.root / TOP_NETLIST).read_text())
    lines = ["vdd vdd 0 {vdd}",
             "xbias vdd 0 vdd bias_n bias_p bias_ring bias",
             "xvco vdd 0 en_ring 0 ring_control bias_ring band0 band1 band2 band3 band4 out_p out_n tap vco",
             "xpulser vdd 0 ref tap ref_buf sample sample_b gate gate_b ref_pulser",
             "xsampler vdd 0 out_p out_n sample sample_b hold_p hold_n sampler",
             "xpump vdd 0 en_pump hold_p hold_n gate gate_b bias_n trim0 trim1 trim2 trim3 trim4 pump_out gm_pump",
             "xbuffer vdd 0 out_p out_n clk_out out_buffer",
             f"cstrobe clk_out 0 {STROBE_LOAD}",
             f"xdivider vdd 0 en_ring tap ratio0 ratio1 ratio2 div divider",
             "xprescaler vdd 0 0 tap count_clk prescaler",
             f"xload_div 0 vdd div div_load {LOGIC_LOAD}",
             f"xload_ref 0 vdd ref_buf ref_load {LOGIC_LOAD}",
             *wires,
             f"vcontrol ring_control 0 {vctrl:.6f}",
             f"vpump pump_out 0 {vctrl:.6f}",
             *reference_source(edges, stop),
             *bench.codes("band", band, 5),
             *bench.codes("trim", trim, 5),
             *bench.codes("ratio", ratio, 3),
             *bench.level("en_pump", True),
             *bench.edge("en_ring", RING_ENABLE),
             *held,
             f".tran 1p {stop:.6e} 0 {bench.step:.3e}"]
    return "\n".join(lines)


def top_wire_loads(text, nets=WIRED_NETS):
    """The top level's wire load on each of nets, as capacitors to ground for a deck of the bare blocks."""
    body = re.search(r"^\.subckt\s+chobrel_pll\b(.*?)^\.ends\b", text, re.I | re.M | re.S)
    if body is None:
        raise MeasurementError("the top netlist holds no chobrel_pll subcircuit")
    loads = {}
    for line in body.group(1).splitlines():
        if not line.lower().startswith("cwire_"):
            continue
        found = TOP_WIRE.match(line.strip())
        if found is None or found.group(1) != found.group(2):
            raise MeasurementError(f"top wire load not understood: '{line.strip()}'")
        loads[found.group(2)] = found.group(3)
    missing = [net for net in nets if net not in loads]
    if missing:
        raise MeasurementError(f"the top netlist has no wire load on {', '.join(missing)}")
    return [f"Cwire_{net} {net} 0 {loads[net]}" for net in nets]


# Runs

def line_conditions(lines, ring="xvco"):
    """.ic lines that hold the fixed lines at the operating point, none where lines is None."""
    if lines is None:
        return []
    return [".ic " + " ".join(f"v({ring}.{name})={lines[name]:.7f}" for name in LINES)]


def settled_lines(bench, band, vctrl):
    """The fixed lines' running values less the enable's kick, by name, or None where no deck serves.

    Each deck is tried in turn, the charge deck with no reference edge first and the loaded ring's deck
    second, since an operating point with the ring enabled sits on its unstable balance and Newton's
    method finds it in one and not the other at some corners (at ff the ring's deck found none).
    """
    stop = RING_ENABLE + KICK_WINDOW[1]
    saved = [f"v(xvco.{name})" for name in LINES]
    failures = []
    for kind, kick_deck in (("charge deck", deck(bench, band, vctrl, [], stop)),
                            ("ring deck", bench.ring_deck(band, vctrl, stop))):
        ring = kick_deck.splitlines()
        enabled = [line for line in ring if not line.startswith((".tran", "ven_ring"))]
        enabled.append("ven_ring en_ring_source 0 {vdd}")
        try:
            raw, _ = bench.simulate("lines_running", "\n".join(enabled + [".op"]), saved)
            running = {name: float(raw[f"v(xvco.{name})"][0]) for name in LINES}
            raw, _ = bench.simulate("lines_kick", kick_deck, saved)
        except MeasurementError as error:
            failures.append(f"{kind}: {error}")
            continue
        window = (raw.time >= RING_ENABLE + KICK_WINDOW[0]) & (raw.time <= RING_ENABLE + KICK_WINDOW[1])
        if not np.any(window):
            raise MeasurementError("the kick run holds no point after the enable")
        kicks = {name: float(np.mean(raw[f"v(xvco.{name})"][window]) - raw[f"v(xvco.{name})"][0])
                 for name in LINES}
        lines = {name: running[name] - kicks[name] for name in LINES}
        bench.say(f"fixed lines held at " + ", ".join(
            f"{name} {lines[name] * 1e3:.3f} mV (running {running[name] * 1e3:.3f} mV, kick "
            f"{kicks[name] * 1e6:+.1f} uV)" for name in LINES) + f", from the {kind}")
        return lines
    bench.say(f"the fixed lines' running values could not be measured ({'; '.join(failures)}), so they start "
              f"from the disabled ring's operating point")
    return None


def pre_run(bench, band, vctrl, edge, lines=None):
    """The deck with one reference edge, run to just past its sample."""
    stop = edge + PRE_RUN_AFTER
    raw, _ = bench.simulate("charge_pre_run", deck(bench, band, vctrl, [edge], stop, lines=lines), SAVED)
    return raw


def measure(bench, band, vctrl, levels_ps=LEVELS_PS, curve_levels_ps=(), lines=None, measure_lines=True):
    """Pre-run to the first sample, then the run of levels, and Q(e), its slope, td, gate and Kpd.

    curve_levels_ps follow levels_ps and add points to Q(e) alone. A first
    pass that does not serve its null is run once more, placed around that
    null. The fixed lines are measured with settled_lines unless
    measure_lines is False, when lines serves as they are.
    """
    vdd = bench.vdd
    levels = [level * 1e-12 for level in (*levels_ps, *curve_levels_ps)]
    small_signal = len(levels_ps)

    # Find the ring's phase and the sample's delay with one edge, after the ring has settled
    if measure_lines:
        lines = settled_lines(bench, band, vctrl)
    raw = pre_run(bench, band, vctrl, FIRST_EDGE, lines)
    crossings = waveform.crossings(raw.time, diff(raw, "v(out_p)", "v(out_n)"), 0.0, "rise")
    first_edge = pre_edge = FIRST_EDGE
    if not period_settled(crossings, first_edge):
        # Rerun once to the latest edge and take the earliest later one at which the period has settled
        bench.say(f"ring still settling at {first_edge * 1e9:.1f} ns, so the pre-run goes on to "
                  f"{FIRST_EDGE_LATEST * 1e9:.1f} ns")
        pre_edge = FIRST_EDGE_LATEST
        raw = pre_run(bench, band, vctrl, pre_edge, lines)
        crossings = waveform.crossings(raw.time, diff(raw, "v(out_p)", "v(out_n)"), 0.0, "rise")
        later = [edge for edge in LATER_EDGES if period_settled(crossings, edge)]
        if not later:
            raise MeasurementError(f"the ring's period is still moving at {FIRST_EDGE_LATEST * 1e9:.1f} ns")
        first_edge = later[0]
    samples = waveform.crossings(raw.time, raw["v(sample)"], vdd / 2, "fall")
    samples = samples[samples > pre_edge]
    if not len(samples):
        raise MeasurementError("the pre-run's reference edge gave no sample")
    sample_delay = samples[0] - pre_edge

    # Run every level and one closing edge
    raw, edges = level_run(bench, band, vctrl, crossings, sample_delay, levels, first_edge, "charge_run", lines)
    errors, charges = run_cycles(raw, vdd, len(levels), edges[0])[:2]
    bench.say(f"first edge lands {(errors[0] - levels[0]) * 1e12:+.2f} ps from its level")

    # Place the run again around the first pass's null where it does not serve that null
    passes = 1
    again = second_pass(errors, charges, levels)
    if again is not None:
        bench.say(f"first pass: {'; '.join(again.misses)}; its null lies at {again.null_s * 1e12:.1f} ps, "
                  f"so every level moves by {(again.null_s - EXPECTED_NULL) * 1e12:+.1f} ps and each edge "
                  f"by its own cycle's miss")
        raw, edges = level_run(bench, band, vctrl, crossings, sample_delay, again.targets, first_edge,
                               "charge_rerun", lines)
        levels, passes = again.levels, 2
        errors, charges = run_cycles(raw, vdd, len(levels), edges[0])[:2]
        bench.say(f"second pass: first edge lands {(errors[0] - levels[0]) * 1e12:+.2f} ps from its level, "
                  f"every edge within {np.max(np.abs(errors - levels)) * 1e12:.2f} ps")
        left = placement_misses(errors, charges, levels, estimated_null(errors, charges, levels))
        if left:
            bench.say(f"second pass: {'; '.join(left)}")
    curve = analyse(raw, vdd, levels, edges[0], small_signal)
    return replace(curve, passes=passes, first_miss_s=float(errors[0] - levels[0]))


def level_run(bench, band, vctrl, crossings, sample_delay, targets, first_edge, name, lines=None):
    """The deck with an edge aimed at each target error and one closing edge, run to past its sample."""
    edges, ring_hz = place_edges(crossings, sample_delay, list(targets) + [targets[-1]], first_edge)
    bench.say(f"{name}: ring at {ring_hz / 1e9:.5f} GHz before the first edge, sample {sample_delay * 1e12:.1f} ps "
              f"after the reference")
    stop = edges[-1] + sample_delay + RUN_AFTER
    raw, _ = bench.simulate(name, deck(bench, band, vctrl, edges, stop, lines=lines), SAVED)
    return raw, edges


def run_cycles(raw, vdd, count, first_edge):
    """Each cycle's timing error and charge in a run of count levels, then its samples, ring crossings and period."""
    time = raw.time
    crossings = waveform.crossings(time, diff(raw, "v(out_p)", "v(out_n)"), 0.0, "rise")
    samples = waveform.crossings(time, raw["v(sample)"], vdd / 2, "fall")
    samples = samples[samples > first_edge - EDGE]
    if len(samples) != count + 1:
        raise MeasurementError(f"the charge run gives {len(samples)} samples for {count + 1} reference edges")
    ring_period = float(np.median(np.diff(crossings[crossings > first_edge - 2e-9])))
    errors = lock.edge_errors(crossings, samples[:-1], ring_period)
    charges = cycle_charges(time, raw["i(vpump)"], samples)
    return errors, charges, samples, crossings, ring_period


def analyse(raw, vdd, levels, first_edge, small_signal=None):
    """Q(e), its null and slope, the settling share, td, gate and Kpd from one charge run.

    Q(e) and its null come from every cycle, and the rest from the first
    small_signal cycles, or from all where it is None.
    """
    time = raw.time
    errors, charges, samples, crossings, ring_period = run_cycles(raw, vdd, len(levels), first_edge)

    # Gate length and centre, each from its own sample
    head = slice(0, small_signal)
    rises = waveform.crossings(time, raw["v(gate)"], vdd / 2, "rise")
    falls = waveform.crossings(time, raw["v(gate)"], vdd / 2, "fall")
    lengths, centres = [], []
    for start, end in zip(samples[:-1][head], samples[1:][head]):
        rise = rises[(rises > start) & (rises < end)]
        fall = falls[(falls > start) & (falls < end)]
        if len(rise) != 1 or len(fall) != 1 or not fall[0] > rise[0]:
            raise MeasurementError(f"the gate after the sample at {start * 1e9:.3f} ns is not one pulse")
        lengths.append((fall[0] - rise[0]) / ring_period)
        centres.append((rise[0] + fall[0]) / 2 - start)

    # Kpd from the ring's slew at the crossings nearest each sample
    nearest = crossings[np.argmin(np.abs(crossings[None, :] - samples[:-1][head, None]), axis=1)]
    differential = diff(raw, "v(out_p)", "v(out_n)")
    kpd = float(np.mean(waveform.slew_at(time, differential, nearest))) * ring_period / (2 * math.pi)

    curve, null, slope, share, large_share, settled = curve_figures(errors, charges, levels, small_signal)
    reference_period = float(np.mean(np.diff(samples[:len(lengths) + 1])))
    gate_centre = float(np.mean(centres))
    return ChargeCurve(errors=curve[0], charges=curve[1], null_s=null, slope=slope, share=share,
                       large_share=large_share,
                       centre_s=charge_delay(share, gate_centre, reference_period),
                       delay_s=model_delay(share, gate_centre, reference_period),
                       gate_periods=float(np.mean(lengths)), gate_centre_s=gate_centre, kpd_v_per_rad=kpd,
                       ring_hz=1 / ring_period, reference_period_s=reference_period, settled_error=settled)


def curve_figures(errors, charges, levels, small_signal=None):
    """Q(e) and its null from every cycle, then slope, shares and settled error from the first small_signal.

    Returns the curve, null, slope, share, large-step share and settled error.
    """
    errors, charges, levels = _cycles(errors, charges, levels)
    if small_signal is not None and not 3 <= small_signal <= len(levels):
        raise MeasurementError(f"{small_signal} small-signal cycles of {len(levels)}")
    curve = settled_curve(errors, charges, levels)
    null = null_and_slope(*curve)[0]
    head = slice(0, small_signal)
    errors, charges, levels = errors[head], charges[head], levels[head]
    small = settled_curve(errors, charges, levels)
    slope = null_and_slope(*small)[1]
    share = settling_share(errors, charges, levels, small, null)
    large_share = settling_share(errors, charges, levels, small, null, span=math.inf)
    return curve, null, slope, share, large_share, settled_error(errors, charges, levels)
