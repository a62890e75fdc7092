"""Temperature ramps of the bring-up cases."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

from chobrel import MeasurementError

TEMPERATURE_SPAN_C = 125.0 - -40.0
ABSORBED_SHARE_OF_MARGIN = 0.5
STEEP_SHARE_OF_RANGE = 1.5
FIGURES = ("drift_ppm_per_c", "tuning_min_pct", "vctrl_lock_min_pct", "vctrl_lock_max_pct")


@dataclass(frozen=True)
class Corner:
    """The osc bench's figures at one corner.

    drift_ppm_per_c is the ring's drift at fixed codes, tuning_min_pct the
    smallest band's frequency change over the control range, and the landings
    are the locked control voltage in percent of the control range.
    """

    name: str
    drift_ppm_per_c: float
    tuning_min_pct: float
    vctrl_lock_min_pct: float
    vctrl_lock_max_pct: float

    @property
    def range_per_c(self):
        """Share of the control range that a held lock moves through per degree."""
        return abs(self.drift_ppm_per_c) * 1e-6 / (self.tuning_min_pct / 100)

    def span_c(self, share):
        """Temperature change that moves a held lock through a share of the control range."""
        return share / self.range_per_c

    def frequency_drift(self, share):
        """Fractional frequency change that a share of the control range absorbs."""
        return share * self.tuning_min_pct / 100


@dataclass(frozen=True)
class Ramps:
    lowest_landing: float
    highest_landing: float
    absorbed_share: float
    steep_share: float
    steepest: Corner
    gentlest: Corner

    @property
    def margin(self):
        """Share of the control range between the worse landing and its nearer edge."""
        return min(self.lowest_landing, 1 - self.highest_landing)

    @property
    def absorbed_c(self):
        """Absorbed ramp in degrees, at the corner that moves vctrl most per degree."""
        return self.steepest.span_c(self.absorbed_share)

    @property
    def steep_c(self):
        """Steep ramp in degrees, at the corner that moves vctrl least per degree."""
        return self.gentlest.span_c(self.steep_share)

    @property
    def steep_fits_span(self):
        return self.steep_c <= TEMPERATURE_SPAN_C


def number(path, corner, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{path}: {corner} {key} is {value!r}, not a number")
    return float(value)


def load(path):
    """Read the osc bench's figures and return their source and one Corner for each corner."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read the osc figures from {path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("source"), str) \
            or not isinstance(data.get("corners"), dict) or not data["corners"]:
        raise MeasurementError(f"{path} has no source and corners")

    corners = []
    for name, figures in data["corners"].items():
        if not isinstance(figures, dict) or set(figures) != set(FIGURES):
            raise MeasurementError(f"{path}: {name} does not hold exactly {', '.join(FIGURES)}")
        values = {key: number(path, name, key, figures[key]) for key in FIGURES}

        # Check the figures' own ranges
        if values["drift_ppm_per_c"] == 0:
            raise MeasurementError(f"{path}: {name} has no drift, so no ramp can be sized from it")
        if values["tuning_min_pct"] <= 0:
            raise MeasurementError(f"{path}: {name} tuning_min_pct is not positive")
        if not 0 <= values["vctrl_lock_min_pct"] <= values["vctrl_lock_max_pct"] <= 100:
            raise MeasurementError(f"{path}: {name} landings are not two rising shares of the control range")
        corners.append(Corner(name=name, **values))
    return data["source"], corners


def size(corners):
    """Size both ramps from the worst landings and the corners' drift."""
    if not corners:
        raise MeasurementError("no corners to size the ramps from")
    lowest = min(corner.vctrl_lock_min_pct for corner in corners) / 100
    highest = max(corner.vctrl_lock_max_pct for corner in corners) / 100
    margin = min(lowest, 1 - highest)
    return Ramps(
        lowest_landing=lowest,
        highest_landing=highest,
        absorbed_share=ABSORBED_SHARE_OF_MARGIN * margin,
        steep_share=STEEP_SHARE_OF_RANGE,
        steepest=max(corners, key=lambda corner: corner.range_per_c),
        gentlest=min(corners, key=lambda corner: corner.range_per_c),
    )
