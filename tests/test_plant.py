"""Tests of the logic bench's plant and its parameter generator."""

import json
import math
from pathlib import Path

import pytest

from chobrel import MeasurementError, counting, plant, plant_cases

CASES = Path(__file__).parent / "cases"


def corner(name="tt"):
    return plant.load_corner(CASES / f"plant_{name}.json")


def settled(model):
    """The plant with its fixed lines settled, as after a bias step with settle high."""
    model.fixed = 1.0
    return model


def running(band=16, **flags):
    """Codes of the bias step at the mid preset."""
    return plant.Codes(band=band, ratio_code=2, en_bias=True, en_ring=True, en_divider=True,
                       en_prescaler=True, preset_mid=True, **flags)


def run(model, codes, cycles):
    """Rising edges of count_clk and div_clk over some cycles."""
    count_edges = div_edges = 0
    for _ in range(cycles):
        step = model.step(codes)
        count_edges += sum(level for _, level in step.count_clk)
        div_edges += sum(level for _, level in step.div_clk)
    return count_edges, div_edges


def test_committed_cases_match_generator(tmp_path):
    print("regenerating the plant files")
    plant_cases.write(tmp_path)
    for name in plant_cases.FIGURES:
        committed = json.loads((CASES / f"plant_{name}.json").read_text())
        fresh = json.loads((tmp_path / f"plant_{name}.json").read_text())
        assert committed == fresh, f"plant_{name}.json is not what the generator writes"
        assert next(iter(committed)) == "generated"


def test_charge_slope_from_block_figures():
    print("charge slope at tt against Kpd gm (4 / N) 2 pi N")
    expected = 1.139 * 1.870e-6 * 8 * math.pi
    assert plant_cases.parameters("tt")["charge_slope"] == pytest.approx(expected, rel=1e-9)
    assert 0.050e-3 < expected < 0.056e-3


def test_frequency_at_range_ends():
    print("band 0 and band 31 at the ends of the control range")
    tt = corner()
    low, high = (share * tt.vdd for share in counting.CONTROL_RANGE)
    assert plant.frequency(tt, 0, low) == pytest.approx(2.74937e9, rel=1e-9)
    assert plant.frequency(tt, 0, high) == pytest.approx(3.04243e9, rel=1e-9)
    assert plant.frequency(tt, 31, low) == pytest.approx(5.50947e9, rel=1e-9)
    assert plant.frequency(tt, 31, high) == pytest.approx(6.08194e9, rel=1e-9)


def test_frequency_geometric_in_band_linear_in_vctrl():
    print("equal band ratios and a linear control voltage")
    tt = corner()
    low, high = (share * tt.vdd for share in counting.CONTROL_RANGE)
    ratios = [plant.frequency(tt, band + 1, low) / plant.frequency(tt, band, low) for band in range(31)]
    assert max(ratios) == pytest.approx(min(ratios), rel=1e-12)
    assert ratios[0] == pytest.approx((5.50947 / 2.74937) ** (1 / 31), rel=1e-9)
    middle = plant.frequency(tt, 7, (low + high) / 2)
    assert middle == pytest.approx((plant.frequency(tt, 7, low) + plant.frequency(tt, 7, high)) / 2, rel=1e-12)
    assert plant.frequency(tt, 7, high) > plant.frequency(tt, 7, low)
    with pytest.raises(MeasurementError):
        plant.frequency(tt, 32, low)


def test_missing_file_fails(tmp_path):
    print("missing plant file")
    with pytest.raises(MeasurementError):
        plant.load_corner(tmp_path / "plant_nokit.json")


