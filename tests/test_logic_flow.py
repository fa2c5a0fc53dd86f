import json
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import logic_flow  # noqa: E402
from waveform import MeasureError  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def corner_report(slow_setup, slow_hold, fast_setup, fast_hold):
    return (f"corner slow\nworst slack max {slow_setup}\nworst slack min {slow_hold}\n"
            f"corner fast\nworst slack max {fast_setup}\nworst slack min {fast_hold}\n")


# Slack

def test_slack_of_a_flow_report():
    assert logic_flow.read_corner_slack(case("flow_corner_slack.rpt")) == (3.2079, 0.2106)


@pytest.mark.parametrize("slow, fast", [(1.5, 2.5), (2.5, 1.5)])
def test_worst_setup_in_both_orders(slow, fast):
    setup, _ = logic_flow.read_corner_slack(corner_report(slow, 0.3, fast, 0.3))
    assert setup == 1.5


@pytest.mark.parametrize("slow, fast", [(0.4, -0.1), (-0.1, 0.4)])
def test_worst_hold_in_both_orders(slow, fast):
    _, hold = logic_flow.read_corner_slack(corner_report(2.0, slow, 2.0, fast))
    assert hold == -0.1


def test_missing_corner_fails():
    text = "corner slow\nworst slack max 3.2\nworst slack min 0.8\n"
    with pytest.raises(MeasureError, match="fast"):
        logic_flow.read_corner_slack(text)


def test_missing_hold_line_fails():
    text = case("flow_corner_slack.rpt").replace("worst slack min 0.2106\n", "")
    with pytest.raises(MeasureError, match="fast min"):
        logic_flow.read_corner_slack(text)


@pytest.mark.parametrize("line", ["worst slack max INF", "worst slack max", "[ERROR STA-0562] bad keyword",
                                  "worst slack max 1.2 ns"])
def test_garbled_slack_line_fails(line):
    text = case("flow_corner_slack.rpt").replace("worst slack max 4.4438", line)
    with pytest.raises(MeasureError):
        logic_flow.read_corner_slack(text)


def test_slack_before_any_corner_fails():
    with pytest.raises(MeasureError):
        logic_flow.read_corner_slack("worst slack max 1.0\n" + case("flow_corner_slack.rpt"))


def test_empty_slack_report_fails():
    with pytest.raises(MeasureError):
        logic_flow.read_corner_slack("")


def test_metrics_without_slack_fail():
    with pytest.raises(MeasureError):
        logic_flow.read_metrics(json.dumps({"finish__timing__setup__ws": 3.2}))
    assert logic_flow.read_metrics(json.dumps({"finish__timing__setup__ws": 3.2,
                                               "finish__timing__hold__ws": 0.21})) == (3.2, 0.21)


# Routing and antennas

def test_route_violations_take_the_last_iteration():
    assert logic_flow.read_route_violations(case("flow_route.log"), "") == 0


def test_route_violations_match_the_report():
    log = case("flow_route.log") + "[INFO DRT-0199]   Number of violations = 2.\n"
    assert logic_flow.read_route_violations(log, case("flow_route_drc.rpt")) == 2


def test_route_report_that_disagrees_fails():
    with pytest.raises(MeasureError, match="lists 2"):
        logic_flow.read_route_violations(case("flow_route.log"), case("flow_route_drc.rpt"))


def test_route_log_without_count_fails():
    with pytest.raises(MeasureError):
        logic_flow.read_route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n", "")


def test_antennas_take_the_last_check():
    log = case("flow_route.log").replace("Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n[INFO ANT-0002]",
                                         "Found 5 net violations.\n[INFO ANT-0001] Found 7 pin violations.\n[INFO ANT-0002]", 1)
    assert "Found 5 net" in log
    assert logic_flow.read_antenna_violations(log) == 0
    assert logic_flow.read_antenna_violations(log + "[INFO ANT-0002] Found 3 net violations.\n"
                                              "[INFO ANT-0001] Found 4 pin violations.\n") == 3


