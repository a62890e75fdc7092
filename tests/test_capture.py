"""Tests of the capture sweep's placement and measurement."""

from pathlib import Path

import numpy as np
import pytest

from chobrel import MeasurementError, capture, loop, rawfile
from chobrel.deck import REFERENCE_PERIOD

VDD = 0.7
STEP = 2e-12
RING_PERIOD = loop.RING_PERIOD
STARTS = {"plus": 43e-12, "minus": -44e-12}

# The first sample lies on a whole number of ring periods, so an error of zero puts a crossing on it
FIRST_SAMPLE = 42 * RING_PERIOD
FIRST_EDGE = FIRST_SAMPLE - 60e-12
CAPTURE_TIME = FIRST_EDGE + capture.CAPTURE

TOP = """* top
.subckt chobrel_pll vdd vss ref en_fll en_pump wide fired_clear
+ ref_buf div fired
xpulser vdd vss ref tap ref_buf sample sample_b gate gate_b ref_pulser
xpfd vdd vss ref_buf div wide fired_clear up dn fired pfd
xfll vdd vss en_fll up dn bias_n bias_p vctrl fll_pump
Cwire_up up vss {cwire*cscale}
.ends chobrel_pll
"""


def pulse_wave(time, starts, width=100e-12):
    wave = np.zeros_like(time)
    for start in starts:
        wave[(time > start) & (time < start + width)] = VDD
    return wave


def clock_wave(time, edges, ramp=20e-12):
    """A clock that crosses vdd/2 rising at each edge and falling half a reference period later."""
    wave = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / ramp + 0.5, 0, 1)
        fall = np.clip((time - edge - REFERENCE_PERIOD / 2) / ramp + 0.5, 0, 1)
        wave = np.maximum(wave, VDD * (rise - fall))
    return wave


def synthetic(moves, start_error=60e-12, starts=STARTS, pulses=None, fired_at=None, cycles=36, stop=None):
    """A capture run: the sampler's error and both pfds' offsets follow moves, one a reference cycle.

    moves[k] is how far the divided edge and the ring's crossing have moved from their place at
    capture by sample k. Samples before capture have no move.
    """
    stop = stop or FIRST_EDGE + (cycles + 0.5) * REFERENCE_PERIOD
    time = np.arange(0, stop, STEP)
    samples = FIRST_SAMPLE + REFERENCE_PERIOD * np.arange(cycles)
    shift = np.zeros(cycles)
    after = np.flatnonzero(samples > CAPTURE_TIME)
    shift[after[:len(moves)]] = moves[:len(after)]
    shift[after[len(moves):]] = moves[-1]

    # Delay the ring by the error, changing slowly between samples
    delay = np.interp(time, samples, start_error + shift)
    phase = 2 * np.pi * (time - delay) / RING_PERIOD
    differential = 0.7 * np.sin(phase)

    # Close the sample at each instant with a 10 ps ramp
    sample = np.zeros_like(time)
    for instant in samples:
        window = (time > instant - 50e-12) & (time < instant + 10e-12)
        sample[window] = VDD * np.clip(0.5 + (instant - time[window]) / 10e-12, 0, 1)

    # Divided edges move with the ring, each pfd's reference keeps its own phase
    edges = FIRST_EDGE + REFERENCE_PERIOD * np.arange(cycles)
    divided = edges + 150e-12 + shift
    pulses = pulses or {}
    fired_at = fired_at or {}
    data = {"time": time, "v(xdut.out_p)": VDD / 2 + differential / 2, "v(xdut.out_n)": VDD / 2 - differential / 2,
            "v(xdut.sample)": sample, "v(div)": clock_wave(time, divided)}
    for sign, offset in starts.items():
        data[f"v(ref_{sign})"] = clock_wave(time, edges + 150e-12 - offset)
    for name in ("v(xdut.up)", "v(xdut.dn)", "v(xdut.up_minus)", "v(xdut.dn_minus)"):
        data[name] = pulse_wave(time, pulses.get(name, ()))
    for name in ("v(fired)", "v(fired_minus)"):
        data[name] = np.where(time > fired_at.get(name, np.inf), VDD, 0.0)
    return rawfile.RawFile("synthetic.raw", "capture", "Transient Analysis", list(data), data)


def settling(start=60e-12, final=-10e-12, cycles=30, tau=4):
    return (final - start) * (1 - np.exp(-np.arange(cycles) / tau))


