"""Tests of the ramp sizing."""

import json
from pathlib import Path

import pytest

from chobrel import MeasurementError, ramps

FIGURES = Path(__file__).parent / "cases" / "bringup" / "osc_figures.json"


def corner(name, drift=100.0, tuning=10.0, low=40.0, high=60.0):
    return ramps.Corner(name, drift, tuning, low, high)


def test_known_answer():
    print("one corner at 100 ppm/C and 10 % tuning, landings at 30 and 60 %")
    sized = ramps.size([corner("a", low=30.0, high=60.0)])
    assert sized.margin == pytest.approx(0.30, rel=1e-12)
    assert sized.absorbed_share == pytest.approx(0.15, rel=1e-12)
    assert sized.steep_share == 1.5
    assert sized.steepest.range_per_c == pytest.approx(1e-3, rel=1e-12)
    assert sized.absorbed_c == pytest.approx(150.0, rel=1e-12)
    assert sized.steep_c == pytest.approx(1500.0, rel=1e-12)
    assert not sized.steep_fits_span
    assert sized.steepest.frequency_drift(sized.absorbed_share) == pytest.approx(0.015, rel=1e-12)


def test_committed_figures():
    print("the osc bench's figures of the whole sign-off of 5c56288")
    source, corners = ramps.load(FIGURES)
    assert "5c56288" in source
    sized = ramps.size(corners)
    assert sized.lowest_landing == pytest.approx(0.323241, rel=1e-9)
    assert sized.highest_landing == pytest.approx(0.722105, rel=1e-9)
    assert sized.absorbed_share == pytest.approx(0.5 * (1 - 0.722105), rel=1e-9)
    assert sized.steepest.name == "tt" and sized.gentlest.name == "ff"
    assert sized.absorbed_c == pytest.approx(0.1389475 / (231.133e-6 / 0.102949), rel=1e-6)
    assert 61 < sized.absorbed_c < 63
    assert sized.steep_c == pytest.approx(1.5 / (55.4833e-6 / 0.161523), rel=1e-6)
    assert not sized.steep_fits_span


def test_nearer_edge_in_both_directions():
    print("the margin follows whichever landing lies nearer its edge")
    near_bottom = ramps.size([corner("a", low=20.0, high=60.0)])
    near_top = ramps.size([corner("a", low=40.0, high=90.0)])
    assert near_bottom.margin == pytest.approx(0.20, rel=1e-12)
    assert near_top.margin == pytest.approx(0.10, rel=1e-12)
    assert near_top.absorbed_share == pytest.approx(0.05, rel=1e-12)


def test_worst_picked_in_both_orders():
    print("unequal corners in both orders give the same worst landings and drifts")
    fast = corner("fast", drift=200.0, tuning=8.0, low=45.0, high=75.0)
    slow = corner("slow", drift=50.0, tuning=16.0, low=25.0, high=55.0)
    for order in ([fast, slow], [slow, fast]):
        sized = ramps.size(order)
        assert sized.lowest_landing == pytest.approx(0.25, rel=1e-12)
        assert sized.highest_landing == pytest.approx(0.75, rel=1e-12)
        assert sized.steepest is fast and sized.gentlest is slow
        assert sized.absorbed_c == pytest.approx(0.125 / 2.5e-3, rel=1e-12)
        assert sized.steep_c == pytest.approx(1.5 / 3.125e-4, rel=1e-12)


def test_negative_drift_moves_at_the_same_rate():
    print("a falling drift moves vctrl as fast as a rising one")
    assert corner("a", drift=-100.0).range_per_c == corner("a", drift=100.0).range_per_c


def test_steep_ramp_inside_the_span():
    print("a large drift fits the steep ramp inside -40 to 125 C")
    sized = ramps.size([corner("a", drift=2000.0, tuning=10.0)])
    assert sized.steep_c == pytest.approx(75.0, rel=1e-12)
    assert sized.steep_fits_span


def test_missing_file_fails(tmp_path):
    print("missing osc figures")
    with pytest.raises(MeasurementError):
        ramps.load(tmp_path / "nokit.json")


def test_garbled_figures_fail(tmp_path):
    print("truncated, garbled and incomplete osc figures")
    text = FIGURES.read_text()
    data = json.loads(text)

    def changed(name, key, value):
        copy = json.loads(text)
        if value is None:
            del copy["corners"][name][key]
        else:
            copy["corners"][name][key] = value
        return json.dumps(copy)

    cases = {
        "truncated": text[: len(text) // 2],
        "garbled": text.replace("231.133", "231,133"),
        "text": changed("tt", "drift_ppm_per_c", "231 ppm/C"),
        "missing": changed("ss", "tuning_min_pct", None),
        "zero drift": changed("ff", "drift_ppm_per_c", 0),
        "zero tuning": changed("tt", "tuning_min_pct", 0),
        "landing past the range": changed("ss", "vctrl_lock_max_pct", 112.0),
        "landings crossed": changed("ff", "vctrl_lock_min_pct", 60.0),
        "no corners": json.dumps({"source": data["source"], "corners": {}}),
        "no source": json.dumps({"corners": data["corners"]}),
    }
    for name, content in cases.items():
        path = tmp_path / f"{name.replace(' ', '_')}.json"
        path.write_text(content)
        with pytest.raises(MeasurementError):
            ramps.load(path)
    with pytest.raises(MeasurementError):
        ramps.size([])
