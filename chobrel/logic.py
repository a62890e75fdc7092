"""Logic bench: chobrel_ctrl around the plant, and its reset test."""

import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from chobrel import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TESTS = ROOT / "tests" / "logic"
TOPLEVEL = "chobrel_ctrl"
TEST_MODULE = "ctrl_cases"
SWEEP_MODULE = "sweep_cases"
PACKAGE = "chobrel_pkg.sv"
QUIET_VARIABLE = "CHOBREL_QUIET_WINDOWS"

# Cases known to fail, with the reason. They are printed and counted apart from the failures.
LISTED_MISSES = {
    name: "with the sampler dead, the helper's residual error keeps the divided edge inside the wide "
          "zone through capture and confirmation, so lock is asserted (R4 stays open)"
    for name in ("sampler_gain_zero_tt_12", "sampler_gain_zero_ss_12", "sampler_gain_zero_ff_14")
}


def say(text):
    print(f"[logic] {text}", flush=True)


def sources(rtl=RTL):
    """The RTL files with the package first."""
    files = sorted(rtl.glob("*.sv"))
    if not any(path.name == PACKAGE for path in files):
        raise MeasurementError(f"no {PACKAGE} in {rtl}")
    return sorted(files, key=lambda path: path.name != PACKAGE)


def expected_cases(module=TESTS / f"{TEST_MODULE}.py"):
    """Names of the cocotb tests in the test module."""
    text = module.read_text()
    return re.findall(r"^@cocotb\.test\(\)\s*\nasync def (\w+)", text, re.M)


def case_results(results_xml, expected):
    """Pass or fail of each expected case from cocotb's results file.

    A case missing from the file, or a file that cannot be read, is an error,
    because the simulation then stopped before it ran.
    """
    try:
        tree = ElementTree.parse(results_xml)
    except (OSError, ElementTree.ParseError) as error:
        raise MeasurementError(f"cannot read cocotb results {results_xml}: {error}") from None
    found = {}
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        found[case.get("name")] = not failed
    missing = [name for name in expected if name not in found]
    if missing:
        raise MeasurementError(f"cocotb results lack {', '.join(missing)}")
    return {name: found[name] for name in expected}


def tally(results, listed=LISTED_MISSES):
    """Failures outside the listed misses, and the listed misses that failed."""
    failures = [name for name, passed in results.items() if not passed and name not in listed]
    misses = [name for name, passed in results.items() if not passed and name in listed]
    return failures, misses


def reset_unknown_outputs(log_text):
    """The reset test's count of unknown output bits."""
    found = re.findall(r"^reset_unknown_outputs = (\d+)\s*$", log_text, re.M)
    checks = re.findall(r"^reset_checks = (\d+)\s*$", log_text, re.M)
    if len(found) != 1 or len(checks) != 1 or int(checks[0]) < 4:
        raise MeasurementError("the reset test did not finish its checks")
    return int(found[0])


def run_cases(folder, rtl=RTL, module=TEST_MODULE, environment=None, tests=TESTS):
    """Build the logic for cocotb, run every case of a test module in tests and return their results."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "cocotb"
    runner.build(sources=sources(rtl), hdl_toplevel=TOPLEVEL, build_args=["-g2012"], build_dir=build,
                 always=True)
    results = build / "results.xml"
    results.unlink(missing_ok=True)

    # Keep the plant's linear algebra on one thread, as every simulation here runs on one core
    for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ[name] = "1"

    # The runner hands its own sys.path to the simulator as PYTHONPATH
    for path in (str(ROOT), str(TESTS), str(tests)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner.test(test_module=module, hdl_toplevel=TOPLEVEL, build_dir=build, test_dir=build,
                results_xml=str(results), seed=1, extra_env=environment or {})
    return case_results(results, expected_cases(tests / f"{module}.py"))


def print_cases(results, listed):
    """One line for each case, with the reason of a listed miss."""
    for name, passed in results.items():
        note = ""
        if name in listed:
            note = f" (listed miss: {listed[name]})" if not passed else " (listed miss, now passes)"
        print(f"case {name}: {'pass' if passed else 'fail'}{note}")


def run_reset(folder, rtl=RTL):
    """Compile and run the reset test in Icarus and return its log."""
    image = folder / "reset.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources(rtl)),
                               str(TESTS / "reset_tb.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasurementError(f"iverilog failed on the reset test:\n{compiled.stderr}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "reset.log").write_text(log)
    if done.returncode != 0:
        raise MeasurementError(f"vvp exited {done.returncode} on the reset test")
    return log


def sweep(folder, quiet_windows=None):
    """Run the lock sweep of a dead and a working sampler over corners, ratios and lock points.

    quiet_windows, when given, is written to CONTROL in place of its reset value.
    """
    environment = {}
    if quiet_windows is None:
        say("lock sweep in cocotb around the plant")
    else:
        say(f"lock sweep in cocotb around the plant, quiet windows {quiet_windows}")
        environment[QUIET_VARIABLE] = str(quiet_windows)
    run_cases(folder, module=SWEEP_MODULE, environment=environment)

    # Every generated run must have finished, not only the summary
    tree = ElementTree.parse(folder / "cocotb" / "results.xml")
    names = [case.get("name") for case in tree.iter("testcase")]
    failed = [case.get("name") for case in tree.iter("testcase")
              if case.find("failure") is not None or case.find("error") is not None]
    if failed or len(names) < 2:
        raise MeasurementError(f"sweep runs stopped: {', '.join(failed) or 'no runs'}")


def sweep_options(arguments):
    """The quiet windows of `sweep [--quiet-windows N]`, or None for the reset value."""
    if arguments == ["sweep"]:
        return None
    if len(arguments) == 3 and arguments[:2] == ["sweep", "--quiet-windows"] and arguments[2] in ("1", "2", "3"):
        return int(arguments[2])
    raise MeasurementError(f"unknown arguments {' '.join(arguments)}, "
                           "only sweep and sweep --quiet-windows 1 to 3 are known")


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if arguments:
        sweep(folder / "sweep", sweep_options(arguments))
        return

    # Reset test
    say("reset test in Icarus")
    log = run_reset(folder)
    for line in log.splitlines():
        if line.startswith("unknown output"):
            say(line)
    unknown = reset_unknown_outputs(log)

    # Cases around the plant
    say("cases in cocotb around the plant")
    results = run_cases(folder)
    failures, misses = tally(results)
    print_cases(results, LISTED_MISSES)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cases = {len(results)}")
    print(f"listed_misses = {len(misses)}")
    print(f"failures = {len(failures)}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