def test_missing_antenna_check_fails():
    with pytest.raises(MeasureError):
        logic_flow.read_antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


# Power

def test_power_of_a_report():
    text = case("flow_power.rpt")
    assert logic_flow.read_annotation(text) == 446
    assert logic_flow.read_power(text) == pytest.approx(48.62244896, abs=1e-6)


def test_power_without_total_fails():
    text = "\n".join(line for line in case("flow_power.rpt").splitlines() if not line.startswith("Total"))
    with pytest.raises(MeasureError):
        logic_flow.read_power(text)


def test_garbled_power_total_fails():
    text = case("flow_power.rpt").replace("4.862244896e-05", "nan")
    with pytest.raises(MeasureError):
        logic_flow.read_power(text)


def test_power_whose_parts_miss_the_total_fails():
    text = case("flow_power.rpt").replace("4.862244896e-05", "9.724489792e-05")
    with pytest.raises(MeasureError, match="add up"):
        logic_flow.read_power(text)


def test_unannotated_pins_fail():
    text = case("flow_power.rpt").replace("unannotated     0", "unannotated    12")
    with pytest.raises(MeasureError):
        logic_flow.read_annotation(text)
    with pytest.raises(MeasureError):
        logic_flow.read_annotation("Annotated 0 pin activities.\n")


# Registers and latches

def module(cells):
    netnames = {"reset_n": {"bits": [15]}, "flag_reset_n": {"bits": [16]}, "flag_sync": {"bits": [20, 21]},
                "flag": {"bits": [21]},
                "boost_held": {"bits": [30, 31]}, "other": {"bits": [40]}}
    return {"netnames": netnames, "cells": cells}


def adff(q, value, reset=15, polarity="0"):
    return {"type": "$adff", "parameters": {"ARST_POLARITY": polarity, "ARST_VALUE": value},
            "connections": {"ARST": [reset], "Q": q}}


def test_resets_as_written_pass():
    cells = {"a": adff([20, 21], "00", reset=16),
             "b": {"type": "$aldff", "parameters": {"ALOAD_POLARITY": "0"},
                   "connections": {"ALOAD": [15], "AD": ["1", "1"], "Q": [30, 31]}}}
    bits = logic_flow.register_resets(module(cells))
    assert len(bits) == 4
    assert ("flag_sync", 1, "flag_reset_n", 0, 0) in bits
    assert logic_flow.check_resets(bits) == []


def test_wrong_reset_value_counts():
    cells = {"a": adff([20, 21], "00", reset=16), "b": adff([30, 31], "01")}
    assert logic_flow.check_resets(logic_flow.register_resets(module(cells))) == ["boost_held[1]"]


def test_flop_without_reset_counts():
    cells = {"a": {"type": "$dff", "parameters": {}, "connections": {"Q": [20, 21]}}}
    assert logic_flow.check_resets(logic_flow.register_resets(module(cells))) == ["flag_sync[0]", "flag_sync[1]"]


def test_active_high_or_foreign_reset_counts():
    cells = {"a": adff([20], "0", polarity="1", reset=16), "b": adff([21], "0", reset=40), "c": adff([40], "0")}
    assert len(logic_flow.check_resets(logic_flow.register_resets(module(cells)))) == 3


def test_synchroniser_on_the_sequence_reset_counts():
    cells = {"a": adff([20, 21], "00"), "b": adff([30, 31], "11", reset=16)}
    wrong = logic_flow.check_resets(logic_flow.register_resets(module(cells)))
    assert wrong == ["flag_sync[0]", "flag_sync[1]", "boost_held[0]", "boost_held[1]"]


def test_latches_are_counted():
    cells = {"a": {"type": "$dlatch", "parameters": {}, "connections": {}},
             "b": {"type": "$_DLATCH_P_", "parameters": {}, "connections": {}},
             "c": adff([20], "0")}
    assert logic_flow.count_latches(module(cells)) == 2