def test_measure_reads_a_clean_capture():
    print("a capture from +60 ps that settles to -10 ps moves both divided edges by -70 ps and fires nothing")
    figures = capture.measure(synthetic(settling()), VDD, CAPTURE_TIME, STARTS)
    print(figures)
    assert figures["start_error_ps"] == pytest.approx(60, abs=0.5)
    assert figures["final_error_ps"] == pytest.approx(-10, abs=0.5)
    assert figures["lock_point_ps"] == pytest.approx(-70, abs=1)
    assert figures["plus_start_ps"] == pytest.approx(43, abs=0.2)
    assert figures["minus_start_ps"] == pytest.approx(-44, abs=0.2)
    assert figures["plus_furthest_ps"] == pytest.approx(43, abs=0.5)
    assert figures["minus_furthest_ps"] == pytest.approx(-114, abs=0.5)
    assert figures["slips"] == 0
    assert figures["locked_cycles"] > 20
    assert (figures["plus_pulses"], figures["minus_pulses"], figures["plus_fired"], figures["minus_fired"]) == (0, 0, 0, 0)


def test_measure_keeps_the_sign_of_an_early_ring():
    print("a capture from -80 ps that settles to -10 ps moves the divided edges later")
    figures = capture.measure(synthetic(settling(-80e-12), start_error=-80e-12), VDD, CAPTURE_TIME, STARTS)
    assert figures["start_error_ps"] == pytest.approx(-80, abs=0.5)
    assert figures["lock_point_ps"] == pytest.approx(70, abs=1)
    assert figures["plus_furthest_ps"] == pytest.approx(113, abs=0.5)
    assert figures["minus_furthest_ps"] == pytest.approx(-44, abs=0.2)


def test_measure_counts_pulses_after_capture_only():
    print("pulses and flags before capture are not counted, each one after it is, on its own pfd")
    pulses = {"v(xdut.up)": (CAPTURE_TIME - 2e-9, CAPTURE_TIME + 20e-9),
              "v(xdut.dn)": (CAPTURE_TIME + 30e-9, CAPTURE_TIME + 40e-9),
              "v(xdut.up_minus)": (CAPTURE_TIME + 50e-9,)}
    raw = synthetic(settling(), pulses=pulses, fired_at={"v(fired)": CAPTURE_TIME + 20.05e-9})
    figures = capture.measure(raw, VDD, CAPTURE_TIME, STARTS)
    assert (figures["plus_pulses"], figures["minus_pulses"]) == (3, 1)
    assert (figures["plus_fired"], figures["minus_fired"]) == (1, 0)


def test_measure_counts_a_slip():
    print("a ring that moves a whole period and a little more slips one cycle")
    moves = np.linspace(0, -1.2 * RING_PERIOD, 12)
    figures = capture.measure(synthetic(moves, start_error=110e-12), VDD, CAPTURE_TIME, STARTS)
    assert figures["slips"] == 1
    assert figures["plus_furthest_ps"] == pytest.approx(43 - 1.2 * RING_PERIOD * 1e12, abs=0.5)


def test_measure_fails_when_a_flag_is_set_before_capture():
    raw = synthetic(settling(), fired_at={"v(fired_minus)": CAPTURE_TIME - 1e-9})
    with pytest.raises(MeasurementError, match="before capture"):
        capture.measure(raw, VDD, CAPTURE_TIME, STARTS)


def test_measure_fails_when_a_pfd_starts_off_its_place():
    print("a pfd 5 ps away from where the sweep asked for it must fail")
    raw = synthetic(settling(), starts={"plus": 48e-12, "minus": -44e-12})
    with pytest.raises(MeasurementError, match="plus pfd"):
        capture.measure(raw, VDD, CAPTURE_TIME, STARTS)


def test_measure_fails_on_a_truncated_run():
    raw = synthetic(settling(), stop=CAPTURE_TIME + 60e-9)
    with pytest.raises(MeasurementError, match="short"):
        capture.measure(raw, VDD, CAPTURE_TIME, STARTS)


def test_measure_fails_on_a_garbled_or_missing_waveform():
    raw = synthetic(settling())
    raw.data["v(div)"][5000] = np.nan
    with pytest.raises(MeasurementError):
        capture.measure(raw, VDD, CAPTURE_TIME, STARTS)
    raw = synthetic(settling())
    del raw.data["v(xdut.dn_minus)"]
    with pytest.raises(MeasurementError):
        capture.measure(raw, VDD, CAPTURE_TIME, STARTS)


