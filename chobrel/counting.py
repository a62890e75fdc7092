"""Counting, search, trim and lock rules of the logic."""

import math
import numbers
from dataclasses import dataclass, field
from fractions import Fraction

from chobrel import MeasurementError

REFERENCE_HZ = 300e6
PRESCALE = 4
SEARCH_CYCLES = 64
FINAL_CYCLES = 256
GAIN_CYCLES = 256
SETTLE_CYCLES = 32
PRESETS = (5 / 14, 1 / 2, 9 / 14)
CONTROL_RANGE = (2 / 7, 5 / 7)
BANDS = 32
BAND_BITS = 5
RATIOS = (12, 13, 14, 15, 16)
LOCK_WINDOW_CYCLES = 32
LOCK_WINDOWS = 8
CONFIRM_WINDOWS = 12
TRIM_RANGE = (1, 31)

# Pull-in hands over only after the helper has been quiet this many windows. A divided edge that crosses
# the narrow zone without a helper pulse drifts at most 2 Zn / (windows x 32) a cycle when capture begins.
# One window admitted more drift than the compressed sampler pump takes out before the edge slips at ss on
# the first ring, and two windows (2.8 ps a cycle at the ss zone of 89.6 ps) still let one start offset of
# N = 16 slip out of the wide zone at ss on the split-starving ring; three admit 1.87 ps a cycle.
QUIET_WINDOWS = 3

# First cut: trim 16 at N = 14 for 1.372 GHz/V at 0.70 V (58.54 counts); the gain bench's bandwidth centring may move it
T0 = 66.9

# Start-up steps in reference cycles
BIAS_STEP_CYCLES = 64
BAND_SETTLE_CYCLES = 4
SEARCH_DECISION_STEP_CYCLES = BAND_SETTLE_CYCLES + SEARCH_CYCLES
SEARCH_FINAL_STEP_CYCLES = BAND_SETTLE_CYCLES + FINAL_CYCLES
SEARCH_STEP_CYCLES = BAND_BITS * SEARCH_DECISION_STEP_CYCLES + 2 * SEARCH_FINAL_STEP_CYCLES
GAIN_PRESET_STEP_CYCLES = SETTLE_CYCLES + GAIN_CYCLES
GAIN_STEP_CYCLES = 2 * GAIN_PRESET_STEP_CYCLES
PULL_IN_LIMIT_CYCLES = 600
CAPTURE_LIMIT_CYCLES = 300

# Counts this close to an integer are taken as that integer, to keep float noise off exact targets
INTEGER_TOLERANCE = 1e-9


def _count_clk_periods(frequency_hz, cycles):
    if not (isinstance(frequency_hz, numbers.Real) and math.isfinite(frequency_hz) and frequency_hz > 0):
        raise MeasurementError(f"ring frequency is {frequency_hz}")
    if not (isinstance(cycles, int) and cycles > 0):
        raise MeasurementError(f"gate of {cycles} reference cycles")
    periods = cycles * frequency_hz / (PRESCALE * REFERENCE_HZ)
    nearest = round(periods)
    if abs(periods - nearest) <= INTEGER_TOLERANCE * max(1.0, periods):
        return float(nearest)
    return periods


def window_count(frequency_hz, cycles, phase):
    """Rising count_clk edges inside a gate of cycles reference periods.

    The gate is open on [0, cycles / REFERENCE_HZ). phase is where the first
    count_clk edge falls after the gate opens, as a share of a count_clk
    period, so phase 0 puts an edge exactly on the opening and counts it.
    """
    if not (isinstance(phase, numbers.Real) and math.isfinite(phase) and 0 <= phase < 1):
        raise MeasurementError(f"window phase {phase} is outside [0, 1)")
    periods = _count_clk_periods(frequency_hz, cycles)
    return max(0, math.ceil(periods - phase))


def count_bounds(frequency_hz, cycles):
    """Lowest and highest window_count over every phase."""
    periods = _count_clk_periods(frequency_hz, cycles)
    return math.floor(periods), math.ceil(periods)


