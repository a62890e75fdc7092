"""Analog IP as the control logic sees it."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from chobrel import MeasurementError, counting, model

BANDS = counting.BANDS
TRIM_MEASURED = 16

# Fixed-line filter of ring_control, about 1 MOhm and 20 pF
FILTER_TAU_S = 20e-6

# The bypass charges the filter in about 60 ns, taken as the time to settle within 1 %
BYPASS_TAU_S = 60e-9 / math.log(100)

# The fixed lines carry about 7/8 of the starving current, and the ring's frequency follows that current
FIXED_SHARE = 7 / 8

NUMBERS = ("vdd", "preset_tau_s", "r_ohm", "c1_farad", "c2_farad", "charge_slope", "delay_s",
           "pump_offset_a", "gate_periods", "fll_up_a", "fll_down_a", "narrow_zone_s", "wide_zone_s",
           "trim_measured")
PAIRS = ("band0_hz", "band31_hz")


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    band0_hz: tuple
    band31_hz: tuple
    presets_v: tuple
    preset_tau_s: float
    r_ohm: float
    c1_farad: float
    c2_farad: float
    charge_slope: float
    trim_measured: int
    delay_s: float
    pump_offset_a: float
    gate_periods: int
    fll_up_a: float
    fll_down_a: float
    narrow_zone_s: float
    wide_zone_s: float


def load_corner(path):
    """Read a plant_<corner>.json written by chobrel.plant_cases."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read plant parameters from {path}: {error}") from None
    if not isinstance(data, dict) or next(iter(data), None) != "generated":
        raise MeasurementError(f"{path} is not a generated plant file")

    # Check every figure
    values = {}
    for key in NUMBERS:
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{path}: {key} is {value!r}, not a positive number")
        values[key] = value
    for key in PAIRS:
        pair = data.get(key)
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(value, (int, float)) and value > 0 for value in pair)):
            raise MeasurementError(f"{path}: {key} is {pair!r}, not two frequencies")
        if not pair[1] > pair[0]:
            raise MeasurementError(f"{path}: {key} does not rise with vctrl")
        values[key] = tuple(float(value) for value in pair)
    presets = data.get("presets_v")
    if (not isinstance(presets, list) or len(presets) != 3
            or not all(isinstance(value, (int, float)) for value in presets)
            or not 0 < presets[0] < presets[1] < presets[2] < values["vdd"]):
        raise MeasurementError(f"{path}: presets_v is {presets!r}, not three rising levels inside vdd")
    if not values["band31_hz"][0] > values["band0_hz"][0]:
        raise MeasurementError(f"{path}: band 31 is not above band 0")
    values["presets_v"] = tuple(float(value) for value in presets)
    values["trim_measured"] = int(values["trim_measured"])
    values["gate_periods"] = int(values["gate_periods"])
    return Corner(name=str(data.get("corner", path.stem)), **values)


def frequency(corner, band, vctrl):
    """Ring frequency: geometric between bands, linear in vctrl through the control range's ends."""
    if not 0 <= band < BANDS:
        raise MeasurementError(f"band {band} is outside 0 to {BANDS - 1}")
    low, high = (share * corner.vdd for share in counting.CONTROL_RANGE)
    share = band / (BANDS - 1)
    at_low = corner.band0_hz[0] * (corner.band31_hz[0] / corner.band0_hz[0]) ** share
    at_high = corner.band0_hz[1] * (corner.band31_hz[1] / corner.band0_hz[1]) ** share
    vctrl = min(max(vctrl, 0.0), corner.vdd)
    return at_low + (at_high - at_low) * (vctrl - low) / (high - low)


@dataclass
class Codes:
    """The logic's outputs during one reference cycle."""

    band: int = 0
    trim: int = 16
    ratio_code: int = 2
    en_bias: bool = False
    en_ring: bool = False
    en_divider: bool = False
    en_prescaler: bool = False
    en_fll: bool = False
    en_pump: bool = False
    wide: bool = False
    fired_clear: bool = False
    preset_low: bool = False
    preset_mid: bool = False
    preset_high: bool = False
    settle: bool = False

    @property
    def ratio(self):
        return self.ratio_code + 12


@dataclass
class Cycle:
    """Clock edges of one reference period, as (time from the period's start in s, level).

    pulsed is set when the helper's pulse passed its dead zone in the period,
    whether or not fired was already set.
    """

    count_clk: list
    div_clk: list
    fired: list
    vctrl: float
    offset_s: float
    pulsed: bool = False


