"""Tests of the shared deck module's arithmetic."""

import pytest

from chobrel import MeasurementError, deck


def test_cold_corner_takes_the_shorter_step():
    print("50 steps a ring cycle at 25 and 125 C, the 3 ps step at -40 C")
    assert deck.max_step(25.0) == pytest.approx(deck.NOMINAL_RING_PERIOD / 50)
    assert deck.max_step(125.0) == pytest.approx(deck.NOMINAL_RING_PERIOD / 50)
    assert deck.max_step(-40.0) == pytest.approx(3e-12)
    assert deck.max_step(-40.0) < deck.max_step(25.0)


ACCOUNT = """Total analysis time (seconds) = 40.0
Transient analysis time = 30.0
"""


def test_cpu_split_follows_the_analysis_times():
    print("a run of 40 s with 30 s of transient gives 10 s to the operating point, and a log without times fails")
    assert deck.split_cpu(ACCOUNT, 80.0) == pytest.approx((20.0, 60.0))
    swapped = "Total analysis time (seconds) = 30.0\nTransient analysis time = 40.0\n"
    assert deck.split_cpu(swapped, 80.0) == pytest.approx((0.0, 80.0))
    with pytest.raises(MeasurementError):
        deck.split_cpu("Total analysis time (seconds) = 40.0\n", 80.0)
    with pytest.raises(MeasurementError):
        deck.split_cpu("Total analysis time (seconds) = 0\nTransient analysis time = 0\n", 80.0)


def test_iterations_come_from_the_log():
    print("total and transient iterations are read, and a log without them fails")
    log = "Total iterations = 14302\nTransient iterations = 13045\n"
    assert deck.iterations(log) == (14302, 13045)
    with pytest.raises(MeasurementError):
        deck.iterations("Total iterations = 14302\n")
    assert deck.iterations("Total iterations = 14302\n", transient=False) == (14302, 0)
    with pytest.raises(MeasurementError):
        deck.iterations("Transient iterations = 13045\n", transient=False)


LIBRARY = """
.subckt inverter a y vdd vss
N1 y a vdd vdd pmos_lvt l=20n nfin=1
N2 y a vss vss nmos_lvt l=20n nfin=1
R1 y vss 1k
.ends
.subckt pair a y vdd vss
X1 a mid vdd vss inverter
X2 mid y vdd vss
+ inverter
N3 mid vdd vss vss nmos_lvt l=20n nfin=1
.ends
"""


def test_device_count_goes_through_every_level():
    print("two inverters and one more device in pair, three pairs and an inverter at the top")
    body = "vdd vdd 0 0.7\nx1 a b vdd 0 pair\nx2 b c vdd 0 pair\nx3 c d vdd 0 pair\nx4 d e vdd 0 inverter\n.tran 1p 1n"
    assert deck.device_count(body, deck.subcircuits(LIBRARY)) == 3 * 5 + 2
    with pytest.raises(MeasurementError):
        deck.device_count("x1 a b vdd 0 missing_cell", deck.subcircuits(LIBRARY))


def test_window_frequency_uses_both_edges():
    print("4 GHz with a 40 % duty cycle reads 4 GHz from a 0.8 ns window, 2 GHz reads 2 GHz, and a window without a period of each edge gives none")
    import numpy as np
    period = 250e-12
    rises = np.arange(40) * period + 3e-12
    falls = rises + 0.4 * period
    assert deck.window_frequency(rises, falls, 1.0e-9, 1.8e-9) == pytest.approx(4e9)
    assert deck.window_frequency(2 * rises, 2 * falls, 1.0e-9, 2.6e-9) == pytest.approx(2e9)
    assert deck.window_frequency(rises, falls, 1.0e-9, 1.3e-9) is None
    assert deck.window_frequency(rises, falls, 1.0e-9, 1.45e-9) == pytest.approx(4e9)
    assert deck.window_frequency(rises, np.array([]), 1.0e-9, 3.0e-9) is None