def target_count(ratio, cycles):
    """Count of a ring at exactly ratio times the reference."""
    check_ratio(ratio)
    return Fraction(ratio * cycles, PRESCALE)


def check_ratio(ratio):
    if ratio not in RATIOS:
        raise MeasurementError(f"ratio {ratio} is outside {RATIOS[0]} to {RATIOS[-1]}")


def _check_bounds(bounds):
    if len(bounds) != 2 or not all(_is_count(bound) for bound in bounds):
        raise MeasurementError(f"count bounds {bounds} are not two counts")
    low, high = int(bounds[0]), int(bounds[1])
    if not low <= high <= low + 1:
        raise MeasurementError(f"count bounds {bounds} are not two neighbouring counts")
    return low, high


def _is_count(value):
    return isinstance(value, numbers.Integral) and not isinstance(value, bool) and value >= 0


def decision_count(bounds, target, worst=True):
    """The count that a decision of count <= target sees.

    worst takes the bound that turns the decision away from the one the
    mean count would make, else the mean is rounded half up.
    """
    low, high = _check_bounds(bounds)
    mean = Fraction(low + high, 2)
    if not worst:
        return math.floor(mean + Fraction(1, 2))
    return high if mean <= target else low


def nearer_band(lower, upper, target, worst=True):
    """Pick between two neighbouring bands by whose count is nearer the target.

    lower and upper are (band, bounds). A tie takes the lower band. worst
    takes, from each band's bounds, the counts that favour the band whose mean
    count is further from the target.
    """
    (low_band, low_bounds), (high_band, high_bounds) = lower, upper
    low_bounds, high_bounds = _check_bounds(low_bounds), _check_bounds(high_bounds)

    # Find the right answer from the mean counts
    low_mean, high_mean = Fraction(sum(low_bounds), 2), Fraction(sum(high_bounds), 2)
    lower_is_right = abs(low_mean - target) <= abs(high_mean - target)

    # Pick the counts
    if not worst:
        low_count = decision_count(low_bounds, target, worst=False)
        high_count = decision_count(high_bounds, target, worst=False)
    elif lower_is_right:
        low_count = max(low_bounds, key=lambda count: abs(count - target))
        high_count = min(high_bounds, key=lambda count: abs(count - target))
    else:
        low_count = min(low_bounds, key=lambda count: abs(count - target))
        high_count = max(high_bounds, key=lambda count: abs(count - target))

    if abs(low_count - target) <= abs(high_count - target):
        return low_band, (low_count, high_count)
    return high_band, (low_count, high_count)


@dataclass
class Decision:
    bit: int
    trial: int
    count: int
    kept: bool


@dataclass
class SearchResult:
    band: int
    decisions: list = field(default_factory=list)
    final_bands: tuple = ()
    final_counts: tuple = ()


def search(count, ratio, worst=True):
    """Successive approximation over band4..band0 at the mid preset.

    count(band, cycles) returns the (low, high) count bounds of a band at the
    mid preset. Each decision keeps its bit when the trial band's count is at
    most the target. The chosen band and the one above it are then counted
    over FINAL_CYCLES and the nearer wins.
    """
    target = target_count(ratio, SEARCH_CYCLES)
    result = SearchResult(band=0)

    # Decide band4 down to band0
    band = 0
    for bit in reversed(range(BAND_BITS)):
        trial = band | 1 << bit
        seen = decision_count(count(trial, SEARCH_CYCLES), target, worst)
        kept = seen <= target
        result.decisions.append(Decision(bit, trial, seen, kept))
        if kept:
            band = trial

    # Choose between the band and its upper neighbour
    upper = min(band + 1, BANDS - 1)
    final_target = target_count(ratio, FINAL_CYCLES)
    chosen, counts = nearer_band((band, count(band, FINAL_CYCLES)),
                                 (upper, count(upper, FINAL_CYCLES)), final_target, worst)
    result.band = chosen
    result.final_bands = (band, upper)
    result.final_counts = counts
    return result


