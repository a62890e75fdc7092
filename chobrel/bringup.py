"""Bring-up library cases: the C library on chobrel_ctrl around the plant."""

import os
import resource
import sys
import time
from pathlib import Path

from chobrel import MeasurementError, logic, ramps

ROOT = Path(__file__).resolve().parent.parent
TESTS = ROOT / "tests" / "bringup"
TEST_MODULE = "library_cases"
LIBRARY = ROOT / "build" / "bringup" / "libchobrel_bringup.so"
FIGURES = ROOT / "tests" / "cases" / "bringup" / "osc_figures.json"

# Cases known to fail, with the reason. They are printed and counted apart from the failures.
LISTED_MISSES = {}


def say(text):
    print(f"[bringup] {text}", flush=True)


def report_ramps(path=FIGURES):
    """Print the ramp sizing from the osc bench's figures."""
    source, corners = ramps.load(path)
    sized = ramps.size(corners)
    say(f"ramps from the {source}")
    for corner in corners:
        say(f"  {corner.name}: drift {corner.drift_ppm_per_c:g} ppm/C, smallest band tuning "
            f"{corner.tuning_min_pct:g} %, landings {corner.vctrl_lock_min_pct:g} to {corner.vctrl_lock_max_pct:g} %, "
            f"{100 * corner.range_per_c:.4f} % of the control range per C")
    say(f"  worst landings {100 * sized.lowest_landing:.2f} % and {100 * sized.highest_landing:.2f} %, "
        f"margin to the nearer edge {100 * sized.margin:.2f} %")
    say(f"  absorbed ramp: {100 * sized.absorbed_share:.2f} % of the control range, "
        f"{sized.absorbed_c:.1f} C at {sized.steepest.name}")
    say(f"  steep ramp: {100 * sized.steep_share:.0f} % of the control range, {sized.steep_c:.0f} C at "
        f"{sized.gentlest.name} and {sized.steepest.span_c(sized.steep_share):.0f} C at {sized.steepest.name}")
    if not sized.steep_fits_span:
        say(f"  the steep ramp needs more than the {ramps.TEMPERATURE_SPAN_C:.0f} C from -40 to 125 C at the "
            "measured drift, so it is applied as the equivalent frequency drift")


def run_cases(folder, library=LIBRARY):
    """Build the logic for cocotb, run the library's cases and return their results."""
    if not library.is_file():
        raise MeasurementError(f"no bring-up library at {library}; build it with make library")
    return logic.run_cases(folder, module=TEST_MODULE, tests=TESTS)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bringup")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    report_ramps()

    say("library cases in cocotb around the plant")
    began = time.process_time()
    results = run_cases(folder)
    failures, misses = logic.tally(results, LISTED_MISSES)
    logic.print_cases(results, LISTED_MISSES)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime + time.process_time() - began
    print(f"cases = {len(results)}")
    print(f"listed_misses = {len(misses)}")
    print(f"failures = {len(failures)}")
    print(f"cpu_minutes = {cpu / 60:.2f}")
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"bring-up cases failed: {error}", file=sys.stderr)
        sys.exit(1)
