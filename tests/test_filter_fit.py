"""Tests of the loop filter fit."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from chobrel import MeasurementError, filter_fit, rawfile

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(4, 10, 61)
NETWORK = (6.4e3, 18.6e-12, 1.44e-12)


def test_fit_recovers_network():
    print("fitting the plan's R, C1 and C2 from their own impedance")
    found = filter_fit.fit(FREQUENCY, filter_fit.impedance(*NETWORK, FREQUENCY))
    assert found.r_ohm == pytest.approx(NETWORK[0], rel=1e-6)
    assert found.c1_farad == pytest.approx(NETWORK[1], rel=1e-6)
    assert found.c2_farad == pytest.approx(NETWORK[2], rel=1e-6)
    assert found.misfit < 1e-6


def test_fit_sees_low_resistor():
    print("fitting a resistor ten times low and C1 and C2 swapped in size")
    network = (640.0, 1.44e-12, 18.6e-12 / 10)
    found = filter_fit.fit(FREQUENCY, filter_fit.impedance(*network, FREQUENCY))
    assert found.r_ohm == pytest.approx(640.0, rel=1e-4)
    assert found.c1_farad == pytest.approx(1.44e-12, rel=1e-4)
    assert found.c2_farad == pytest.approx(1.86e-12, rel=1e-4)


def test_fit_tells_double_values():
    print("checking that doubled parts do not fit as the originals")
    for index in range(3):
        network = list(NETWORK)
        network[index] *= 2
        found = filter_fit.fit(FREQUENCY, filter_fit.impedance(*network, FREQUENCY))
        values = (found.r_ohm, found.c1_farad, found.c2_farad)
        assert values[index] == pytest.approx(2 * NETWORK[index], rel=1e-4)


def test_fit_tolerates_small_parasitics():
    print("fitting with 1 GOhm across the network")
    parallel = 1 / (1 / filter_fit.impedance(*NETWORK, FREQUENCY) + 1e-9)
    found = filter_fit.fit(FREQUENCY, parallel)
    assert found.r_ohm == pytest.approx(NETWORK[0], rel=0.01)
    assert found.c1_farad == pytest.approx(NETWORK[1], rel=0.01)


def test_fit_refuses_another_network():
    print("refusing a plain RC, which is no R-C1-C2 network")
    resistor_capacitor = 1 / (1 / 6.4e3 + 2j * np.pi * FREQUENCY * 20e-12)
    with pytest.raises(MeasurementError):
        filter_fit.fit(FREQUENCY, resistor_capacitor)


@pytest.mark.parametrize("case", ["short", "nan", "shape", "order", "narrow", "zero", "complex"])
def test_fit_refuses_bad_input(case):
    print(f"refusing a {case} sweep")
    frequency = FREQUENCY.copy()
    values = filter_fit.impedance(*NETWORK, FREQUENCY)
    if case == "short":
        frequency, values = frequency[:4], values[:4]
    elif case == "nan":
        values[10] = np.nan
    elif case == "shape":
        values = values[:-1]
    elif case == "order":
        frequency = frequency[::-1]
    elif case == "narrow":
        frequency = np.linspace(1e6, 2e6, 61)
    elif case == "zero":
        values[5] = 0
    elif case == "complex":
        frequency = frequency + 1j
    with pytest.raises(MeasurementError):
        filter_fit.fit(frequency, values)


@pytest.fixture(scope="module")
def network_raw(tmp_path_factory):
    """An .ac run of an ideal R-C1-C2 network in ngspice."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the network cannot be run")
    folder = tmp_path_factory.mktemp("filter")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print("running ngspice on filter_network.sp")
    done = subprocess.run(["ngspice", "-b", "-r", "filter_network.raw", str(CASES / "filter_network.sp")],
                          cwd=folder, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    if done.returncode != 0 or "error" in log.lower() or not (folder / "filter_network.raw").is_file():
        pytest.fail(f"ngspice failed on filter_network.sp:\n{log}")
    return folder / "filter_network.raw"


def test_fit_from_ngspice(network_raw):
    print("fitting the network from ngspice's raw file")
    raw = rawfile.read(network_raw)
    found = filter_fit.fit(raw["frequency"], raw["v(vctrl)"])
    assert found.r_ohm == pytest.approx(5.0e3, rel=1e-3)
    assert found.c1_farad == pytest.approx(20e-12, rel=1e-3)
    assert found.c2_farad == pytest.approx(2e-12, rel=1e-3)


def test_truncated_raw_fails(network_raw, tmp_path):
    print("refusing a truncated raw file")
    data = network_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:len(data) - 100])
    with pytest.raises(MeasurementError):
        raw = rawfile.read(cut)
        filter_fit.fit(raw["frequency"], raw["v(vctrl)"])


def test_garbled_raw_fails(network_raw, tmp_path):
    print("refusing a raw file with a garbled header")
    data = network_raw.read_bytes().replace(b"No. Points:", b"No. Pints:", 1)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data)
    with pytest.raises(MeasurementError):
        rawfile.read(garbled)
