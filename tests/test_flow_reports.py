"""Tests of the flow bench's report parsing."""

from pathlib import Path

import pytest

from chobrel import MeasurementError, flow_reports

CASES = Path(__file__).parent / "cases" / "flow"

VIOLATIONS = """violation type: Short
\tsrcs: net1043 net1051
\tbbox = ( 12.366, 20.16 ) - ( 12.438, 20.232 ) on Layer M2
violation type: EOL
\tsrcs: net77
\tbbox = ( 3.1, 8.64 ) - ( 3.172, 8.712 ) on Layer M3
violation type: Metal Spacing
\tsrcs: net12 _0932_
\tbbox = ( 30.06, 1.422 ) - ( 30.078, 1.44 ) on Layer M1
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 411.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {}.
"""


def timing(corner, setup, hold, unit="ps"):
    """A timing report in OpenSTA's words."""
    return (f"corner {corner}\n time 1{unit}\n capacitance 1fF\n"
            f"worst slack max {setup}\nworst slack min {hold}\n")


def test_slack_known_answer():
    print("slow and fast reports of a routed block, in ps")
    slow = flow_reports.worst_slacks((CASES / "timing_slow.log").read_text())
    fast = flow_reports.worst_slacks((CASES / "timing_fast.log").read_text())
    assert slow["setup"] == pytest.approx(-0.277026)
    assert slow["hold"] == pytest.approx(0.023902)
    assert fast["setup"] == pytest.approx(0.090557)
    assert fast["hold"] == pytest.approx(0.012676)


def test_slack_follows_the_time_unit():
    print("the same slack in ps and in ns")
    in_ps = flow_reports.worst_slacks(timing("slow", "-25.0", "12.5"))
    in_ns = flow_reports.worst_slacks(timing("slow", "-0.025", "0.0125", unit="ns"))
    assert in_ps == pytest.approx({"setup": -0.025, "hold": 0.0125})
    assert in_ns == pytest.approx(in_ps)


def test_worst_corner_in_both_orders():
    print("slow worse for setup, fast worse for hold, then the reverse")
    slow = {"setup": -0.040, "hold": 0.030}
    fast = {"setup": 0.120, "hold": 0.010}
    worst = flow_reports.worst_over_corners({"slow": slow, "fast": fast})
    assert worst == {"setup": (-0.040, "slow"), "hold": (0.010, "fast")}
    worst = flow_reports.worst_over_corners({"fast": slow, "slow": fast})
    assert worst == {"setup": (-0.040, "fast"), "hold": (0.010, "slow")}
    with pytest.raises(MeasurementError):
        flow_reports.worst_over_corners({})


@pytest.mark.parametrize("text", [
    "",
    timing("slow", "12.0", "3.0").replace("worst slack min 3.0\n", ""),
    timing("slow", "12.0", "3.0").replace(" time 1ps\n", ""),
    timing("slow", "12.0", "3.0") + "worst slack max 11.0\n",
    timing("slow", "INF", "3.0"),
    timing("slow", "1.2.0", "3.0"),
    timing("slow", "12.0", "3.0", unit="min"),
])
def test_slack_garbled_or_truncated_fails(text):
    print("a timing report without one clean figure of each kind")
    with pytest.raises(MeasurementError):
        flow_reports.worst_slacks(text)


def test_route_violations_known_answer():
    print("three violations, and a clean route")
    assert flow_reports.route_violations(VIOLATIONS, ROUTE_LOG.format(3)) == 3
    assert flow_reports.route_violations("", (CASES / "route_clean.log").read_text()) == 0


def test_route_violations_must_match_the_log():
    print("an empty or short report against a log that counts more")
    with pytest.raises(MeasurementError):
        flow_reports.route_violations("", ROUTE_LOG.format(3))
    with pytest.raises(MeasurementError):
        flow_reports.route_violations(VIOLATIONS, ROUTE_LOG.format(4))
    with pytest.raises(MeasurementError):
        flow_reports.route_violations(VIOLATIONS, "[INFO DRT-0194] Start detail routing.\n")


@pytest.mark.parametrize("text", [
    VIOLATIONS[: VIOLATIONS.rindex("\tbbox")],
    VIOLATIONS[:-1],
    VIOLATIONS.replace("violation type: EOL", "violation type:"),
    VIOLATIONS + "Segmentation fault\n",
])
def test_route_report_garbled_or_truncated_fails(text):
    print("a route report cut short or holding a stray line")
    with pytest.raises(MeasurementError):
        flow_reports.route_violations(text, ROUTE_LOG.format(3))


def test_cell_usage_known_answer():
    print("standard cells of the routed block, fill cells left out")
    count, area = flow_reports.cell_usage((CASES / "timing_slow.log").read_text())
    assert count == 9902 - 5681
    assert area == pytest.approx(1146.35 - 625.85)


def test_cell_usage_garbled_or_truncated_fails():
    print("a cell report without its total, with a lost row, or missing")
    text = (CASES / "timing_slow.log").read_text()
    with pytest.raises(MeasurementError):
        flow_reports.cell_usage(text[: text.index("  Total")])
    with pytest.raises(MeasurementError):
        flow_reports.cell_usage(text.replace("  Tie cell                                574      25.11\n", ""))
    with pytest.raises(MeasurementError):
        flow_reports.cell_usage(text[: text.index("Cell type report:")])
