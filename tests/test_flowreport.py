"""Report reading of the flow bench."""

from pathlib import Path

import pytest

from lockhalfstep import flowreport
from lockhalfstep.flowreport import FlowReportError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def table(*rows):
    lines = ["Group                                   Slack", "-" * 45]
    lines += [f"{name:<32}{slack:>13}" for name, slack in rows]
    return "\n".join(lines) + "\n"


def report(**bodies):
    parts = []
    for title, body in bodies.items():
        parts += ["", "=" * 74, title.replace("_", " "), "-" * 74, body]
    return "\n".join(parts) + "\n"


# known answer

def test_figures_of_a_routed_run():
    found = flowreport.figures(case("checks_good.rpt"), case("route_good.log"), case("power_good.rpt"))
    assert found == {
        "setup_slack_slow_ns": 3.123,
        "hold_slack_slow_ns": 0.325,
        "setup_slack_fast_ns": -0.250,
        "hold_slack_fast_ns": 0.140,
        "route_violations": 0,
        "antenna_violations": 0,
        "power_mw": pytest.approx(0.654828, abs=1e-6),
        "gray_paths": 1,
    }


# worst and last picks

@pytest.mark.parametrize("rows", [
    [("ref_clk", "4.686"), ("div_clk", "-1.5")],
    [("div_clk", "-1.5"), ("ref_clk", "4.686")],
])
def test_worst_slack_over_groups_in_either_order(rows):
    assert flowreport.worst_slack(table(*rows)) == -1.5


def test_gray_paths_are_the_fewer_of_the_two_corners():
    text = case("checks_good.rpt")
    assert flowreport.figures(text, case("route_good.log"), case("power_good.rpt"))["gray_paths"] == 1
    found = flowreport.sections(text)
    assert flowreport.crossing_paths(found["slow crossing"]) == (2, 0)
    assert flowreport.crossing_paths(found["fast crossing"]) == (1, 0)


@pytest.mark.parametrize("first, last", [(92, 0), (0, 3)])
def test_router_takes_its_last_count(first, last):
    log = (f"[INFO DRT-0199]   Number of violations = {first}.\n"
           f"[INFO DRT-0199]   Number of violations = {last}.\n")
    assert flowreport.router_violations(log) == last


@pytest.mark.parametrize("first, last", [(2, 0), (0, 4)])
def test_antenna_check_takes_its_last_count(first, last):
    log = f"[INFO ANT-0002] Found {first} net violations.\n[INFO ANT-0002] Found {last} net violations.\n"
    assert flowreport.antenna_violations(log) == last


# the Gray bound must bind

def test_crossing_without_a_path_fails():
    text = case("checks_good.rpt").replace(
        flowreport.sections(case("checks_good.rpt"))["fast crossing"], "No paths found.\n")
    with pytest.raises(FlowReportError, match="fast"):
        flowreport.figures(text, case("route_good.log"), case("power_good.rpt"))


def test_crossing_timed_by_the_clocks_fails():
    assert flowreport.crossing_paths(case("crossing_unbound.txt")) == (0, 1)
    bodies = flowreport.sections(case("checks_good.rpt"))
    bodies["slow crossing"] += "\n" + case("crossing_unbound.txt")
    text = report(**{title.replace(" ", "_"): body for title, body in bodies.items()})
    with pytest.raises(FlowReportError, match="without the Gray bound"):
        flowreport.figures(text, case("route_good.log"), case("power_good.rpt"))


# missing or garbled input

def test_missing_section_fails():
    text = report(slow_setup=table(("ref_clk", "1.0")), slow_hold=table(("ref_clk", "0.1")))
    with pytest.raises(FlowReportError, match="slow crossing"):
        flowreport.figures(text, case("route_good.log"), case("power_good.rpt"))


@pytest.mark.parametrize("body", ["", "No paths found.\n", table(("ref_clk", "n/a")), table()])
def test_unreadable_slack_table_fails(body):
    with pytest.raises(FlowReportError):
        flowreport.worst_slack(body)


def test_duplicate_section_fails():
    text = report(slow_setup=table(("ref_clk", "1.0"))) + report(slow_setup=table(("ref_clk", "2.0")))
    with pytest.raises(FlowReportError, match="twice"):
        flowreport.sections(text)


@pytest.mark.parametrize("text", ["", "Design area 9797 um^2 46% utilization.\n"])
def test_report_without_sections_fails(text):
    with pytest.raises(FlowReportError):
        flowreport.sections(text)


def test_crossing_path_without_slack_fails():
    text = case("crossing_unbound.txt").replace("slack (MET)", "")
    with pytest.raises(FlowReportError):
        flowreport.crossing_paths(text)


@pytest.mark.parametrize("read", [flowreport.router_violations, flowreport.antenna_violations])
def test_route_log_without_count_fails(read):
    with pytest.raises(FlowReportError):
        read("[INFO DRT-0180] Post processing.\n")


@pytest.mark.parametrize("text", ["", case("power_garbled.rpt"),
                                  case("power_good.rpt").replace("6.548280e-04", "3.274140e-04")])
def test_unreadable_power_fails(text):
    with pytest.raises(FlowReportError):
        flowreport.total_power_mw(text)
