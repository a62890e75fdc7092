"""Tests of the lock plot's reading of edge errors."""

import numpy as np
import pytest

from chobrel import MeasurementError, plot_lock

HEADER = "main_run: sampling instant (s), timing error (s), model's timing error (s), ring late positive"


def write(path, rows, header=HEADER):
    np.savetxt(path, rows, header=header)
    return path


def test_read_errors_returns_the_run_and_three_columns(tmp_path):
    print("a file from the whole-deck run reads back with its run name")
    rows = np.column_stack([np.arange(5) * 3.3e-9, np.linspace(20e-12, 0, 5), np.linspace(19e-12, 0, 5)])
    run, edges = plot_lock.read_errors(write(tmp_path / "edge_errors.txt", rows))
    assert run == "main_run"
    assert edges[0, 1] == pytest.approx(20e-12) and edges[0, 2] == pytest.approx(19e-12)


def test_read_errors_fails_on_a_file_without_the_model(tmp_path):
    rows = np.column_stack([np.arange(5) * 3.3e-9, np.linspace(20e-12, 0, 5)])
    with pytest.raises(MeasurementError):
        plot_lock.read_errors(write(tmp_path / "edge_errors.txt", rows))


def test_read_errors_fails_on_an_unnamed_or_garbled_file(tmp_path):
    rows = np.column_stack([np.arange(5) * 3.3e-9, np.zeros(5), np.zeros(5)])
    with pytest.raises(MeasurementError):
        plot_lock.read_errors(write(tmp_path / "edge_errors.txt", rows, header="timing errors"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(f"# {HEADER}\n1 2 3\n4 five 6\n")
    with pytest.raises(MeasurementError):
        plot_lock.read_errors(garbled)
    with pytest.raises(MeasurementError):
        plot_lock.read_errors(tmp_path / "missing.txt")
