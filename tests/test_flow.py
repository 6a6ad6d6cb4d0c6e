# ------------------------------------------------------------------------------
# test_flow.py   Report parsers of the stock-flow bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

TIMING = (CASES / "flow_timing.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
DRC_REPORT = (CASES / "flow_drc.rpt").read_text()


def with_slacks(setup, hold):
    text = TIMING.replace("worst slack max 0.414", f"worst slack max {setup}")
    return text.replace("worst slack min 0.397", f"worst slack min {hold}")


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
def test_route_log_gives_last_counts():
    assert flow.route_log_counts(ROUTE_LOG) == (3, 2)


def test_drc_report_entries():
    assert flow.drc_report_count(DRC_REPORT) == 3
    assert flow.drc_report_count("") == 0


@pytest.mark.parametrize("cut", ["[INFO DRT-0199]", "[INFO ANT-0002]"])
def test_route_log_without_a_count_fails(cut):
    text = "\n".join(line for line in ROUTE_LOG.splitlines() if not line.startswith(cut))
    with pytest.raises(flow.FlowError):
        flow.route_log_counts(text)


def test_violations_add_up():
    assert flow.violation_count(ROUTE_LOG, DRC_REPORT, 4) == (3, 2, 9)


def test_report_and_log_that_disagree_fail():
    with pytest.raises(flow.FlowError, match="DRC report lists 0"):
        flow.violation_count(ROUTE_LOG, "", 0)


def test_route_log_with_garbled_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_log_counts(ROUTE_LOG.replace("Number of violations = 3.", "Number of violations = 3x."))


# ------------------------------------------------------------------------------
# Timing report
# ------------------------------------------------------------------------------
def test_known_report():
    figures = flow.corner_figures(TIMING)
    assert figures["setup"] == pytest.approx(0.414)
    assert figures["hold"] == pytest.approx(0.397)
    assert figures["area_um2"] == pytest.approx(2618)
    assert figures["cells"] == 219
    assert figures["die_area_um2"] == pytest.approx(7396.9)
    assert figures["unrouted"] == 0
    assert flow.worst_slack(figures) == pytest.approx(0.397)


@pytest.mark.parametrize("setup, hold, worst", [(-0.25, 0.8, -0.25), (0.8, -0.25, -0.25),
                                                (1.5, 0.3, 0.3), (0.3, 1.5, 0.3)])
def test_worse_of_setup_and_hold(setup, hold, worst):
    assert flow.worst_slack(flow.corner_figures(with_slacks(setup, hold))) == pytest.approx(worst)


@pytest.mark.parametrize("name", ["setup", "hold", "worst", "layout"])
def test_missing_section_fails(name):
    with pytest.raises(flow.FlowError, match=f"no '{name}' section"):
        flow.corner_figures(TIMING.replace(f"== {name}\n", ""))


@pytest.mark.parametrize("group", ["CK4", "CLK"])
def test_missing_clock_fails(group):
    with pytest.raises(flow.FlowError, match=f"of clock {group}"):
        flow.corner_figures(TIMING.replace(f"Path Group: {group}\n", "Path Group: asynchronous\n"))


@pytest.mark.parametrize("setup, hold", [("0.4.14", 0.397), ("INF", 0.397), (0.414, "nan"), (0.414, "")])
def test_garbled_slack_fails(setup, hold):
    with pytest.raises(flow.FlowError, match="slack"):
        flow.corner_figures(with_slacks(setup, hold))


def test_garbled_layout_figure_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_figures(TIMING.replace("unrouted nets 0", "unrouted nets none"))
