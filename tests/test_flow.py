import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402
from flow import FlowError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# Timing reports

def test_clean_slacks():
    assert flow.worst_slacks(case("flow_sta_clean.rpt")) == (15.2988, 0.2770)


def test_negative_slack_is_kept():
    setup, hold = flow.worst_slacks(case("flow_sta_negative.rpt"))
    assert setup == -0.4120
    assert hold == 0.2770


def test_missing_hold_section_fails():
    with pytest.raises(FlowError, match="no worst min slack"):
        flow.worst_slacks(case("flow_sta_missing.rpt"))


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="unreadable number '0.27.70'"):
        flow.worst_slacks(case("flow_sta_garbled.rpt"))


def test_unannotated_driver_fails():
    text = case("flow_sta_clean.rpt").replace("Found 0 unannotated drivers.\n",
                                              "Found 3 unannotated drivers.\n _4_/Y\n _5_/Y\n _6_/Y\n")
    with pytest.raises(FlowError, match="3 unannotated drivers"):
        flow.worst_slacks(text)


def test_unlisted_unannotated_driver_fails():
    text = case("flow_sta_clean.rpt").replace("Found 0 unannotated", "Found 3 unannotated")
    with pytest.raises(FlowError, match="3 unannotated drivers but names 0"):
        flow.worst_slacks(text)


def test_unconnected_dummy_loads_pass():
    text = case("flow_sta_clean.rpt").replace(
        "Found 0 unannotated drivers.\n",
        "Found 2 unannotated drivers.\n clkload0/Y\n clkload1/Y\n")
    text += "unconnected driver clkload0/Y\nunconnected driver clkload1/Y\n"
    assert flow.worst_slacks(text) == (15.2988, 0.2770)


def test_connected_unannotated_driver_fails():
    text = case("flow_sta_clean.rpt").replace(
        "Found 0 unannotated drivers.\n",
        "Found 2 unannotated drivers.\n clkload0/Y\n _4_/Y\n")
    text += "unconnected driver clkload0/Y\n"
    with pytest.raises(FlowError, match=r"1 unannotated drivers \(_4_/Y\)"):
        flow.worst_slacks(text)


def test_partially_unannotated_driver_fails():
    text = case("flow_sta_clean.rpt").replace(
        "Found 0 partially unannotated drivers.\n",
        "Found 1 partially unannotated drivers.\n clkload0/Y\n")
    text += "unconnected driver clkload0/Y\n"
    with pytest.raises(FlowError, match="1 partially unannotated drivers"):
        flow.worst_slacks(text)


def test_unconstrained_design_fails():
    text = case("flow_sta_clean.rpt").replace("max 15.2988", "max INF")
    with pytest.raises(FlowError, match="nothing was timed"):
        flow.worst_slacks(text)


# Constraints as applied

def test_period_and_derate():
    sdc = case("flow_final.sdc")
    assert flow.clock_period(sdc) == 20.0
    assert flow.derate_percent(sdc) == 5.0


def test_missing_late_derate_fails():
    sdc = case("flow_final.sdc").replace("set_timing_derate -late 1.0500\n", "")
    with pytest.raises(FlowError, match="no late derate"):
        flow.derate_percent(sdc)


def test_net_derate_alone_does_not_cover_cells():
    sdc = case("flow_final.sdc").replace("-early 0.9500", "-net_delay -early 0.9500")
    with pytest.raises(FlowError, match="no early derate on cell delays"):
        flow.derate_percent(sdc)


def test_no_clock_fails():
    with pytest.raises(FlowError, match="creates no clock"):
        flow.clock_period("current_design tank_code_register\n")


def test_liberty_of_each_corner():
    files = flow.corner_liberty(case("flow_report.log"))
    assert files["slow"][0].endswith("sg13g2_stdcell_slow_1p08V_125C.lib")
    assert files["fast"][0].endswith("sg13g2_stdcell_fast_1p32V_m40C.lib")


# Routing

def test_routing_violations_add_up():
    assert flow.routing_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 3


def test_clean_drc_report_is_empty():
    assert flow.drc_violations("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError, match="no violation entries"):
        flow.drc_violations("viol@tion typ3 Short\n")


def test_report_and_log_disagree():
    with pytest.raises(FlowError, match="lists 0 violations and the routing log 2"):
        flow.routing_violations("", case("flow_route.log"))


def test_unfinished_routing_fails():
    text = case("flow_route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowError, match="routing complete"):
        flow.route_log_violations(text)


def test_garbled_antenna_count_fails():
    text = case("flow_route.log").replace("Found 1 net", "Found one net")
    with pytest.raises(FlowError, match="unreadable number .one."):
        flow.route_log_violations(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="is missing"):
        flow.read_text(tmp_path / "5_route_drc.rpt")
