"""Tests of the raw file reader."""

import re

import numpy as np
import pytest

from chobrel import MeasurementError, rawfile

AMPLITUDE = 0.3
OFFSET = 0.35
FREQUENCY = 4.2e9
RESISTANCE = 1e3
CAPACITANCE = 10e-15


def sine(time):
    return OFFSET + AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time)


def test_batch_file_holds_every_plot(raw_folder):
    plots = rawfile.read_all(raw_folder / "rc_batch.raw")
    names = [plot.plotname for plot in plots]
    assert sorted(names) == ["AC Analysis", "Operating Point", "Transient Analysis"]
    assert rawfile.read(raw_folder / "rc_batch.raw").plotname == names[-1]
    assert plots[0].title == "rc low-pass on a 4.2 ghz sine, written with -r"


def test_binary_transient_values(raw_folder):
    plot = rawfile.read(raw_folder / "rc_tran_binary.raw")
    assert plot.plotname == "Transient Analysis"
    assert plot.names == ["time", "v(in)", "v(out)", "i(vdd)"]
    assert plot.time[-1] == pytest.approx(2e-9)
    np.testing.assert_allclose(plot["v(in)"], sine(plot.time), rtol=0, atol=1e-12)
    np.testing.assert_allclose(plot["i(vdd)"], -0.7e-3, rtol=1e-12)


def test_ascii_matches_binary(raw_folder):
    ascii_plot = rawfile.read(raw_folder / "rc_tran_ascii.raw")
    binary_plot = rawfile.read(raw_folder / "rc_tran_binary.raw")
    assert ascii_plot.names == binary_plot.names
    for name in binary_plot.names:
        np.testing.assert_allclose(ascii_plot[name], binary_plot[name], rtol=1e-13, atol=1e-25)


@pytest.mark.parametrize("name", ["rc_ac_ascii.raw", "rc_ac_binary.raw"])
def test_complex_ac_values(raw_folder, name):
    plot = rawfile.read(raw_folder / name)
    frequency = plot["frequency"]
    assert frequency.dtype == np.float64
    assert frequency[0] == pytest.approx(1e6)
    expected = 1 / (1 + 2j * np.pi * frequency * RESISTANCE * CAPACITANCE)
    np.testing.assert_allclose(plot["v(out)"], expected, rtol=1e-9)


def test_variable_name_forms(raw_folder):
    plot = [p for p in rawfile.read_all(raw_folder / "rc_batch.raw")
            if p.plotname == "Transient Analysis"][0]
    assert plot["in"] is plot["v(in)"]
    assert plot["V(IN)"] is plot["v(in)"]
    assert plot["vdd#branch"] is plot["i(vdd)"]
    np.testing.assert_allclose(plot["vsig#branch"], plot["i(vsig)"])
    np.testing.assert_allclose(plot["vdd"], 0.7)
    with pytest.raises(MeasurementError, match="no variable"):
        plot["v(nowhere)"]


def test_time_of_ac_plot_raises(raw_folder):
    with pytest.raises(MeasurementError, match="not a transient"):
        rawfile.read(raw_folder / "rc_ac_binary.raw").time


# Make garbled copies

def cut_in_variables(data):
    return data[:data.index(b"Variables:") + 20]


def cut_before_variables(data):
    return data[:data.index(b"No. Points")]


def cut_in_data(data):
    return data[:-100]


def drop_bytes_in_first_plot(data):
    second = data.index(b"Title:", 1)
    return data[:second - 400] + data[second - 392:]


def point_count_plus_one(data):
    return re.sub(rb"No\. Points: *(\d+)", lambda m: b"No. Points: %d" % (int(m[1]) + 1), data, 1)


def point_count_minus_one(data):
    return re.sub(rb"No\. Points: *(\d+)", lambda m: b"No. Points: %d" % (int(m[1]) - 1), data, 1)


