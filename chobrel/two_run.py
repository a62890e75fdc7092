"""Two-run form of the loop bench."""

import math
import re
from pathlib import Path

import numpy as np

from chobrel import MeasurementError, lock, power, spectrum, waveform
from chobrel.deck import REFERENCE_HZ, REFERENCE_PERIOD, diff, subcircuits

BLOCKS = Path(__file__).resolve().parents[1] / "benches" / "behavioural" / "blocks.spice"
SETTLING_TOP = "chobrel_pll_settling"

# The three behavioural blocks cost as much as 48 transistors a Newton iteration (a 40 ns settling deck
# against the whole deck at ff, run side by side), and the device count sees only the transistors
BEHAVIOURAL_DEVICES = 48

# A pole below 1 ps stands for none, because vco_behavioural divides by each
SHORTEST_POLE = 1e-12

TRANSISTOR_CYCLES = 10
LOCK_OFFSET = 5e-12
TRANSISTOR_SPUR_PERIODS = 8
GATE_WAIT = 2.5e-9
TAIL_MARGIN = 0.1e-9


def settling_top(top_text, oscillator, divider):
    """The top level with the oscillator, divider and prescaler replaced by behavioural blocks."""
    header = re.search(r"(?im)^\.subckt\s+chobrel_pll\s", top_text)
    if not header or not re.search(r"(?im)^\.ends\b", top_text):
        raise MeasurementError("the top level netlist holds no chobrel_pll subcircuit")
    text = re.sub(r"(?im)^\.subckt\s+chobrel_pll\s", f".subckt {SETTLING_TOP} ", top_text)
    text = re.sub(r"(?im)^\.ends\s+chobrel_pll\b", f".ends {SETTLING_TOP}", text)
    for cell, replacement in (("vco", f"vco_behavioural {parameters(oscillator)}"),
                              ("divider", f"divider_behavioural {parameters(divider)}"),
                              ("prescaler", "prescaler_behavioural")):
        text, count = re.subn(rf"(?im)^(x\S+\s.*\s){cell}\s*$", rf"\g<1>{replacement}", text)
        if count != 1:
            raise MeasurementError(f"the top level places {count} {cell} blocks, not one")
    return text


def oscillator_fit(raw, vdd, frequency, vctrl, kvco, window, poles=()):
    """Behavioural ring parameters from a transistor run in which the ring runs free.

    The differential output of vco_behavioural is vdd * gain * sin(phase),
    soft-clipped at vdd * clip, so the slope at its rising crossing is
    vdd * gain per radian and its peak vdd * gain / (1 + (gain / clip)^8)^(1/8).
    The tap is vdd (1 + tanh(edge sin(phase + 2 pi tap_lead))) / 2, whose slew
    at vdd/2 is pi vdd edge / period. The ring's frequency follows vctrl
    through the poles given, measured by the ring's own step run.
    """
    if len(poles) > 2 or not all(0 <= tau < REFERENCE_PERIOD for tau in poles):
        raise MeasurementError(f"ring poles {poles!r} are not two times within a reference period")
    taus = sorted(max(float(tau), SHORTEST_POLE) for tau in poles) + [SHORTEST_POLE] * (2 - len(poles))
    time = raw.time
    differential = diff(raw, "v(xdut.out_p)", "v(xdut.out_n)")
    crossings = waveform.crossings(time, differential, 0.0, "rise")
    crossings = crossings[(crossings > window[0]) & (crossings < window[1])]
    taps = waveform.crossings(time, raw["v(xdut.tap)"], vdd / 2, "rise")
    if len(crossings) < 4 or len(taps) < 4:
        raise MeasurementError("the ring does not run in the window that the fit reads")
    period = 1 / frequency
    kpd = float(np.mean(waveform.slew_at(time, differential, crossings))) * period / (2 * math.pi)
    gain = kpd / vdd

    inside = (time > crossings[0]) & (time < crossings[-1])
    peak = float(np.mean([np.max(differential[inside]), -np.min(differential[inside])])) / vdd
    clip = gain / ((gain / peak) ** 8 - 1) ** 0.125 if gain > peak * 1.001 else 10.0

    # Tap slew at vdd/2, which sets the pulser's counting edges, and its lead on each crossing
    tap_slew = float(np.mean(waveform.slew_at(time, raw["v(xdut.tap)"], taps[(taps > window[0]) & (taps < window[1])])))
    edge = tap_slew * period / (math.pi * vdd)
    leads = []
    for crossing in crossings:
        before = taps[(taps < crossing) & (taps > crossing - period)]
        if len(before):
            leads.append((crossing - before[-1]) / period)
    if not leads:
        raise MeasurementError("no tap edge lies within a period ahead of a ring crossing")
    return {"f0": frequency, "kvco": kvco, "v0": vctrl, "gain": gain, "clip": clip, "edge": edge,
            "tap_lead": float(np.mean(leads)), "tau1": taus[0], "tau2": taus[1]}