def search_failed(count_low, count_high, ratio):
    """True when the chosen band cannot reach the target over its control range.

    count_low and count_high are the gain step's counts of the chosen band at
    the low and high presets. The search always takes the nearest band, so
    only a target more than two counts outside them is a failure.
    """
    if not (_is_count(count_low) and _is_count(count_high) and count_low <= count_high):
        raise MeasurementError(f"gain counts {count_low} and {count_high} are not rising with the preset")
    target = target_count(ratio, GAIN_CYCLES)
    return target < count_low - 2 or target > count_high + 2


def trim_code(delta_count, ratio, t0=T0):
    """Pump trim from the gain step: round(t0 * ratio / delta_count), half up, in 1 to 31.

    t0 is taken exactly as written in decimal, as the logic holds it.
    """
    check_ratio(ratio)
    if isinstance(delta_count, bool) or not isinstance(delta_count, (numbers.Integral, Fraction)):
        raise MeasurementError(f"gain count difference {delta_count!r} is not an integer count")
    if delta_count <= 0:
        raise MeasurementError(f"gain count difference is {delta_count}, so the ring does not tune up")
    if not (math.isfinite(t0) and t0 > 0):
        raise MeasurementError(f"trim constant is {t0}")
    quotient = Fraction(repr(float(t0))) * ratio / Fraction(delta_count)
    code = math.floor(quotient + Fraction(1, 2))
    return min(max(code, TRIM_RANGE[0]), TRIM_RANGE[1])


class LockDetector:
    """Lock and loss of lock from the divided count of each window.

    In capture, fired ends the attempt and the sequencer starts again from
    bias. A window is good when its count is within 1 of LOCK_WINDOW_CYCLES
    and the running drift (the sum of the windows' differences) stays within
    1. Any other window restarts the run and the drift. The capture qualifies
    at the end of the LOCK_WINDOWS-th good window in a row, or of a later one,
    once the drift is zero. It is then confirmed for confirm_windows more
    windows with lock still low, and lock is asserted after them. In
    confirmation and in lock, fired, a window 2 or more off or a drift of 2
    ends it: the attempt starts again from bias, or lock is lost and the
    sequencer searches again.
    """

    def __init__(self, confirm_windows=CONFIRM_WINDOWS):
        if not (isinstance(confirm_windows, int) and confirm_windows >= 0):
            raise MeasurementError(f"{confirm_windows!r} confirmation windows")
        self.confirm_windows = confirm_windows
        self.qualified = False
        self.confirmed = 0
        self.locked = False
        self.lost = False
        self.ended = None
        self.good = 0
        self.drift = 0

    def window(self, count, fired):
        if self.ended:
            raise MeasurementError(f"window after the attempt ended ({self.ended})")
        if not _is_count(count):
            raise MeasurementError(f"window count {count!r}")
        difference = count - LOCK_WINDOW_CYCLES
        drift = self.drift + difference
        held = not fired and abs(difference) < 2 and abs(drift) < 2

        # Watch a held lock
        if self.locked:
            if not held:
                self.locked = False
                self.lost = True
                self.ended = "lock lost"
            self.drift = drift
            return self.locked

        # Confirm a qualified capture
        if self.qualified:
            if not held:
                self.ended = "lost in confirmation"
                return False
            self.drift = drift
            self.confirmed += 1
            self.locked = self.confirmed >= self.confirm_windows
            return self.locked

        # Build a run of good windows
        if fired:
            self.ended = "fired in capture"
            return False
        if abs(difference) > 1 or abs(drift) > 1:
            self.good = 0
            self.drift = 0
            return False
        self.good += 1
        self.drift = drift
        if self.good >= LOCK_WINDOWS and drift == 0:
            self.qualified = True
            self.locked = self.confirm_windows == 0
        return self.locked


def lock_window(counts, fired, confirm_windows=CONFIRM_WINDOWS):
    """Index of the window in which lock is first asserted, or None."""
    if len(counts) != len(fired):
        raise MeasurementError(f"{len(counts)} window counts against {len(fired)} fired flags")
    detector = LockDetector(confirm_windows)
    for index, (count, flag) in enumerate(zip(counts, fired)):
        if detector.window(count, flag):
            return index
        if detector.ended:
            return None
    return None