class SettleWatch:
    """The settle output against the bias enable, one reference edge at a time.

    settle must be high from the edge that enables the bias from off until
    the bias step's cycles have passed, and low on every other edge, so a
    restart with the bias held must leave it low. pulses holds each settle
    pulse as [first edge, edges high so far], and misses each edge that
    broke the rule.
    """

    def __init__(self, bias_cycles=counting.BIAS_STEP_CYCLES):
        self.bias_cycles = bias_cycles
        self.since_enable = None
        self.high = False
        self.cold_starts = []
        self.pulses = []
        self.held_cycles = 0
        self.misses = []

    def edge(self, cycle, codes):
        # Count the edges since the bias came on
        if not codes.en_bias:
            self.since_enable = None
        elif self.since_enable is None:
            self.since_enable = 0
            self.cold_starts.append(cycle)
        else:
            self.since_enable += 1
        expected = self.since_enable is not None and self.since_enable < self.bias_cycles
        if codes.en_bias and not expected:
            self.held_cycles += 1

        # Follow the pulses and note each edge off the rule
        if codes.settle:
            if not self.high:
                self.pulses.append([cycle, 0])
            self.pulses[-1][1] += 1
        self.high = codes.settle
        if codes.settle != expected:
            if expected:
                when = f"{self.since_enable} edges into the bias step"
            elif self.since_enable is None:
                when = "with the bias off"
            else:
                when = f"{self.since_enable} edges after the bias came on"
            self.misses.append(f"settle {'low' if expected else 'high'} at edge {cycle}, {when}")