def divider_fit(raw, vdd, window):
    """Edge time of the transistor divider's output, 20 to 80 % of vdd, averaged over its rising and falling edges.

    divider_behavioural shapes its output through two RC stages to this edge time, so
    that the pfd's kit flip-flops see the transistor divider's slew.
    """
    time, output = raw.time, raw["v(div)"]
    edges = {}
    for direction, first, second in (("rise", 0.2, 0.8), ("fall", 0.8, 0.2)):
        starts = waveform.crossings(time, output, first * vdd, direction)
        ends = waveform.crossings(time, output, second * vdd, direction)
        durations = []
        for start in starts[(starts > window[0]) & (starts < window[1])]:
            later = ends[ends > start]
            if len(later) and later[0] < window[1]:
                durations.append(later[0] - start)
        edges[direction] = durations
    if not edges["rise"] or not edges["fall"]:
        raise MeasurementError("the divider gives no whole rising and falling edge in the window that the fit reads")
    durations = np.array(edges["rise"] + edges["fall"])
    if np.any(durations > REFERENCE_PERIOD / 4):
        raise MeasurementError(f"divider edges of {durations.max() * 1e12:.0f} ps are not whole edges")
    return {"edge_time": float(np.mean(durations))}


def transistor_tail(sample_delay):
    """Run time after the tenth reference cycle: the pulser's delay to the last sample, its gate and a margin."""
    return sample_delay + GATE_WAIT + TAIL_MARGIN


def ten_cycles(raw, vdd, edge, lock_error, ratio, settled_fraction=0.02):
    """Counts, errors and the first correction of the transistor run started near lock.

    The run starts LOCK_OFFSET late of the lock point, so the first gate must raise
    vctrl and the error must come closer to the lock point by the last cycle. The
    spur is read only over whole reference periods after the error has settled
    within settled_fraction of its first offset from the last, and spur_dbc is
    left out when fewer than two such periods remain.
    """
    time = raw.time
    ring_period = REFERENCE_PERIOD / ratio
    ring = waveform.crossings(time, diff(raw, "v(xdut.out_p)", "v(xdut.out_n)"), 0.0, "rise")
    samples = waveform.crossings(time, raw["v(xdut.sample)"], vdd / 2, "fall")
    samples = samples[samples > edge][:TRANSISTOR_CYCLES + 1]
    if len(samples) < TRANSISTOR_CYCLES + 1:
        raise MeasurementError(f"the transistor run gives {len(samples)} samples, "
                               f"{TRANSISTOR_CYCLES + 1} are needed")
    if time[-1] < samples[-1] + GATE_WAIT:
        raise MeasurementError("the transistor run ends before the last gate has closed")
    errors = lock.edge_errors(ring, samples, ring_period)
    counts = lock.cycle_counts(ring, samples)
    right_counts = int(np.sum(counts == ratio))

    # Sign of the first correction and the approach to the lock point
    vctrl = raw["v(xdut.vctrl)"]
    first = float(np.interp(samples[0] + GATE_WAIT, time, vctrl) - np.interp(samples[0], time, vctrl))
    offsets = errors - lock_error
    approach = abs(offsets[-1]) < abs(offsets[0])
    right_sign = bool(np.sign(first) == np.sign(offsets[0]) and approach)

    window = (time[-1] - TRANSISTOR_SPUR_PERIODS * REFERENCE_PERIOD, time[-1])
    supply = power.average_power_mw(time, raw["i(vdd)"], vdd, *window)
    found = {"transistor_cycles_at_ratio": right_counts, "transistor_correction_sign": 1 if right_sign else -1,
             "transistor_first_offset_ps": offsets[0] * 1e12, "transistor_last_offset_ps": offsets[-1] * 1e12,
             "transistor_first_correction_mv": first * 1e3, "power_mw": supply,
             "errors": errors, "samples": samples}

    # Read the spur over the settled cycles only
    settled = settled_instant(samples, errors, settled_fraction)
    periods = spectrum.settled_periods(time[-1], settled, REFERENCE_HZ, TRANSISTOR_SPUR_PERIODS)
    found["transistor_spur_periods"] = periods
    if periods >= 2:
        found["spur_dbc"] = spectrum.spur_dbc(time, raw["v(clk_out)"], REFERENCE_HZ, periods, settled=settled).dbc
    return found


def settled_instant(samples, errors, fraction):
    """First sampling instant from which the error stays within fraction of its first offset from the last."""
    offsets = np.asarray(errors, dtype=float) - errors[-1]
    if not np.any(offsets):
        return float(samples[0])
    return float(lock.settling_time(samples, offsets, fraction))


def parameters(values):
    return " ".join(f"{name}={value:.9g}" for name, value in values.items())


def add_blocks(bench, top_text):
    """Let the bench count the settling top's transistors."""
    bench.subcircuits |= subcircuits(top_text + "\n" + BLOCKS.read_text())


def includes(top_path):
    return [f".include {BLOCKS}", f".include {top_path}"]
