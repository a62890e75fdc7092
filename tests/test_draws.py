"""Tests of the threshold mismatch draws."""

import math
import re

import numpy as np
import pytest

from chobrel import MeasurementError, draws

LIBRARY = """
.subckt inverter vdd vss a y
N1 y a vdd vdd pmos_lvt l=20n nfin=1
N2 y a vss vss nmos_lvt l=20n nfin=1
C1 y vss 1f
.ends
.subckt pair vdd vss a y
X1 vdd vss a mid inverter
X2 vdd vss mid y
+ inverter
N3 mid vdd vss vss nmos_lvt l=40n nfin=4 $x=0.1 $y=0.2
.ends pair
.subckt wires a b
R1 a b 10
.ends
"""

TOP = ["vdd vdd 0 0.7",
       "xfirst vdd 0 in middle pair",
       "xsecond vdd 0 middle out pair",
       "xload out 0 wires"]


def test_sigma_of_one_fin_at_20_nm():
    print("one fin at 20 nm gives 32.0 mV, four fins half of it, twice the length 1/sqrt(2) of it")
    assert draws.sigma(1, 20e-9) == pytest.approx(0.03196, abs=2e-5)
    assert draws.sigma(4, 20e-9) == pytest.approx(draws.sigma(1, 20e-9) / 2)
    assert draws.sigma(1, 40e-9) == pytest.approx(draws.sigma(1, 20e-9) / math.sqrt(2))
    with pytest.raises(MeasurementError):
        draws.sigma(0, 20e-9)


def test_spice_numbers():
    print("suffixes and exponents read as SPICE reads them, and words fail")
    assert draws.spice_number("20n") == pytest.approx(20e-9)
    assert draws.spice_number("2e-08") == pytest.approx(20e-9)
    assert draws.spice_number("1.5MEG") == pytest.approx(1.5e6)
    assert draws.spice_number("3") == 3.0
    for text in ("twenty", "{l}", "20nm2"):
        with pytest.raises(MeasurementError):
            draws.spice_number(text)


def test_every_instance_gets_its_own_copy_and_draws():
    print("two pairs of two inverters give six copies, five draws each pair, and the resistor-only cell stays shared")
    copies, lines, drawn = draws.expand(LIBRARY, TOP, np.random.default_rng(1))
    names = re.findall(r"(?m)^\.subckt (\S+)", copies)
    assert sorted(names) == sorted(["pair__xfirst", "inverter__xfirst_X1", "inverter__xfirst_X2",
                                    "pair__xsecond", "inverter__xsecond_X1", "inverter__xsecond_X2"])
    assert lines[1].split()[-1] == "pair__xfirst"
    assert lines[2].split()[-1] == "pair__xsecond"
    assert lines[3] == TOP[3]
    assert len(drawn) == 10
    assert len({draw.path for draw in drawn}) == 10
    assert "xsecond.X2.N1" in {draw.path for draw in drawn}

    # Every device line carries its own draw, the comment is gone and the values differ
    devices = [line for line in copies.splitlines() if line.startswith("N")]
    assert len(devices) == 10
    assert all(line.count("delvtrand=") == 1 and "$" not in line for line in devices)
    values = [draw.value for draw in drawn]
    assert len(set(values)) == len(values)


def test_draws_follow_the_seed_and_the_sigma():
    print("the same seed draws the same values, another seed others, and each draw uses its device's sigma")
    first = draws.expand(LIBRARY, TOP, np.random.default_rng(3))[2]
    again = draws.expand(LIBRARY, TOP, np.random.default_rng(3))[2]
    other = draws.expand(LIBRARY, TOP, np.random.default_rng(4))[2]
    assert [draw.value for draw in first] == [draw.value for draw in again]
    assert [draw.value for draw in first] != [draw.value for draw in other]
    by_path = {draw.path: draw for draw in first}
    assert by_path["xfirst.X1.N2"].sigma == pytest.approx(draws.sigma(1, 20e-9))
    assert by_path["xfirst.N3"].sigma == pytest.approx(draws.sigma(4, 40e-9))
    assert by_path["xfirst.N3"].nfin == 4


def test_spread_of_many_draws():
    print("2000 inverters' draws have a spread within 5 % of sigma and a mean near zero")
    top = [f"x{index} vdd 0 a{index} y{index} inverter" for index in range(1000)]
    drawn = draws.expand(LIBRARY, top, np.random.default_rng(7))[2]
    values = np.array([draw.value for draw in drawn])
    assert len(values) == 2000
    assert np.std(values) == pytest.approx(draws.sigma(1, 20e-9), rel=0.05)
    assert abs(np.mean(values)) < 3 * draws.sigma(1, 20e-9) / math.sqrt(len(values))


def test_garbled_netlists_fail():
    print("a device without nfin, an unknown model, an unknown cell, a second delvtrand and a lost .ends all fail")
    cases = [
        ".subckt cell a\nN1 a a 0 0 nmos_lvt l=20n\n.ends\n",
        ".subckt cell a\nN1 a a 0 0 resistor_model l=20n nfin=1\n.ends\n",
        ".subckt cell a\nX1 a nothing\nN1 a a 0 0 nmos_lvt l=20n nfin=1\n.ends\n",
        ".subckt cell a\nN1 a a 0 0 nmos_lvt l=20n nfin=1 delvtrand=0.01\n.ends\n",
        ".subckt cell a\nN1 a a 0 0 nmos_lvt l=20n nfin=1\n",
        ".subckt cell a\nN1 a a 0 0 nmos_lvt l=20n nfin=1.5\n.ends\n",
    ]
    for library in cases:
        with pytest.raises(MeasurementError):
            draws.expand(library, ["x1 a cell"], np.random.default_rng(1))
    with pytest.raises(MeasurementError):
        draws.expand(LIBRARY, ["x1 a b 0 wires"], np.random.default_rng(1))
    with pytest.raises(MeasurementError):
        draws.expand(LIBRARY, ["x1 vdd 0 a y missing_cell"], np.random.default_rng(1))
    with pytest.raises(MeasurementError):
        draws.expand("+ N1 a a 0 0 nmos_lvt l=20n nfin=1\n", ["x1 a cell"], np.random.default_rng(1))
