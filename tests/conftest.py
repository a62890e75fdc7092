"""Shared fixtures for the measurement tests."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"

# Decks, their ngspice options and the files they must write
RUNS = [
    ("rc_batch.sp", ["-r", "rc_batch.raw"], ["rc_batch.raw"]),
    ("rc_control.sp", [], ["rc_tran_ascii.raw", "rc_tran_binary.raw",
                           "rc_ac_ascii.raw", "rc_ac_binary.raw"]),
]


@pytest.fixture(scope="session")
def raw_folder(tmp_path_factory):
    """Run the RC decks in ngspice once and return the folder of raw files."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the raw files cannot be made")

    folder = tmp_path_factory.mktemp("ngspice")
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    for deck, options, outputs in RUNS:
        print(f"running ngspice on {deck}")
        command = ["ngspice", "-b", *options, str(CASES / deck)]
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60)
        log = done.stdout + done.stderr
        if done.returncode != 0 or "error" in log.lower():
            pytest.fail(f"ngspice failed on {deck}:\n{log}")
        for name in outputs:
            if not (folder / name).is_file():
                pytest.fail(f"ngspice wrote no {name} from {deck}")
    return folder


@pytest.fixture
def time_grid():
    """Return a maker of non-uniform time grids like a transient run's."""
    def make(stop, step=1e-12, seed=1):
        steps = step * np.random.default_rng(seed).uniform(0.5, 1.5, int(1.2 * stop / step) + 10)
        time = np.concatenate(([0.0], np.cumsum(steps)))
        return time[:np.searchsorted(time, stop) + 1]
    return make
