"""Tests of the .noise reader."""

import math

import numpy as np
import pytest

from chobrel import MeasurementError, device_noise

DEVICES = ["n.xvco.xstage1.n1", "n.xvco.xstage1.n2"]
FREQUENCY = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9])


def write_sweeps(path, sweeps, devices=DEVICES):
    """ASCII raw file of noise sweeps, as ngspice's write with appendwrite leaves it.

    Each sweep is (white A^2/Hz, flicker coefficients A^2 per device, exponent of f).
    """
    names = ["frequency", device_noise.TOTAL] + [device_noise.flicker_vector(device) for device in devices]
    text = []
    for white, coefficients, exponent in sweeps:
        flicker = np.array([coefficient / FREQUENCY ** exponent for coefficient in coefficients])
        total = white + flicker.sum(axis=0)
        text += sweep_lines(names, [FREQUENCY, np.sqrt(total), *np.sqrt(flicker)])
    path.write_text("\n".join(text) + "\n")
    return path


def sweep_lines(names, columns):
    """One noise sweep in ngspice's ASCII raw format."""
    text = ["Title: noise test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    text += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    text.append("Values:")
    for point in range(len(columns[0])):
        text.append(f" {point}\t{columns[0][point]:.12e}")
        text += [f"\t{column[point]:.12e}" for column in columns[1:]]
        text.append("")
    return text


def test_split_recovers_white_and_flicker(tmp_path):
    print("two sweeps with known white and flicker parts")
    path = write_sweeps(tmp_path / "sweeps.raw", [(4e-22, [3e-17, 1e-18], 1), (1e-22, [5e-18, 2e-17], 1)])
    plots = device_noise.sweeps(path, 2)
    white, flicker = device_noise.split(plots[0], DEVICES, 1e9, 1e4)
    assert white == pytest.approx(4e-22, rel=1e-6)
    assert flicker == pytest.approx([3e-17, 1e-18], rel=1e-6)
    white, flicker = device_noise.split(plots[1], DEVICES, 1e9, 1e4)
    assert white == pytest.approx(1e-22, rel=1e-6)
    assert flicker == pytest.approx([5e-18, 2e-17], rel=1e-6)


def test_split_refuses_a_slope_other_than_one_over_f(tmp_path):
    path = write_sweeps(tmp_path / "steep.raw", [(4e-22, [3e-17, 1e-18], 1.5)])
    with pytest.raises(MeasurementError, match="1/f"):
        device_noise.split(device_noise.sweeps(path, 1)[0], DEVICES, 1e9, 1e4)


def test_split_refuses_a_missing_device_or_frequency(tmp_path):
    path = write_sweeps(tmp_path / "sweeps.raw", [(4e-22, [3e-17, 1e-18], 1)])
    plot = device_noise.sweeps(path, 1)[0]
    with pytest.raises(MeasurementError, match="no variable"):
        device_noise.split(plot, DEVICES + ["n.xvco.xstage1.n3"], 1e9, 1e4)
    with pytest.raises(MeasurementError, match="no point"):
        device_noise.split(plot, DEVICES, 3e9, 1e4)


def test_sweeps_refuses_a_wrong_count_or_garbled_file(tmp_path):
    path = write_sweeps(tmp_path / "sweeps.raw", [(4e-22, [3e-17, 1e-18], 1)] * 3)
    with pytest.raises(MeasurementError, match="3 noise sweeps"):
        device_noise.sweeps(path, 4)
    text = path.read_text().splitlines()
    (tmp_path / "cut.raw").write_text("\n".join(text[:len(text) - 12]) + "\n")
    with pytest.raises(MeasurementError):
        device_noise.sweeps(tmp_path / "cut.raw", 3)
    (tmp_path / "nan.raw").write_text(path.read_text().replace("4.000000000000e-22", "nan", 1)
                                      .replace(f"{math.sqrt(4e-22 + 3e-17 / 1e9 + 1e-18 / 1e9):.12e}", "nan"))
    with pytest.raises(MeasurementError):
        device_noise.sweeps(tmp_path / "nan.raw", 3)
    with pytest.raises(MeasurementError, match="cannot read"):
        device_noise.sweeps(tmp_path / "missing.raw", 1)


def test_interpolate_on_log_axes():
    assert device_noise.interpolate([1e3, 1e5], [1e-12, 1e-16], [1e4]) == pytest.approx([1e-14])
    assert device_noise.interpolate([1e3, 1e5], [1e-12, 1e-16], [1e2, 1e6]) == pytest.approx([1e-12, 1e-16])
    with pytest.raises(MeasurementError):
        device_noise.interpolate([1e3, 1e5], [1e-12, 0.0], [1e4])


def write_parts(path, parts, extra=0.0):
    """One noise sweep whose output is the devices' densities plus extra, each written as onoise_DEVICE."""
    names = ["frequency", device_noise.TOTAL] + [f"onoise_{device}" for device in DEVICES]
    total = sum(parts) + extra
    text = sweep_lines(names, [FREQUENCY, np.sqrt(total), *np.sqrt(parts)])
    path.write_text("\n".join(text) + "\n")
    return path


def test_shares_of_two_devices(tmp_path):
    print("a flicker device and a white one share the output")
    parts = [1e-10 / FREQUENCY, np.full(FREQUENCY.shape, 3e-18)]
    plots = device_noise.sweeps(write_parts(tmp_path / "parts.raw", parts, extra=1e-18), 1)
    found = device_noise.shares(plots, DEVICES)
    assert found.shape == (1, 2, len(FREQUENCY))
    total = parts[0] + parts[1] + 1e-18
    assert found[0, 0] == pytest.approx(parts[0] / total, rel=1e-6)
    assert found[0, 1] == pytest.approx(parts[1] / total, rel=1e-6)
    assert found[0, 0, 0] > found[0, 1, 0] and found[0, 0, -1] < found[0, 1, -1]


def test_shares_refuse_parts_over_the_total(tmp_path):
    parts = [np.full(FREQUENCY.shape, 2e-18), np.full(FREQUENCY.shape, 2e-18)]
    path = write_parts(tmp_path / "parts.raw", parts)
    path.write_text(path.read_text().replace(f"{math.sqrt(4e-18):.12e}", f"{math.sqrt(2e-18):.12e}"))
    with pytest.raises(MeasurementError, match="more than"):
        device_noise.shares(device_noise.sweeps(path, 1), DEVICES)


def test_interpolate_share():
    assert device_noise.interpolate_share([1e3, 1e5], [0.2, 0.6], [1e4, 1e2, 1e6]) == pytest.approx([0.4, 0.2, 0.6])
    with pytest.raises(MeasurementError):
        device_noise.interpolate_share([1e3, 1e5], [0.2, 1.5], [1e4])
    with pytest.raises(MeasurementError):
        device_noise.interpolate_share([1e5, 1e3], [0.2, 0.6], [1e4])