def variable_count_plus_one(data):
    return data.replace(b"No. Variables: 4", b"No. Variables: 5", 1)


def variable_count_minus_one(data):
    return data.replace(b"No. Variables: 4", b"No. Variables: 3", 1)


def no_variables_line(data):
    return data.replace(b"Variables:\n", b"", 1)


def flags_before_plotname(data):
    plotname = re.search(rb"Plotname: [^\n]*\n", data)[0]
    flags = re.search(rb"Flags: [^\n]*\n", data)[0]
    return data.replace(plotname + flags, flags + plotname, 1)


def empty(data):
    return b""


def ascii_word(data):
    return re.sub(rb"\n 7\t([^\n]*)\n\t[^\n]*\n", rb"\n 7\t\1\n\t0.35V\n", data, 1)


def ascii_nan(data):
    return re.sub(rb"\n 7\t([^\n]*)\n\t[^\n]*\n", rb"\n 7\t\1\n\tnan\n", data, 1)


def ascii_time_back(data):
    earlier = re.search(rb"\n 3\t([^\n]*)\n", data)[1]
    return re.sub(rb"\n 5\t[^\n]*\n", rb"\n 5\t" + earlier + rb"\n", data, 1)


def binary_offset(data, point, column):
    return data.index(b"Binary:\n") + len(b"Binary:\n") + 8 * (4 * point + column)


def binary_nan(data):
    start = binary_offset(data, 7, 1)
    return data[:start] + np.array([np.nan]).tobytes() + data[start + 8:]


def binary_time_back(data):
    start = binary_offset(data, 5, 0)
    earlier = data[binary_offset(data, 3, 0):binary_offset(data, 3, 0) + 8]
    return data[:start] + earlier + data[start + 8:]


GARBLED = [
    ("rc_tran_binary.raw", cut_in_variables, "ends inside the header"),
    ("rc_tran_ascii.raw", cut_before_variables, "ends inside the header"),
    ("rc_tran_binary.raw", cut_in_data, "binary data holds"),
    ("rc_tran_ascii.raw", cut_in_data, "file ends at point"),
    ("rc_batch.raw", drop_bytes_in_first_plot, "runs past"),
    ("rc_tran_binary.raw", point_count_plus_one, "binary data holds"),
    ("rc_tran_binary.raw", point_count_minus_one, "runs past"),
    ("rc_tran_ascii.raw", point_count_plus_one, "file ends at point"),
    ("rc_tran_ascii.raw", point_count_minus_one, "runs past"),
    ("rc_tran_binary.raw", variable_count_plus_one, "where variable 4"),
    ("rc_tran_ascii.raw", variable_count_minus_one, "follows the 3 variables"),
    ("rc_tran_binary.raw", no_variables_line, "header line"),
    ("rc_tran_ascii.raw", no_variables_line, "header line"),
    ("rc_tran_binary.raw", flags_before_plotname, "where 'plotname:' belongs"),
    ("rc_tran_binary.raw", empty, "empty"),
    ("rc_tran_ascii.raw", ascii_word, "not a number"),
    ("rc_tran_ascii.raw", ascii_nan, "non-finite"),
    ("rc_tran_ascii.raw", ascii_time_back, "time does not increase"),
    ("rc_tran_binary.raw", binary_nan, "non-finite"),
    ("rc_tran_binary.raw", binary_time_back, "time does not increase"),
]


@pytest.mark.parametrize("source, garble, message", GARBLED,
                         ids=[f"{garble.__name__}-{source}" for source, garble, _ in GARBLED])
def test_garbled_file_raises(raw_folder, tmp_path, source, garble, message):
    data = (raw_folder / source).read_bytes()
    garbled = garble(data)
    assert garbled != data or not data
    path = tmp_path / source
    path.write_bytes(garbled)
    with pytest.raises(MeasurementError, match=message):
        rawfile.read(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        rawfile.read(tmp_path / "absent.raw")
