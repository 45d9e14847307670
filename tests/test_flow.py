"""Report parsing of the routed logic bench."""

import pathlib
import re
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


POWER = """\
pll_flow begin slow power
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           6.415263e-05 1.210846e-05 5.626192e-07 7.682372e-05  23.5%
Combinational        7.625476e-05 1.141155e-04 1.937781e-06 1.923080e-04  58.8%
Clock                3.350237e-05 2.438466e-05 1.508789e-07 5.803792e-05  17.7%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.739097e-04 1.506086e-04 2.651286e-06 3.271696e-04 100.0%
                            53.2%        46.0%         0.8%
pll_flow end slow power
"""


def test_power_parses():
    figures = flow.parse_power(POWER, "slow power")
    assert figures["power_uw"] == pytest.approx(327.1696, rel=1e-6)
    assert figures["leakage_uw"] == pytest.approx(2.651286, rel=1e-6)


def test_power_at_default_digits_parses():
    text = POWER.replace("1.739097e-04 1.506086e-04 2.651286e-06 3.271696e-04",
                         "1.74e-04   1.51e-04   2.65e-06   3.27e-04")
    figures = flow.parse_power(text, "slow power")
    assert figures["power_uw"] == pytest.approx(327)
    assert figures["leakage_uw"] == pytest.approx(2.65)


def test_power_follows_timing_section():
    text = case("flow_good.txt") + POWER.replace("slow power", "fast power")
    assert flow.parse_report(text, "fast")["setup_slack_ps"] == pytest.approx(2012.345)
    assert flow.parse_power(text, "fast power")["power_uw"] == pytest.approx(327.1696)


def test_missing_power_section_fails():
    with pytest.raises(flow.FlowError, match="section fast power is missing"):
        flow.parse_power(case("flow_good.txt"), "fast power")


def test_power_in_milliwatts_fails():
    text = POWER.replace("(Watts)", "(mW)")
    with pytest.raises(flow.FlowError, match="in mW, not Watts"):
        flow.parse_power(text, "slow power")


def test_garbled_power_line_fails():
    text = POWER.replace("2.651286e-06 3.271696e-04 100.0%", "2.651286e-06 3.27x696e-04 100.0%")
    with pytest.raises(flow.FlowError, match="unparsed line"):
        flow.parse_power(text, "slow power")


def test_power_without_total_fails():
    lines = [line for line in POWER.splitlines() if not line.startswith("Total")]
    with pytest.raises(flow.FlowError, match="no Total row"):
        flow.parse_power("\n".join(lines), "slow power")


def test_power_without_header_fails():
    lines = [line for line in POWER.splitlines() if "(Watts)" not in line]
    with pytest.raises(flow.FlowError, match="no power table header"):
        flow.parse_power("\n".join(lines), "slow power")


def test_power_total_must_add_up():
    text = POWER.replace("2.651286e-06 3.271696e-04", "2.651286e-06 6.543392e-04")
    with pytest.raises(flow.FlowError, match="do not add up"):
        flow.parse_power(text, "slow power")


def test_zero_power_fails():
    text = POWER.replace("1.739097e-04 1.506086e-04 2.651286e-06 3.271696e-04",
                         "0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00")
    with pytest.raises(flow.FlowError, match="total of 0.0 W"):
        flow.parse_power(text, "slow power")


def test_worst_power_in_both_orders():
    corners = {"slow": {"power_uw": 327.2, "leakage_uw": 2.65},
               "fast": {"power_uw": 547.3, "leakage_uw": 0.138}}
    assert flow.worst_power(corners) == ((547.3, "fast"), (2.65, "slow"))
    swapped = {"slow": {"power_uw": 547.3, "leakage_uw": 0.138},
               "fast": {"power_uw": 327.2, "leakage_uw": 2.65}}
    assert flow.worst_power(swapped) == ((547.3, "slow"), (2.65, "fast"))


def test_every_port_of_the_logic_is_constrained():
    print("flow: every pll_ctrl port named in the SDC")
    root = CASES.parent.parent
    header = (root / "rtl" / "pll_ctrl.sv").read_text().split(");", 1)[0]
    ports = re.findall(r"^\s*(?:input|output)\s+logic\s+(?:\[[^\]]+\]\s+)?(\w+)", header, re.M)
    assert "carry" in ports and "early" in ports
    sdc = (root / "flow" / "pll_ctrl.sdc").read_text()
    named = set(re.findall(r"\b(\w+)(?:\[\*\])?", sdc))
    missing = [port for port in ports if port not in named]
    assert missing == []
