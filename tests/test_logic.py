"""Tests of the logic bench's parsing, its reset test and the trim arithmetic in the RTL."""

import re
import shutil
import subprocess
from fractions import Fraction

import pytest

from chobrel import MeasurementError, counting, logic

RESULTS = """<testsuites><testsuite name="all">
<testcase name="lock_tt_12" classname="ctrl_cases"/>
<testcase name="sampler_gain_zero" classname="ctrl_cases"><failure message="lock was asserted"/></testcase>
<testcase name="reference_lost" classname="ctrl_cases"><error message="crash"/></testcase>
</testsuite></testsuites>
"""


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


def test_case_results(tmp_path):
    print("pass, failure and error in a results file")
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    found = logic.case_results(path, ["lock_tt_12", "sampler_gain_zero", "reference_lost"])
    assert found == {"lock_tt_12": True, "sampler_gain_zero": False, "reference_lost": False}


def test_case_results_missing_case_fails(tmp_path):
    print("a case that never ran")
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    with pytest.raises(MeasurementError):
        logic.case_results(path, ["lock_tt_12", "sampler_slip"])


def test_case_results_garbled_or_missing_file_fails(tmp_path):
    print("truncated and missing results files")
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[: len(RESULTS) // 2])
    with pytest.raises(MeasurementError):
        logic.case_results(path, ["lock_tt_12"])
    with pytest.raises(MeasurementError):
        logic.case_results(tmp_path / "none.xml", ["lock_tt_12"])


def test_expected_cases_found():
    print("cases named in the cocotb module")
    cases = logic.expected_cases()
    assert len(cases) >= 13
    for name in ("sampler_gain_zero", "sampler_slip", "search_failed_above", "low_in_band0",
                 "ratio_out_of_range", "reference_lost", "lock_ss_12", "lock_ff_16"):
        assert name in cases


def test_reset_count_parsing():
    print("reset test logs: complete, missing its count and cut short")
    good = "checked outputs\nreset_checks = 4\nreset_unknown_outputs = 3\n"
    assert logic.reset_unknown_outputs(good) == 3
    with pytest.raises(MeasurementError):
        logic.reset_unknown_outputs("reset_checks = 4\n")
    with pytest.raises(MeasurementError):
        logic.reset_unknown_outputs("reset_checks = 2\nreset_unknown_outputs = 0\n")
    with pytest.raises(MeasurementError):
        logic.reset_unknown_outputs("reset_checks = 4\nreset_unknown_outputs = x\n")


def test_reset_test_passes_on_the_rtl(tmp_path):
    need("iverilog")
    print("reset test on the RTL")
    assert logic.reset_unknown_outputs(logic.run_reset(tmp_path)) == 0


def test_reset_test_catches_a_register_without_reset(tmp_path):
    need("iverilog")
    print("reset test on a copy whose trim register has no reset value")
    rtl = tmp_path / "rtl"
    shutil.copytree(logic.RTL, rtl)
    sequencer = rtl / "chobrel_sequencer.sv"
    text = sequencer.read_text()
    assert text.count("            trim <= 5'd16;\n") == 1
    sequencer.write_text(text.replace("            trim <= 5'd16;\n", ""))
    assert logic.reset_unknown_outputs(logic.run_reset(tmp_path, rtl)) == 5


def test_trim_divider_follows_the_rule(tmp_path):
    need("iverilog")
    print("trim arithmetic in the RTL against the counting rule, three T0 values, N 12 to 16")
    image = tmp_path / "trim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(logic.RTL / "chobrel_trim_divider.sv"),
                    str(logic.TESTS / "trim_tb.sv")], check=True)
    log = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout
    assert "trim sweep done" in log
    rows = [tuple(map(int, row)) for row in re.findall(r"^trim (\d+) (\d+) (\d+) (\d+)$", log, re.M)]
    assert len(rows) == 3 * 5 * 301
    for t0_tenths, ratio, delta, trim in rows:
        if delta == 0:
            assert trim == 31
            continue
        expected = counting.trim_code(delta, ratio, float(Fraction(t0_tenths, 10)))
        assert trim == expected, f"T0 {t0_tenths / 10}, N {ratio}, delta {delta}: {trim} against {expected}"