class Plant:
    """Ring, dividers, helper, sampler and filter, one reference period at a time.

    The filter and its pumps follow the model's sampled loop: the helper's
    qualified pulse from the period's start, the sampler's charge at td. The
    ring's phase is kept in ring cycles, so the edges it hands to the logic
    are counted exactly. sampler_null_cycles places the sampler's lock point
    after the divided edge, in ring cycles. drift is a fractional change of
    the ring's frequency at fixed codes, as a change of temperature gives,
    and can be changed between periods. fixed is the current of the ring's
    fixed lines as a share of its settled value, which their filter holds
    for about 20 us unless settle bypasses it.
    """

    def __init__(self, corner, reference_hz=counting.REFERENCE_HZ, sampler_gain=1.0,
                 sampler_null_cycles=0.0, offset_sign=1.0):
        self.corner = corner
        self.reference_hz = reference_hz
        self.period = 1 / reference_hz
        self.sampler_gain = sampler_gain
        self.sampler_null_cycles = sampler_null_cycles
        self.offset_sign = offset_sign
        self.drift = 0.0
        self.fixed = 0.0
        self.vctrl = 0.0
        self.c1_voltage = 0.0
        self.theta = 0.0
        self.running = False
        self.prescaler_origin = None
        self.divider_origin = None
        self.divided_edge = None
        self.fll_on = False
        self.fired = False
        self.count_level = 0
        self.div_level = 0
        self.loops = {}
        self.propagators = {}

    def loop(self, ratio):
        if ratio not in self.loops:
            self.loops[ratio] = model.LoopParameters(
                reference_hz=self.reference_hz, ratio=ratio, kvco_hz_per_v=1e9,
                charge_slope=self.corner.charge_slope, r_ohm=self.corner.r_ohm,
                c1_farad=self.corner.c1_farad, c2_farad=self.corner.c2_farad,
                delay_s=min(self.corner.delay_s, 0.5 * self.period))
        return self.loops[ratio]

    def propagate(self, state, duration, current, ratio):
        if duration <= 0:
            return state
        key = (round(duration * 1e18), current)
        if key not in self.propagators:
            self.propagators[key] = model.propagator(self.loop(ratio), duration, current)
        return self.propagators[key] @ state

    def frequency(self, band, vctrl, fixed=None):
        """Ring frequency with the drift and the fixed lines' share, now or as given."""
        fixed = self.fixed if fixed is None else fixed
        return frequency(self.corner, band, vctrl) * (1 + self.drift) * (1 - FIXED_SHARE * (1 - fixed))

    def charge_fixed(self, codes):
        """Move the fixed lines' filter over one period and return their mean share in it.

        The filter charges toward the settled current while the bias is on and
        decays toward none while it is off, through the bypass while settle is high.
        """
        target = 1.0 if codes.en_bias else 0.0
        tau = BYPASS_TAU_S if codes.settle else FILTER_TAU_S
        decay = math.exp(-self.period / tau)
        mean = target + (self.fixed - target) * tau / self.period * (1 - decay)
        self.fixed = target + (self.fixed - target) * decay
        return mean

    def slip(self, ring_cycles):
        """Move the ring's phase back by whole ring cycles, as a sampler slip does."""
        self.theta -= ring_cycles

    def divided_offset(self, codes):
        """Time of the divided edge that the detector pairs with this reference edge, from it."""
        edge = self.divider_origin + self.divided_edge * codes.ratio
        return (edge - self.theta) / self.frequency(codes.band, self.vctrl)

    def step(self, codes, reference=True):
        """Advance one reference period with the given codes and return its edges."""
        corner = self.corner
        ratio = codes.ratio
        if not 0 <= codes.ratio_code <= 4:
            raise MeasurementError(f"ratio code {codes.ratio_code} is outside 0 to 4")

        # Start and stop the ring and its dividers
        running = codes.en_bias and codes.en_ring
        if not running:
            self.prescaler_origin = self.divider_origin = None
        else:
            if codes.en_prescaler and self.prescaler_origin is None:
                self.prescaler_origin = self.theta
            if codes.en_divider and self.divider_origin is None:
                self.divider_origin = self.theta
                self.divided_edge = 1
        if not codes.en_prescaler:
            self.prescaler_origin = None
        if not codes.en_divider:
            self.divider_origin = None
        self.running = running

        # Pair the detector with the nearest divided edge when the helper starts
        if codes.en_fll and not self.fll_on and self.divider_origin is not None:
            self.divided_edge = round((self.theta - self.divider_origin) / ratio)
        self.fll_on = codes.en_fll

        # Helper pulse and the sticky fired flag
        pulse, offset = None, 0.0
        zone = corner.wide_zone_s if codes.wide else corner.narrow_zone_s
        fired_at = None
        if self.divider_origin is not None and running:
            if reference:
                offset = self.divided_offset(codes)
                pulse = model.pfd_pulse(offset, self.period, zone, corner.fll_up_a, corner.fll_down_a)
            else:
                # Divided edges with no reference hold the detector down
                pulse = (self.period, -corner.fll_down_a)
            if pulse is not None:
                fired_at = min(pulse[0], 0.5 * self.period)
        pump = pulse if (pulse is not None and codes.en_fll) else None

        # Sampler charge at td, with the pump's own offset through its gate
        charge = None
        if codes.en_pump and reference and running and self.divider_origin is not None:
            loop = self.loop(ratio)
            error = offset + self.sampler_null_cycles / loop.ring_hz
            scale = codes.trim / corner.trim_measured
            gate = corner.gate_periods / loop.ring_hz
            coulombs = (self.sampler_gain * scale * float(loop.charge(error))
                        + self.offset_sign * corner.pump_offset_a * gate)
            charge = (loop.delay_s, coulombs)

        # Move the loop filter and the fixed lines' filter through the period
        integral = self.filter(codes, pump, charge)
        average = integral / self.period
        fixed = self.charge_fixed(codes)

        # Advance the ring and place its edges
        count_edges, div_edges = [], []
        if running:
            rate = self.frequency(codes.band, average, fixed)
            start = self.theta
            stop = start + rate * self.period
            if self.prescaler_origin is not None:
                count_edges = self.edges(self.prescaler_origin, 2.0, start, stop, rate, "count_level")
            if self.divider_origin is not None:
                div_edges = self.edges(self.divider_origin, ratio / 2, start, stop, rate, "div_level")
                if reference:
                    self.divided_edge += 1
            self.theta = stop
        if self.prescaler_origin is None and self.count_level:
            count_edges, self.count_level = [(0.0, 0)], 0
        if self.divider_origin is None and self.div_level:
            div_edges, self.div_level = [(0.0, 0)], 0

        # Update fired: clear dominates a pulse in the same period
        fired_edges = []
        if codes.fired_clear:
            if self.fired:
                fired_edges.append((0.0, 0))
            self.fired = False
        elif fired_at is not None and not self.fired:
            self.fired = True
            fired_edges.append((fired_at, 1))

        return Cycle(count_edges, div_edges, fired_edges, self.vctrl, offset, pulsed=fired_at is not None)

    def edges(self, origin, half_period, start, stop, rate, level_name):
        """Toggles of a divided clock that rises at origin + 2 k half_period ring cycles."""
        found = []
        index = math.floor((start - origin) / half_period) + 1
        level = getattr(self, level_name)
        while origin + index * half_period <= stop:
            level = 1 if index % 2 == 0 else 0
            found.append(((origin + index * half_period - start) / rate, level))
            index += 1
        setattr(self, level_name, level)
        return found

    def filter(self, codes, pump, charge):
        """Propagate vctrl and the C1 node over one period and return the integral of vctrl."""
        corner = self.corner
        levels = [level for flag, level in zip((codes.preset_low, codes.preset_mid, codes.preset_high),
                                               corner.presets_v) if flag]
        if levels:
            # A preset pulls both nodes toward its ladder level
            target = float(np.mean(levels))
            decay = math.exp(-self.period / corner.preset_tau_s)
            integral = target * self.period + (self.vctrl - target) * corner.preset_tau_s * (1 - decay)
            self.vctrl = target + (self.vctrl - target) * decay
            self.c1_voltage = target + (self.c1_voltage - target) * decay
            return integral

        # Events inside the period: end of the helper pulse and the sampler's charge
        events = [(self.period, None)]
        current = 0.0
        if pump is not None:
            width, current = min(pump[0], self.period), pump[1]
            events.append((width, "pulse"))
        if charge is not None:
            events.append((charge[0], "charge"))
        events.sort(key=lambda event: event[0])

        ratio = codes.ratio
        state = np.array([self.vctrl, self.c1_voltage, 0.0, 1.0])
        now = 0.0
        for time, kind in events:
            state = self.propagate(state, time - now, current, ratio)
            now = time
            if kind == "pulse":
                current = 0.0
            elif kind == "charge":
                state[0] += charge[1] / corner.c2_farad
        # The pumps cannot drive the filter past the rails
        self.vctrl = min(max(float(state[0]), 0.0), corner.vdd)
        self.c1_voltage = min(max(float(state[1]), 0.0), corner.vdd)
        return float(state[2])
