"""Plant parameters for the logic bench."""

import json
import math
import sys
from pathlib import Path

# Block figures of the schematic at each corner, as the benches printed them
# (signoff sim signoff/chobrel.toml BENCH --corner CORNER). The band frequencies are
# f_band0_low_ghz, f_band0_high_ghz, f_band31_low_ghz and f_band31_high_ghz of vco_bands,
# with vctrl at 2/7 and 5/7 of vdd. The filter's figures and preset levels come from the
# filter bench, the pump's from pump_dc, Kpd from the loop bench, the helper's from
# fll_pump and pfd.
FIGURES = {
    "tt": {
        "vdd": 0.70, "temperature_c": 25,
        "band0_ghz": (2.74937, 3.04243), "band31_ghz": (5.50947, 6.08194),
        "r_kohm": 6.4, "c1_pf": 18.601, "c2_pf": 1.4401, "settle_ns": 102.57,
        "low_fourteenths": 4.9973, "mid_error_pct": -0.0602, "high_fourteenths": 8.9942,
        "gm_uav": 1.870, "offset_na": 15.8, "kpd_v_per_rad": 1.139,
        "fll_up_ua": 18.3, "fll_down_ua": 19.3, "narrow_ps": 63, "wide_ps": 509,
    },
    "ss": {
        "vdd": 0.665, "temperature_c": 125,
        "band0_ghz": (2.16128, 2.31398), "band31_ghz": (4.76340, 5.08454),
        "r_kohm": 7.6802, "c1_pf": 20.462, "c2_pf": 1.5841, "settle_ns": 146.68,
        "low_fourteenths": 4.9984, "mid_error_pct": -0.482, "high_fourteenths": 8.9344,
        "gm_uav": 1.511, "offset_na": 17.9, "kpd_v_per_rad": 1.077,
        "fll_up_ua": 16.4, "fll_down_ua": 18.6, "narrow_ps": 88, "wide_ps": 695,
    },
    "ff": {
        "vdd": 0.735, "temperature_c": -40,
        "band0_ghz": (3.40466, 3.96409), "band31_ghz": (6.03395, 7.01314),
        "r_kohm": 5.1201, "c1_pf": 16.741, "c2_pf": 1.2961, "settle_ns": 70.974,
        "low_fourteenths": 5.0018, "mid_error_pct": 0.1704, "high_fourteenths": 9.0221,
        "gm_uav": 2.385, "offset_na": 21.7, "kpd_v_per_rad": 1.177,
        "fll_up_ua": 19.2, "fll_down_ua": 19.7, "narrow_ps": 44, "wide_ps": 357,
    },
}

# The pump gate lasts this many ring periods, so its duty is GATE_PERIODS / N
GATE_PERIODS = 4

# The plan's sampling-to-gate delay, until the gain bench measures it
DELAY_NS = 1.0


def parameters(corner):
    """The plant's parameters at one corner, in SI units."""
    given = FIGURES[corner]
    vdd = given["vdd"]

    # Charge per cycle per second of timing error at trim 16: Kpd gm (k / N) 2 pi N, so N cancels
    charge_slope = 2 * math.pi * GATE_PERIODS * given["kpd_v_per_rad"] * given["gm_uav"] * 1e-6

    return {
        "generated": "by chobrel.plant_cases from the block figures typed into it; do not edit",
        "corner": corner,
        "vdd": vdd,
        "temperature_c": given["temperature_c"],
        "interpolation": "geometric between band 0 and band 31 at each end of the control range, "
                         "linear in vctrl between 2/7 and 5/7 of vdd",
        "band0_hz": [round(value * 1e9) for value in given["band0_ghz"]],
        "band31_hz": [round(value * 1e9) for value in given["band31_ghz"]],
        "presets_v": [given["low_fourteenths"] / 14 * vdd,
                      (1 + given["mid_error_pct"] / 100) / 2 * vdd,
                      given["high_fourteenths"] / 14 * vdd],
        # A first-order settle that reaches 1 % in the measured time
        "preset_tau_s": given["settle_ns"] * 1e-9 / math.log(100),
        "r_ohm": given["r_kohm"] * 1e3,
        "c1_farad": given["c1_pf"] * 1e-12,
        "c2_farad": given["c2_pf"] * 1e-12,
        "charge_slope": charge_slope,
        "trim_measured": 16,
        "delay_s": DELAY_NS * 1e-9,
        "pump_offset_a": given["offset_na"] * 1e-9,
        "gate_periods": GATE_PERIODS,
        "fll_up_a": given["fll_up_ua"] * 1e-6,
        "fll_down_a": given["fll_down_ua"] * 1e-6,
        "narrow_zone_s": given["narrow_ps"] * 1e-12,
        "wide_zone_s": given["wide_ps"] * 1e-12,
    }


def write(folder):
    folder = Path(folder)
    for corner in FIGURES:
        path = folder / f"plant_{corner}.json"
        path.write_text(json.dumps(parameters(corner), indent=2) + "\n")
        print(f"wrote {path}")


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "tests" / "cases")