def test_measure_fails_on_a_truncated_raw_file(tmp_path):
    print("a raw file cut short of its points must fail before any figure is made")
    raw = synthetic(settling())
    names = list(raw.data)
    points = len(raw.data["time"])
    header = ["Title: capture", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    values = np.column_stack([raw.data[name] for name in names]).astype("<f8").tobytes()
    path = tmp_path / "capture.raw"
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values)
    assert capture.measure(rawfile.read(path), VDD, CAPTURE_TIME, STARTS)["plus_pulses"] == 0
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values[: len(values) // 2])
    with pytest.raises(MeasurementError):
        capture.measure(rawfile.read(path), VDD, CAPTURE_TIME, STARTS)


def test_furthest_keeps_the_sign_of_the_larger_excursion_in_either_order():
    assert capture.furthest(np.array([40e-12, 73e-12, -77e-12, 10e-12])) == -77e-12
    assert capture.furthest(np.array([-40e-12, -73e-12, 77e-12, 10e-12])) == 77e-12
    assert capture.furthest(np.array([-77e-12, 73e-12])) == -77e-12
    assert capture.furthest(np.array([73e-12, -77e-12])) == -77e-12
    with pytest.raises(MeasurementError):
        capture.furthest(np.array([]))


def test_sweep_errors_cover_one_ring_period():
    errors = capture.sweep_errors(4)
    assert np.allclose(np.diff(errors), RING_PERIOD / 4)
    assert errors[0] == pytest.approx(-3 * RING_PERIOD / 8)
    assert errors[-1] - errors[0] + RING_PERIOD / 4 == pytest.approx(RING_PERIOD)
    with pytest.raises(MeasurementError):
        capture.sweep_errors(0)


def test_offsets_pair_each_reference_with_the_nearest_divided_edge():
    print("each reference edge meets its own divided edge, late or early, and edges outside the divided clock drop")
    references = 1e-9 + REFERENCE_PERIOD * np.arange(5)
    divided = references[1:] + np.array([40e-12, -70e-12, 0.0, 150e-12])
    inside, offsets = capture.offsets_at(references, divided)
    assert np.allclose(inside, references[2:])
    assert np.allclose(offsets, [-70e-12, 0.0, 150e-12], rtol=0, atol=1e-18)
    with pytest.raises(MeasurementError):
        capture.offsets_at(references, divided[:1])
    with pytest.raises(MeasurementError):
        capture.offsets_at(references[:1], divided[2:])


class PreRun:
    """The parts of a pre-run that the placement reads: each pfd's reference, late by its own delay."""

    def __init__(self, delays):
        self.time = np.arange(0, loop.PRE_RUN_STOP, STEP)
        self.data = {f"v(ref_{sign})": VDD * np.clip((self.time - loop.PRE_RUN_EDGE - delay) / 20e-12 + 0.5, 0, 1)
                     for sign, delay in delays.items()}

    def __getitem__(self, name):
        return self.data[name]


def test_placement_shifts_each_pfd_reference_to_its_start():
    print("the shift puts each divided edge at its start offset from its own pfd's reference")
    crossings = 9.9e-9 + RING_PERIOD * np.arange(16)
    divided = np.array([11.05e-9])
    delays = {"plus": 18e-12, "minus": 21e-12}
    found = {"crossings": crossings, "divided": divided, "sample_delay": 75e-12, "buffer_delay": 40e-12,
             "raw": PreRun(delays)}
    edge, shifts = capture.placement(found, VDD, 30e-12, STARTS)
    assert np.min(np.abs(crossings - 30e-12 - 75e-12 - edge)) < 1e-15
    for sign, start in STARTS.items():
        offset = divided[0] - (edge + shifts[sign] + delays[sign])
        assert offset == pytest.approx(start, abs=0.1e-12)
    assert shifts["minus"] - shifts["plus"] == pytest.approx(84e-12, abs=0.1e-12)


def test_placement_fails_without_a_reference_edge():
    found = {"crossings": 9.9e-9 + RING_PERIOD * np.arange(16), "divided": np.array([11.05e-9]),
             "sample_delay": 75e-12, "buffer_delay": 40e-12, "raw": PreRun({"plus": 18e-12, "minus": 1e-9})}
    with pytest.raises(MeasurementError):
        capture.placement(found, VDD, 30e-12, STARTS)


def test_capture_top_moves_the_pfd_and_adds_the_watching_one():
    print("the plus pfd drives the helper pump from its own reference, the minus pfd only watches")
    lines = capture.capture_top(TOP).splitlines()
    assert (".subckt chobrel_capture vdd vss ref en_fll en_pump wide fired_clear  ref_buf div fired "
            "ref_plus ref_minus fired_minus") in lines
    assert ".ends chobrel_capture" in lines
    assert "xpfd vdd vss ref_plus div wide fired_clear up dn fired pfd" in lines
    assert "xpfd_minus vdd vss ref_minus div wide fired_clear up_minus dn_minus fired_minus pfd" in lines
    assert "xfll vdd vss en_fll up dn bias_n bias_p vctrl fll_pump" in lines
    assert sum(line.split()[0] == "cload_up_minus" for line in lines if line) == 1


def test_capture_top_refuses_a_top_it_cannot_rewire():
    with pytest.raises(MeasurementError):
        capture.capture_top(TOP.replace("chobrel_pll", "other_top"))
    with pytest.raises(MeasurementError):
        capture.capture_top(TOP.replace("xpfd vdd vss ref_buf", "xpfd vdd vss ref"))
    with pytest.raises(MeasurementError):
        capture.capture_top(TOP.replace("xfll", "xpfd2 vdd vss ref_buf div wide fired_clear u d f pfd\nxfll"))
    with pytest.raises(MeasurementError):
        capture.capture_top(TOP.replace("xpfd vdd vss ref_buf div wide fired_clear up dn fired pfd\n", ""))


def bench():
    """A capture bench with only what its deck writer reads."""
    made = capture.Capture.__new__(capture.Capture)
    made.step = 4.76e-12
    made.top_path = Path("capture_top.spice")
    return made


def test_deck_switches_the_pump_and_the_zone_at_capture():
    print("the zone narrows mid-cycle, the pump and the wide zone rise at capture, each pfd's reference starts at its shift")
    deck = bench().loop_deck(19, 16, 0.366, 12e-9, 120e-9, 19.2e-9, 19.2e-9,
                             shifts={"plus": -30e-12, "minus": 57e-12}, capture=20e-9).splitlines()
    pump = [line for line in deck if line.startswith("ven_pump ")]
    wide = [line for line in deck if line.startswith("vwide ")]
    assert pump == ["ven_pump en_pump_source 0 pwl(0 0 2.000000e-08 0 2.003000e-08 {vdd})"]
    narrow = 12e-9 + REFERENCE_PERIOD / 2
    assert wide == [f"vwide wide_source 0 pwl(0 {{vdd}} {narrow:.6e} {{vdd}} {narrow + 30e-12:.6e} 0 "
                    "2.000000e-08 0 2.003000e-08 {vdd})"]
    assert any(line.startswith("vref_plus ref_plus_source 0 pulse(0 {vdd} 1.197000e-08 ") for line in deck)
    assert any(line.startswith("vref_minus ref_minus_source 0 pulse(0 {vdd} 1.205700e-08 ") for line in deck)
    placed = [line for line in deck if line.startswith("xdut ")]
    assert len(placed) == 1 and placed[0].endswith(" fired ref_plus ref_minus fired_minus chobrel_capture")


def test_pre_run_deck_keeps_the_pump_off_and_the_zone_wide():
    deck = bench().loop_deck(19, 16, 0.366, loop.PRE_RUN_EDGE, loop.PRE_RUN_STOP, loop.PRE_RUN_STOP,
                             loop.PRE_RUN_STOP).splitlines()
    assert "ven_pump en_pump_source 0 0" in deck
    assert "vwide wide_source 0 {vdd}" in deck


def test_deck_refuses_a_capture_outside_the_run():
    with pytest.raises(MeasurementError):
        bench().loop_deck(19, 16, 0.366, 12e-9, 120e-9, 19.2e-9, 19.2e-9, capture=19e-9)
    with pytest.raises(MeasurementError):
        bench().loop_deck(19, 16, 0.366, 12e-9, 120e-9, 19.2e-9, 19.2e-9, capture=121e-9)
    with pytest.raises(MeasurementError):
        bench().loop_deck(19, 16, 0.366, 12e-9, 120e-9, 13e-9, 13e-9, capture=20e-9)
