"""Tests of the phase noise plot's reader."""

import numpy as np
import pytest

from chobrel import MeasurementError, plot_noise
from chobrel.noise import SOURCES


def write_curves(path, header="# N = 12, ff; offset (Hz), curves", rows=20, columns=None):
    offsets = np.logspace(3, 9, rows)
    values = np.column_stack([offsets] + [-100 - index - np.log10(offsets)
                                          for index in range((columns or len(SOURCES) + 3) - 1)])
    np.savetxt(path, values, header=header.lstrip("# "))
    return path


def test_read_curves_gives_ratio_corner_and_every_source(tmp_path):
    print("a phase noise file with every source")
    ratio, corner, curves = plot_noise.read_curves(write_curves(tmp_path / "phase_noise.txt"))
    assert (ratio, corner) == (12, "ff")
    assert curves.shape == (20, len(SOURCES) + 3)


@pytest.mark.parametrize("arguments, message", [
    ({"header": "# ff; offset"}, "ratio and corner"),
    ({"columns": len(SOURCES) + 2}, "columns"),
    ({"rows": 5}, "columns"),
])
def test_read_curves_refuses_garbled_files(tmp_path, arguments, message):
    with pytest.raises(MeasurementError, match=message):
        plot_noise.read_curves(write_curves(tmp_path / "phase_noise.txt", **arguments))


def test_read_curves_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        plot_noise.read_curves(tmp_path / "phase_noise.txt")
