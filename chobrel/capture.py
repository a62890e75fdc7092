"""Capture sweep on transistors."""

import re
import sys

import numpy as np

from chobrel import MeasurementError, gain, lock, waveform
from chobrel.deck import EDGE, LOGIC_LOAD, REFERENCE_PERIOD, SOURCE_OHMS, diff, subcircuits
from chobrel.loop import PRE_RUN_EDGE, RATIO, RING_PERIOD, SAVED, Loop, first_edge

CAPTURE_TOP = "chobrel_capture"
SIGNS = ("plus", "minus")
ZONE_MARGIN = 20e-12
POINTS = 3

# Timeline from the first reference edge: the narrow zone from mid-cycle, the helper and the cleared flag
# after two cycles as in the loop bench, then capture once the third cycle's gate has closed
NARROW = REFERENCE_PERIOD / 2
FLL_ON = 2 * REFERENCE_PERIOD + 0.5e-9
CAPTURE = 2 * REFERENCE_PERIOD + 1.5e-9
AFTER_CYCLES = 30
START_TOLERANCE = 3e-12
FINAL_CYCLES = 5

PFD_SAVED = ["v(ref_plus)", "v(ref_minus)", "v(fired_minus)", "v(xdut.up)", "v(xdut.dn)", "v(xdut.up_minus)",
             "v(xdut.dn_minus)"]


def capture_top(top_text):
    """The top level with its pfd on a reference of its own and a second pfd that only watches.

    Both pfds see the divided clock. The plus pfd drives fll_pump as the
    top's own does, and the minus pfd's outputs drive loads alone.
    """
    text = re.sub(r"\n\+", " ", top_text)
    header = re.search(r"(?im)^\.subckt[ \t]+chobrel_pll[ \t]+(.*)$", text)
    if not header or not re.search(r"(?im)^\.ends\s+chobrel_pll\b", text):
        raise MeasurementError("the top level netlist holds no chobrel_pll subcircuit")
    text = text.replace(header.group(0), f".subckt {CAPTURE_TOP} {header.group(1).strip()} ref_plus ref_minus fired_minus")
    text = re.sub(r"(?im)^\.ends\s+chobrel_pll\b", f".ends {CAPTURE_TOP}", text)

    # Move the pfd to its own reference and add the watching one
    placed = re.findall(r"(?im)^x\S+(?:[ \t]+\S+){9}[ \t]+pfd[ \t]*$", text)
    if len(placed) != 1:
        raise MeasurementError(f"the top level places {len(placed)} pfd blocks, not one")
    words = placed[0].split()
    if words[3] != "ref_buf":
        raise MeasurementError(f"the top's pfd takes its reference from {words[3]}, not ref_buf")
    vdd, vss, divided, wide, clear = words[1], words[2], words[4], words[5], words[6]
    lines = [" ".join([words[0], vdd, vss, "ref_plus", *words[4:]]),
             f"{words[0]}_minus {vdd} {vss} ref_minus {divided} {wide} {clear} up_minus dn_minus fired_minus pfd",
             f"cload_up_minus up_minus {vss} {{1f*cscale}}",
             f"cload_dn_minus dn_minus {vss} {{1f*cscale}}",
             f"Cwire_up_minus up_minus {vss} {{cwire*cscale}}",
             f"Cwire_dn_minus dn_minus {vss} {{cwire*cscale}}"]
    return text.replace(placed[0], "\n".join(lines))


def reference_copy(sign, start):
    """A copy of the reference for one pfd, through its own source impedance."""
    period = REFERENCE_PERIOD
    return [f"vref_{sign} ref_{sign}_source 0 pulse(0 {{vdd}} {start:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{period / 2 - EDGE:.6e} {period:.6e})",
            f"rref_{sign} ref_{sign}_source ref_{sign} {SOURCE_OHMS}"]


def placement(found, vdd, error, starts):
    """First reference edge for a sample error, and the shift of each pfd's reference for its divided-edge offset.

    found is a pre-run of the capture deck, in which every copy starts with the reference. The
    offset is the divided clock's rising crossing less the pfd reference's, both at vdd/2, so a
    late divided edge is positive.
    """
    edge, _ = first_edge(found, error)
    raw = found["raw"]
    divided = np.asarray(found["divided"], dtype=float)
    shifts = {}
    for sign, start in starts.items():
        references = waveform.crossings(raw.time, raw[f"v(ref_{sign})"], vdd / 2, "rise")
        references = references[references > PRE_RUN_EDGE]
        if not len(references):
            raise MeasurementError(f"the pre-run's {sign} reference gives no rising edge")
        delay = references[0] - PRE_RUN_EDGE
        natural = divided[np.argmin(np.abs(divided - edge - delay))] - edge - delay
        shifts[sign] = natural - start
    return edge, shifts


def sweep_errors(points, ring_period=RING_PERIOD):
    """Sample errors at the start of capture, evenly over one ring period."""
    if points < 1:
        raise MeasurementError(f"{points} sweep points")
    return [ring_period * ((index + 0.5) / points - 0.5) for index in range(points)]


