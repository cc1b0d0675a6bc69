from pathlib import Path

import pytest

from reed_sentry import sar_flow

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


# route violations

def test_a_clean_route_counts_its_last_iteration():
    assert sar_flow.route_violations(text("sar_route_clean.log"), "") == 0


def test_violations_left_after_routing_are_counted():
    assert sar_flow.route_violations(text("sar_route_left.log"), text("sar_route_left_drc.rpt")) == 2


def test_markers_that_disagree_with_the_log_fail():
    with pytest.raises(ValueError):
        sar_flow.route_violations(text("sar_route_clean.log"), text("sar_route_left_drc.rpt"))
    with pytest.raises(ValueError):
        sar_flow.route_violations(text("sar_route_left.log"), "")


@pytest.mark.parametrize("name", ["sar_route_unfinished.log", "sar_route_garbled.log"])
def test_an_unfinished_or_garbled_route_log_fails(name):
    with pytest.raises(ValueError):
        sar_flow.route_violations(text(name), "")


def test_an_empty_route_log_fails():
    with pytest.raises(ValueError):
        sar_flow.route_violations("", "")


# worst slack

@pytest.mark.parametrize("name, slack", [
    ("sar_timing_slow.rpt", 0.3802),
    ("sar_timing_fast.rpt", 0.1001),
    ("sar_timing_setup_worse.rpt", -0.052),
    ("sar_timing_setup_worse_last.rpt", -0.052),
])
def test_the_worse_of_setup_and_hold_is_taken(name, slack):
    assert sar_flow.worst_slack(text(name)) == pytest.approx(slack)


@pytest.mark.parametrize("name", [
    "sar_timing_no_hold.rpt",
    "sar_timing_empty.rpt",
    "sar_timing_garbled.rpt",
    "sar_timing_unconstrained.rpt",
])
def test_a_report_that_cannot_be_read_fails(name):
    with pytest.raises(ValueError):
        sar_flow.worst_slack(text(name))


def test_a_repeated_slack_fails():
    with pytest.raises(ValueError):
        sar_flow.worst_slack(text("sar_timing_slow.rpt") + "worst slack min 0.5000\n")


# flow variables

def test_printed_flow_variables_are_read():
    values = sar_flow.flow_variables(text("sar_print.txt"))
    assert values["LOG_DIR"] == "/work/main/build/sar_flow/logs/ihp-sg13g2/trim_sar/base"
    assert values["SLOW_LIB_FILES"].endswith("sg13g2_stdcell_slow_1p08V_125C.lib")


def test_a_missing_flow_variable_fails():
    lines = [line for line in text("sar_print.txt").splitlines() if not line.startswith("FAST_LIB_FILES")]
    with pytest.raises(ValueError):
        sar_flow.flow_variables("\n".join(lines))
    with pytest.raises(ValueError):
        sar_flow.flow_variables("")
