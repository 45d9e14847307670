"""Report parsing of the routed logic bench."""

import pathlib
import sys

import pytest

CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES.parent.parent / "flow"))

import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_good_report_parses():
    figures = flow.parse_report(case("flow_good.txt"), "fast")
    assert figures["setup_slack_ps"] == pytest.approx(2012.345)
    assert figures["hold_slack_ps"] == pytest.approx(4.512)
    assert figures["cells"] == 1843
    assert figures["area_um2"] == 301
    assert figures["utilisation_pct"] == 49
    assert figures["unconstrained_pins"] == []


def test_other_section_is_missing():
    with pytest.raises(flow.FlowError, match="section slow is missing"):
        flow.parse_report(case("flow_good.txt"), "slow")


def test_missing_section_fails():
    with pytest.raises(flow.FlowError, match="missing"):
        flow.parse_report(case("flow_missing.txt"), "slow")


def test_section_without_end_fails():
    text = case("flow_good.txt").replace("pll_flow end fast\n", "")
    with pytest.raises(flow.FlowError, match="no end"):
        flow.parse_report(text, "fast")


def test_unparsed_line_fails():
    with pytest.raises(flow.FlowError, match="unparsed line"):
        flow.parse_report(case("flow_unparsed.txt"), "slow")


def test_missing_slack_fails():
    text = case("flow_good.txt").replace("worst slack min 4.512\n", "")
    with pytest.raises(flow.FlowError, match="hold_slack_ps"):
        flow.parse_report(text, "fast")


def test_infinite_slack_fails():
    text = case("flow_good.txt").replace("worst slack max 2012.345", "worst slack max INF")
    with pytest.raises(flow.FlowError, match="unparsed line"):
        flow.parse_report(text, "fast")


def test_floorplan_section_needs_no_slack():
    figures = flow.parse_report(case("flow_untimed.txt"), "floorplan", full=False)
    assert figures["unconstrained"] == 2


def test_untimed_registers_fail():
    figures = flow.parse_report(case("flow_untimed.txt"), "floorplan", full=False)
    with pytest.raises(flow.FlowError, match="2 of 267 register endpoints"):
        flow.check_constrained(figures, "floorplan")


def test_untimed_count_must_match_list():
    text = case("flow_untimed.txt").replace("unconstrained pin seq.state[1]$_DFF_PN0_/D\n", "")
    with pytest.raises(flow.FlowError, match="lists 1"):
        flow.parse_report(text, "floorplan", full=False)


def test_no_registers_fails():
    text = case("flow_good.txt").replace("register endpoints 267", "register endpoints 0")
    with pytest.raises(flow.FlowError, match="no register endpoints"):
        flow.parse_report(text, "fast")


def test_route_log_gives_last_count():
    assert flow.parse_route_log(case("flow_route.txt")) == 0


def test_unfinished_route_fails():
    text = case("flow_route.txt").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.parse_route_log(text)


def test_route_log_without_count_fails():
    lines = [line for line in case("flow_route.txt").splitlines() if "DRT-0199" not in line]
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.parse_route_log("\n".join(lines))