def offsets_at(references, divided):
    """The divided edge nearest each reference edge, less that edge."""
    references = np.asarray(references, dtype=float)
    divided = np.asarray(divided, dtype=float)
    if len(divided) < 2:
        raise MeasurementError("the divided clock gives fewer than two edges")
    inside = references[(references >= divided[0]) & (references <= divided[-1])]
    if not len(inside):
        raise MeasurementError("no reference edge lies among the divided edges")
    return inside, lock.edge_errors(divided, inside, REFERENCE_PERIOD)


def furthest(offsets):
    """The offset furthest from zero, with its sign."""
    offsets = np.asarray(offsets, dtype=float)
    if not len(offsets):
        raise MeasurementError("no offsets to pick from")
    return float(offsets[np.argmax(np.abs(offsets))])


def measure(raw, vdd, capture, starts):
    """Figures of one capture run: the sampler's errors and each pfd's offsets and qualified pulses."""
    time = raw.time
    stop = capture + AFTER_CYCLES * REFERENCE_PERIOD
    if time[-1] < stop:
        raise MeasurementError(f"the run ends {(stop - time[-1]) * 1e9:.2f} ns short of {AFTER_CYCLES} cycles "
                               "after capture")

    # Read the sampler's errors from capture on
    ring = waveform.crossings(time, diff(raw, "v(xdut.out_p)", "v(xdut.out_n)"), 0.0, "rise")
    samples = waveform.crossings(time, raw["v(xdut.sample)"], vdd / 2, "fall")
    samples = samples[(samples > capture) & (samples < stop)]
    if len(samples) < AFTER_CYCLES - 1:
        raise MeasurementError(f"{len(samples)} samples after capture, {AFTER_CYCLES - 1} are needed")
    errors = lock.edge_errors(ring, samples, RING_PERIOD)
    counts = lock.cycle_counts(ring, samples)
    figures = {"start_error_ps": errors[0] * 1e12,
               "final_error_ps": float(np.mean(errors[-FINAL_CYCLES:])) * 1e12,
               "slips": int(np.sum(counts != RATIO)),
               "locked_cycles": lock.locked_cycles(counts, errors, RATIO, RING_PERIOD)}
    figures["lock_point_ps"] = figures["final_error_ps"] - figures["start_error_ps"]

    # Read each pfd's offsets and pulses
    divided = waveform.crossings(time, raw["v(div)"], vdd / 2, "rise")
    for sign, start in starts.items():
        up, down = ("v(xdut.up)", "v(xdut.dn)") if sign == "plus" else (f"v(xdut.up_{sign})", f"v(xdut.dn_{sign})")
        flag = "v(fired)" if sign == "plus" else f"v(fired_{sign})"
        references, offsets = offsets_at(waveform.crossings(time, raw[f"v(ref_{sign})"], vdd / 2, "rise"), divided)
        before = offsets[references < capture]
        after = offsets[(references > capture) & (references < stop)]
        if not len(before) or len(after) < AFTER_CYCLES - 1:
            raise MeasurementError(f"the {sign} pfd sees {len(before)} reference edges before capture and "
                                   f"{len(after)} after it")
        if abs(before[-1] - start) > START_TOLERANCE:
            raise MeasurementError(f"the {sign} pfd's divided edge is {before[-1] * 1e12:+.1f} ps from its "
                                   f"reference at capture, not {start * 1e12:+.1f} ps")
        if np.interp(capture, time, raw[flag]) > vdd / 2:
            raise MeasurementError(f"the {sign} pfd's fired flag is set before capture")
        pulses = sum(int(np.sum(waveform.crossings(time, raw[name], vdd / 2, "rise") > capture)) for name in (up, down))
        figures |= {f"{sign}_start_ps": before[-1] * 1e12, f"{sign}_furthest_ps": furthest(after) * 1e12,
                    f"{sign}_pulses": pulses,
                    f"{sign}_fired": int(np.sum(waveform.crossings(time, raw[flag], vdd / 2, "rise") > capture))}
    return figures


