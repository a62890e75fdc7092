#!/usr/bin/env python3
"""Bring-up loop run with a placed first reference edge."""

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

# Keep BLAS on one thread, since its idle threads spin on the shared cores
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
import choose_blocks
import lock_check
from chobrel import MeasurementError, lock, rawfile, waveform

BENCH = pathlib.Path(__file__).resolve().parent
DECK = BENCH / "loop.sp"
OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"
REFERENCE = 300e6
# Gmin stepping warns of a singular matrix at the sampler's dummy switches and
# then solves, so only errors and aborts count as failures
FAILURES = re.compile(r"^[ \t]*(error|fatal)\b|aborted|timestep too small", re.I | re.M)


def write_placement(folder, ref_delay, divider_start, stop_time, max_step):
    """Write the run folder's placement.spice."""
    text = (
        "* Edge placement\n"
        f".param ref_delay={ref_delay:.6e} divider_start={divider_start:.6e}\n"
        f".param stop_time={stop_time:.6e} max_step={max_step:.6e}\n"
    )
    (folder / "placement.spice").write_text(text)


def run_ngspice(folder, name):
    """Run the deck in folder and return its vectors and CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(
        ["ngspice", "-b", "-r", f"{name}.raw", "-o", f"{name}.log", str(DECK)],
        cwd=folder, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT,
    )
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # Check the log, since an aborted run can still exit 0
    log = (folder / f"{name}.log").read_text(errors="replace")
    failure = FAILURES.search(log)
    if failure:
        line = log[log.rfind("\n", 0, failure.end()) + 1:].splitlines()[0]
        raise MeasurementError(f"{name}: ngspice reported: {line.strip()}")
    if result.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited with {result.returncode}")
    return rawfile.read(folder / f"{name}.raw"), cpu


def probe(folder, ref_delay, divider_start, max_step, vdd):
    """First sampling instant error, ring period, divided edge offset and CPU seconds."""
    write_placement(folder, ref_delay, divider_start, ref_delay + 1.5e-9, max_step)
    raw, cpu = run_ngspice(folder, "probe")

    # Ring period over the last 2 ns before the reference starts
    ring = lock_check.ring_crossings(raw)
    quiet = ring[(ring > ref_delay - 2e-9) & (ring < ref_delay)]
    if len(quiet) < 5:
        raise MeasurementError("too few ring crossings before the reference starts; raise --start")
    period = np.polyfit(np.arange(len(quiet)), quiet, 1)[0]

    # Error at the first sample, before any pump current reaches the ring
    sample = lock_check.sampling_instants(raw, vdd)[0]
    ring = ring[ring < sample + 0.2e-9]
    error = lock.edge_errors(ring, np.array([sample]), period)[0]

    # First divided edge against the first buffered reference edge
    reference = waveform.crossings(raw.time, raw["v(ref_buf)"], vdd / 2, "rise")[0]
    divided = waveform.crossings(raw.time, raw["v(div)"], vdd / 2, "rise")
    divided = divided[divided > divider_start]
    offset = divided[0] - reference if len(divided) else np.inf
    return error, period, offset, cpu


def place(folder, target, start, ratio, max_step, vdd, attempts=6):
    """Move the reference and divider enable until the first error is target."""
    ref_delay = start
    divider_start = start - (ratio - 0.5) / (ratio * REFERENCE)
    cpu = 0.0
    for attempt in range(1, attempts + 1):
        error, period, offset, seconds = probe(folder, ref_delay, divider_start, max_step, vdd)
        cpu += seconds
        offset_ppm = (1 / (period * ratio * REFERENCE) - 1) * 1e6
        print(f"run_loop: probe {attempt}: first error {error * 1e12:.3f} ps, "
              f"ring period {period * 1e12:.3f} ps ({round(offset_ppm):+d} ppm), "
              f"divided edge {offset * 1e12:.1f} ps from reference, {seconds:.1f} s of CPU")
        if abs(error - target) < 0.2e-12 and abs(offset) < period / 2 + 20e-12:
            if abs(offset_ppm) > 100:
                print("run_loop: warning: the ring is off frequency at --vlock, so the run starts "
                      "with a frequency error as well")
            return ref_delay, divider_start, cpu

        # Move the reference by the error and the divider by whole ring periods
        shift = error - target
        ref_delay += shift
        if np.isfinite(offset):
            divider_start += round((shift - offset) / period) * period
    raise MeasurementError(f"placement did not converge in {attempts} probes")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("transistor", nargs="*", help="blocks to run as transistors")
    parser.add_argument("--all", action="store_true", help="every block as transistors")
    parser.add_argument("--run-dir", help="run folder (default /tmp/chobrel/behavioural/STEP)")
    parser.add_argument("--netlists", default=str(choose_blocks.NETLISTS_FOLDER),
                        help="folder of the transistor netlists")
    parser.add_argument("--vlock", type=float, default=0.367, help="control voltage of the ring at 4.2 GHz")
    parser.add_argument("--band", type=int, default=19, help="band code of the ring")
    parser.add_argument("--error", type=float, default=20e-12, help="timing error at the first sample")
    parser.add_argument("--start", type=float, default=4e-9, help="first reference edge before placement")
    parser.add_argument("--cycles", type=int, default=112, help="reference cycles after the first edge")
    parser.add_argument("--max-step", type=float, default=1 / (14 * REFERENCE) / 50,
                        help="largest time step, 50 a ring cycle unless given")
    args = parser.parse_args()

    ratio, vdd = 14, 0.7
    transistor = list(choose_blocks.PORTS) if args.all else args.transistor
    step = "_".join(transistor) if transistor else "behavioural"
    if set(transistor) == set(choose_blocks.PORTS):
        step = "transistor"
    folder = pathlib.Path(args.run_dir or f"/tmp/chobrel/behavioural/{step}")
    folder.mkdir(parents=True, exist_ok=True)
    print(f"run_loop: step {step} in {folder}")

    # Write the run folder's settings and selection
    init = ["set num_threads=1", "set rndseed=1"]
    if transistor:
        init += ["set ng_nomodcheck", f"osdi {OSDI}"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    try:
        text = choose_blocks.selection_text(transistor, args.vlock, args.band, args.netlists)
    except (ValueError, FileNotFoundError) as error:
        sys.exit(f"run_loop: {error}")
    (folder / "select.spice").write_text(text)

    try:
        # Place the first reference edge
        ref_delay, divider_start, probe_cpu = place(folder, args.error, args.start, ratio, args.max_step, vdd)
        print(f"run_loop: ref_delay {ref_delay * 1e9:.6f} ns, divider_start {divider_start * 1e9:.6f} ns")

        # Run the loop
        stop_time = ref_delay + args.cycles / REFERENCE
        write_placement(folder, ref_delay, divider_start, stop_time, args.max_step)
        print(f"run_loop: running {stop_time * 1e9:.1f} ns")
        raw, cpu = run_ngspice(folder, "loop")
        if raw.time[-1] < stop_time * (1 - 1e-6):
            raise MeasurementError(f"the run stopped at {raw.time[-1] * 1e9:.3f} ns")
        print(f"run_loop: {cpu:.1f} s of CPU, {cpu / (stop_time * 1e9) * 1e3:.1f} ms per simulated ns")
        print(f"run_loop: {(cpu + probe_cpu) / 60:.2f} CPU minutes with the probes")

        # Judge the lock
        passed, _ = lock_check.check(folder / "loop.raw", ratio=ratio, vdd=vdd)
    except MeasurementError as error:
        sys.exit(f"run_loop: {error}")
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()