def test_rtl_synthesises_with_every_flop_reset(tmp_path):
    need("yosys")
    print("yosys synthesis of chobrel_ctrl, and the reset of every flip-flop")
    files = " ".join(str(path) for path in logic.sources())
    script = f"read_slang {files} --top chobrel_ctrl; synth -top chobrel_ctrl; check -assert; stat"
    done = subprocess.run(["yosys", "-q", "-p", script, "-l", str(tmp_path / "yosys.log")],
                          capture_output=True, text=True)
    log = (tmp_path / "yosys.log").read_text()
    assert done.returncode == 0, done.stderr[-2000:]
    cells = dict((name, int(count)) for count, name in re.findall(r"^\s+(\d+)\s+(\$_\w+)\s*$", log, re.M))
    flops = {name: count for name, count in cells.items() if "DFF" in name}
    assert sum(flops.values()) > 300, f"too few flip-flops: {flops}"
    unreset = {name: count for name, count in flops.items() if not re.match(r"\$_DFFE?_[PN][PN][01]", name)}
    assert not unreset, f"flip-flops without an asynchronous reset: {unreset}"


def test_package_matches_the_counting_rules():
    print("cycle counts and the quiet windows in chobrel_pkg against chobrel.counting")
    text = (logic.RTL / logic.PACKAGE).read_text()
    found = {name: int(value) for name, value in
             re.findall(r"localparam (?:int|logic \[\d+:0\]) (\w+) = (?:\d+'d)?(\d+);", text)}
    expected = {name: getattr(counting, name) for name in (
        "LOCK_WINDOW_CYCLES", "LOCK_WINDOWS", "CONFIRM_WINDOWS", "PULL_IN_LIMIT_CYCLES", "CAPTURE_LIMIT_CYCLES",
        "SEARCH_CYCLES", "FINAL_CYCLES", "GAIN_CYCLES", "BAND_SETTLE_CYCLES")}
    expected["QUIET_WINDOWS_DEFAULT"] = counting.QUIET_WINDOWS
    expected["PRESET_SETTLE_CYCLES"] = counting.SETTLE_CYCLES
    expected["BIAS_CYCLES"] = counting.BIAS_STEP_CYCLES
    for name, value in expected.items():
        assert found.get(name) == value, f"{name} is {found.get(name)} in the RTL and {value} in the rules"


def test_listed_misses_are_counted_apart():
    print("a listed miss that fails is not a failure, any other failed case is")
    results = {"lock_tt_12": True, "sampler_slip": False, "sampler_gain_zero_tt_12": False,
               "sampler_gain_zero_ss_12": True}
    listed = {"sampler_gain_zero_tt_12": "known", "sampler_gain_zero_ss_12": "known"}
    assert logic.tally(results, listed) == (["sampler_slip"], ["sampler_gain_zero_tt_12"])
    assert logic.tally({"sampler_slip": False}, {}) == (["sampler_slip"], [])


def test_unknown_argument_fails(tmp_path, monkeypatch):
    print("an argument other than sweep stops the bench")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="unknown arguments"):
        logic.main(["sweeps"])


@pytest.mark.parametrize("arguments", [["sweep", "--quiet-windows"], ["sweep", "--quiet-windows", "0"],
                                       ["sweep", "--quiet-windows", "4"], ["sweep", "--quiet", "2"]])
def test_bad_sweep_options_fail(arguments):
    print(f"sweep options {' '.join(arguments)}")
    with pytest.raises(MeasurementError, match="unknown arguments"):
        logic.sweep_options(arguments)
    assert logic.sweep_options(["sweep"]) is None
    assert logic.sweep_options(["sweep", "--quiet-windows", "1"]) == 1