class Capture(Loop):
    """The loop started at the narrow zone's edges with the sampler's lock point swept over a ring period."""

    name = "capture"

    def __init__(self):
        super().__init__()
        text = capture_top((self.root / "build/netlist/chobrel_pll.spice").read_text())
        self.top_path = self.folder / "capture_top.spice"
        self.top_path.write_text(f"* Capture top written by chobrel.capture\n{text}")
        self.subcircuits |= subcircuits(text)

    def simulate(self, name, body, saved, *arguments, **options):
        # Save both pfds in every run of the capture top, the pre-runs too
        if CAPTURE_TOP in body:
            saved = [*saved, *(node for node in PFD_SAVED if node not in saved)]
        return super().simulate(name, body, saved, *arguments, **options)

    def loop_deck(self, band, trim, vctrl, start, stop, fll_on, clear_until, shifts=None, capture=None, **top):
        """The loop bench's deck on the capture top, with the pump off until capture.

        Without a capture time the zone stays wide, as in the loop bench's pre-run.
        """
        if top:
            raise MeasurementError(f"the capture deck takes no {', '.join(top)}")
        if capture is not None and not start + NARROW < clear_until < capture < stop:
            raise MeasurementError(f"capture at {capture * 1e9:.3f} ns lies outside the run after the clear")
        shifts = shifts or dict.fromkeys(SIGNS, 0.0)
        extra = [f".include {self.top_path}",
                 *(line for sign in SIGNS for line in reference_copy(sign, start + shifts[sign])),
                 f"xload_fired_minus 0 vdd fired_minus fired_minus_load {LOGIC_LOAD}"]

        # The capture top's own ports follow chobrel_pll's on the instance line, ahead of its name
        lines = super().loop_deck(band, trim, vctrl, start, stop, fll_on, clear_until,
                                  top=f"ref_plus ref_minus fired_minus {CAPTURE_TOP}", extra=extra).splitlines()
        # Keep the zone wide until the pfds have left their start-up state, since two pfds in the narrow zone
        # through it stopped the run with timestep too small
        switched = {"en_pump": self.edge("en_pump", capture)[0] if capture is not None else self.level("en_pump", False)[0]}
        if capture is not None:
            narrow = start + NARROW
            switched["wide"] = (f"vwide wide_source 0 pwl(0 {{vdd}} {narrow:.6e} {{vdd}} {narrow + EDGE:.6e} 0 "
                                f"{capture:.6e} 0 {capture + EDGE:.6e} {{vdd}})")
        for name, line in switched.items():
            found = [index for index, text in enumerate(lines) if text.startswith(f"v{name} ")]
            if len(found) != 1:
                raise MeasurementError(f"the loop deck drives {name} from {len(found)} sources, not one")
            lines[found[0]] = line
        return "\n".join(lines)

    def capture_run(self, band, trim, vctrl, edge, shifts, name):
        capture = edge + CAPTURE
        stop = capture + (AFTER_CYCLES + 0.5) * REFERENCE_PERIOD
        deck = self.loop_deck(band, trim, vctrl, edge, stop, edge + FLL_ON, edge + FLL_ON,
                              shifts=shifts, capture=capture)
        raw, seconds = self.simulate(name, deck, SAVED)
        return raw, seconds, capture


def main():
    bench = Capture()
    bench.say(f"vdd {bench.vdd} V, step {bench.step * 1e12:.2f} ps, folder {bench.folder}")

    # Find the band, trim and lock voltage as the loop bench does
    result, measured = bench.choose_band()
    band = result.band
    trim, counts, curve = bench.gain_step(band, measured[band])
    kvco, guess = bench.local_gain(band, curve)
    vctrl, found = bench.lock_voltage(band, trim, kvco, guess)
    bench.say(f"band {band}, trim {trim}, vctrl {vctrl:.5f} V, {found['cpu_per_ns']:.2f} CPU s per simulated ns")

    # Start each pfd inside its narrow zone
    zones = gain.zone_run(bench)
    starts = {"plus": zones["narrow_up_zone_ps"] * 1e-12 - ZONE_MARGIN,
              "minus": -(zones["narrow_dn_zone_ps"] * 1e-12 - ZONE_MARGIN)}
    bench.say("narrow zone " + ", ".join(f"{zones[f'narrow_{side}_zone_ps']:.1f}" for side in ("up", "dn"))
              + " ps, wide zone " + ", ".join(f"{zones[f'wide_{side}_zone_ps']:.1f}" for side in ("up", "dn"))
              + " ps, so the pfds start at " + ", ".join(f"{value * 1e12:+.1f}" for value in starts.values()) + " ps")
    figures = {"band": band, "trim": trim, "vctrl_lock": vctrl, "kvco_ghz_per_v": kvco / 1e9, **zones,
               **{f"{sign}_target_ps": value * 1e12 for sign, value in starts.items()}}

    # Sweep the sample error over one ring period
    for index, error in enumerate(sweep_errors(POINTS)):
        edge, shifts = placement(found, bench.vdd, error, starts)
        bench.say(f"point {index}: sample error {error * 1e12:+.1f} ps, first edge {edge * 1e9:.4f} ns, pfd shifts "
                  + ", ".join(f"{value * 1e12:+.1f}" for value in shifts.values()) + " ps")
        raw, seconds, capture = bench.capture_run(band, trim, vctrl, edge, shifts, f"capture_{index}")
        point = measure(raw, bench.vdd, capture, starts)
        point["cpu_minutes"] = seconds / 60
        bench.say(f"point {index}: error {point['start_error_ps']:+.1f} ps at capture, {point['final_error_ps']:+.1f} ps "
                  f"at the end, {point['slips']} slips, pulses plus {point['plus_pulses']} minus {point['minus_pulses']}, "
                  f"{point['cpu_minutes']:.2f} CPU min")
        figures |= {f"point{index}_{name}": value for name, value in point.items()}

    worst = max(figures[f"point{index}_{sign}_pulses"] for index in range(POINTS) for sign in SIGNS)
    figures |= {"qualified_pulses_worst": worst, "cpu_minutes": bench.cpu_seconds / 60}
    bench.print_figures(figures)
    if worst:
        bench.say(f"{worst} qualified helper pulses follow capture at the worst point")
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"capture bench failed: {error}", file=sys.stderr)
        sys.exit(1)