def test_truncated_and_garbled_files_fail(tmp_path):
    print("truncated, garbled and incomplete plant files")
    text = (CASES / "plant_tt.json").read_text()
    cases = {
        "truncated": text[: len(text) // 2],
        "garbled": text.replace('"r_ohm": 6400.0', '"r_ohm": "6k4"'),
        "not generated": text.replace('"generated"', '"note"', 1),
        "presets": text.replace("0.44970999999999994", "0.2"),
        "band": text.replace("3042430000", "2000000000"),
    }
    data = json.loads(text)
    del data["wide_zone_s"]
    cases["missing"] = json.dumps(data)
    for name, content in cases.items():
        path = tmp_path / f"{name.replace(' ', '_')}.json"
        path.write_text(content)
        with pytest.raises(MeasurementError):
            plant.load_corner(path)


def test_counts_follow_the_ring():
    print("count_clk and div_clk edges at band 16 on the mid preset")
    tt = corner()
    model = plant.Plant(tt)
    run(model, running(settle=True), 64)
    run(model, running(), 36)
    count_edges, div_edges = run(model, running(), 64)
    ring = plant.frequency(tt, 16, tt.presets_v[1])
    assert count_edges in counting.count_bounds(ring, 64)
    divided = 64 * ring / (14 * counting.REFERENCE_HZ)
    assert math.floor(divided) <= div_edges <= math.ceil(divided)


def test_helper_pulls_a_slow_ring_up():
    print("a slow ring makes the helper raise vctrl, a fast one lower it")
    tt = corner()
    for start, sign in ((0.30, 1), (0.40, -1)):
        model = settled(plant.Plant(tt))
        model.vctrl = model.c1_voltage = start
        band = 17
        codes = plant.Codes(band=band, ratio_code=2, en_bias=True, en_ring=True, en_divider=True)
        model.step(codes)
        codes.en_fll = True
        before = model.vctrl
        lock = plant.frequency(tt, band, start) < 14 * counting.REFERENCE_HZ
        for _ in range(20):
            model.step(codes)
        moved = model.vctrl - before
        assert (moved > 0) == lock, f"helper moved vctrl by {moved} from {start} V"
        assert math.copysign(1, moved) == sign
        assert model.fired


def test_sampler_charge_sign_and_trim():
    print("a late ring gives charge into vctrl, scaled by the trim")
    tt = corner()
    moves = {}
    for trim in (8, 16):
        model = plant.Plant(tt, sampler_null_cycles=0.05)
        model.vctrl = model.c1_voltage = 0.33
        codes = plant.Codes(band=17, trim=trim, ratio_code=2, en_bias=True, en_ring=True,
                            en_divider=True, en_pump=True, wide=True)
        model.offset_sign = 0.0
        model.divider_origin = 0.0
        model.divided_edge = 0
        model.theta = 0.0
        before = model.vctrl
        model.step(codes)
        moves[trim] = model.vctrl - before
    assert moves[16] > 0
    assert moves[16] == pytest.approx(2 * moves[8], rel=1e-6)


def test_fired_is_sticky_and_cleared():
    print("fired stays set until fired_clear, which wins in its own period")
    tt = corner()
    model = plant.Plant(tt)
    codes = plant.Codes(band=0, ratio_code=2, en_bias=True, en_ring=True, en_divider=True)
    for _ in range(4):
        model.step(codes)
    assert model.fired
    codes.fired_clear = True
    step = model.step(codes)
    assert not model.fired and step.fired == [(0.0, 0)]
    codes.fired_clear = False
    step = model.step(codes)
    assert model.fired and step.pulsed

    # A pulse while fired is set makes no edge but still counts as a pulse
    step = model.step(codes)
    assert step.fired == [] and step.pulsed


def test_reference_missing_pumps_down():
    print("with no reference the helper holds vctrl down and no sampler charge arrives")
    tt = corner()
    model = plant.Plant(tt)
    model.vctrl = model.c1_voltage = 0.35
    codes = plant.Codes(band=17, ratio_code=2, en_bias=True, en_ring=True, en_divider=True,
                        en_fll=True, en_pump=True, wide=True)
    model.step(codes)
    before = model.vctrl
    for _ in range(5):
        model.step(codes, reference=False)
    assert model.vctrl < before - 0.01
    assert model.fired


def test_drift_scales_the_ring():
    print("a frequency drift of +-3 % moves the counts and leaves the codes' frequency alone")
    tt = corner()
    codes = plant.Codes(band=16, ratio_code=2, en_bias=True, en_ring=True, en_divider=True,
                        en_prescaler=True, preset_mid=True)
    ring = plant.frequency(tt, 16, tt.presets_v[1])
    counts = {}
    for drift in (-0.03, 0.0, 0.03):
        model = settled(plant.Plant(tt))
        model.drift = drift
        run(model, codes, 100)
        counts[drift], _ = run(model, codes, 64)
        assert model.frequency(16, tt.presets_v[1]) == pytest.approx(ring * (1 + drift), rel=1e-12)
        assert counts[drift] in counting.count_bounds(ring * (1 + drift), 64)
    assert counts[-0.03] < counts[0.0] < counts[0.03]
    assert plant.frequency(tt, 16, tt.presets_v[1]) == ring


def test_no_drift_leaves_the_ring_as_it_was():
    print("with drift left at zero and the fixed lines settled the plant's ring is exactly the band model's")
    tt = corner()
    model = settled(plant.Plant(tt))
    assert model.drift == 0.0
    for band in (0, 9, 31):
        for vctrl in (0.1, 0.35, 0.6):
            assert model.frequency(band, vctrl) == plant.frequency(tt, band, vctrl)


def test_bypass_settles_the_fixed_lines_in_the_bias_step():
    print("a bias step with settle high leaves the ring on the band model, one with settle low at 1/8 of it")
    tt = corner()
    ring = plant.frequency(tt, 16, tt.presets_v[1])
    bypassed = plant.Plant(tt)
    run(bypassed, running(settle=True), counting.BIAS_STEP_CYCLES)
    assert bypassed.fixed == pytest.approx(1.0, abs=1e-6)
    count_edges, _ = run(bypassed, running(), 64)
    assert count_edges in counting.count_bounds(ring, 64)

    # Without the bypass the filter has charged by 1 - exp(-64 T / 20 us), about 1 %
    filtered = plant.Plant(tt)
    run(filtered, running(), counting.BIAS_STEP_CYCLES)
    share = 1 - math.exp(-counting.BIAS_STEP_CYCLES / counting.REFERENCE_HZ / 20e-6)
    assert filtered.fixed == pytest.approx(share, rel=1e-9)
    assert 0.0105 < share < 0.0107
    scale = 1 / 8 + 7 / 8 * share
    assert filtered.frequency(16, tt.presets_v[1]) == pytest.approx(ring * scale, rel=1e-9)
    count_edges, _ = run(filtered, running(), 64)
    bounds = counting.count_bounds(ring, 64)
    assert 0.13 * max(bounds) < count_edges < 0.15 * min(bounds)


def test_fixed_lines_follow_the_filter_both_ways():
    print("20 us of bias from off charges the fixed lines to 1 - 1/e, 20 us with it off discharges them to 1/e")
    tt = corner()
    cycles = round(20e-6 * counting.REFERENCE_HZ)
    model = plant.Plant(tt)
    run(model, running(), cycles)
    assert model.fixed == pytest.approx(1 - math.exp(-1), rel=1e-6)
    settled(model)
    run(model, plant.Codes(), cycles)
    assert model.fixed == pytest.approx(math.exp(-1), rel=1e-6)

    # The bypass acts in both directions
    run(model, plant.Codes(settle=True), 64)
    assert model.fixed < 1e-6


def watch(enables, settles, bias_cycles=4):
    """A settle watch after the given levels, one reference edge each."""
    found = plant.SettleWatch(bias_cycles)
    for cycle, (enable, settle) in enumerate(zip(enables, settles)):
        found.edge(cycle, plant.Codes(en_bias=bool(enable), settle=bool(settle)))
    return found


def test_settle_watch_passes_the_rule():
    print("settle for the bias step of each cold start, low on the held restart between them")
    enables = "0111111111100111111"
    settles = "0111100000000111100"
    found = watch(map(int, enables), map(int, settles))
    assert found.misses == []
    assert found.cold_starts == [1, 13]
    assert found.pulses == [[1, 4], [13, 4]]
    assert found.held_cycles == 6 + 2


@pytest.mark.parametrize("settles, misses", [
    ("0011110000", 2),
    ("0111000000", 1),
    ("0111110000", 1),
    ("0000000000", 4),
    ("1111100000", 1),
    ("0111100100", 1),
])
def test_settle_watch_catches_each_slip(settles, misses):
    print(f"settle {settles} against the bias step of edges 1 to 4")
    found = watch(map(int, "0111111111"), map(int, settles))
    assert len(found.misses) == misses
    assert found.cold_starts == [1]
