# ----------------------------------------------------------------------------
# test_flow.py - violations and slacks read from the flow's reports
# ----------------------------------------------------------------------------
import os
import shutil

import pytest

from measure.flow import (DESIGN, figures, log_violations, read_slacks, report_violations,
                          route_violations)
from measure.waveform import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ----------------------------------------------------------------------------
# routing violations
# ----------------------------------------------------------------------------
def test_report_lists_three():
    assert report_violations(case("flow_drc.rpt")) == 3


def test_clean_report_is_zero():
    assert report_violations("") == 0


def test_log_gives_last_iteration():
    assert log_violations(case("flow_route.log")) == 7


def test_log_without_count_fails():
    with pytest.raises(MeasureError):
        log_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_garbled_count_fails():
    with pytest.raises(MeasureError):
        log_violations("[INFO DRT-0199]   Number of violations = many.\n")


def test_larger_count_wins_either_way():
    log_two = "[INFO DRT-0199]   Number of violations = 2.\n"
    log_five = "[INFO DRT-0199]   Number of violations = 5.\n"
    assert route_violations(case("flow_drc.rpt"), log_two) == 3
    assert route_violations(case("flow_drc.rpt"), log_five) == 5


# ----------------------------------------------------------------------------
# slacks
# ----------------------------------------------------------------------------
def test_setup_and_hold_slow():
    assert read_slacks(case("flow_slack_slow.log")) == (16.7867, 0.4954)


def test_negative_hold_in_other_order():
    assert read_slacks(case("flow_slack_fast.log")) == (18.5099, -0.0312)


def test_missing_hold_fails():
    with pytest.raises(MeasureError):
        read_slacks("worst slack max 16.7867\n")


def test_repeated_line_fails():
    with pytest.raises(MeasureError):
        read_slacks("worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n")


@pytest.mark.parametrize("value", ["INF", "-INF", "1.2.3", "nan"])
def test_unconstrained_or_garbled_fails(value):
    with pytest.raises(MeasureError):
        read_slacks(f"worst slack max {value}\nworst slack min 0.1\n")


# ----------------------------------------------------------------------------
# work folder
# ----------------------------------------------------------------------------
def work_folder(root):
    reports = os.path.join(root, "reports", DESIGN)
    logs = os.path.join(root, "logs", DESIGN)
    os.makedirs(reports)
    os.makedirs(logs)
    shutil.copy(os.path.join(CASES, "flow_drc.rpt"), os.path.join(reports, "5_route_drc.rpt"))
    shutil.copy(os.path.join(CASES, "flow_route.log"), os.path.join(logs, "5_2_route.log"))
    for corner in ("slow", "fast"):
        shutil.copy(os.path.join(CASES, f"flow_slack_{corner}.log"),
                    os.path.join(root, f"slack_{corner}.log"))


def test_figures_of_each_corner(tmp_path):
    work_folder(str(tmp_path))
    assert figures(str(tmp_path)) == {
        "route_violations": 7,
        "setup_slack_slow_ns": 16.7867,
        "hold_slack_slow_ns": 0.4954,
        "setup_slack_fast_ns": 18.5099,
        "hold_slack_fast_ns": -0.0312,
    }


@pytest.mark.parametrize("missing", ["slack_fast.log", f"reports/{DESIGN}/5_route_drc.rpt",
                                     f"logs/{DESIGN}/5_2_route.log"])
def test_missing_report_fails(tmp_path, missing):
    work_folder(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), missing))
    with pytest.raises(MeasureError):
        figures(str(tmp_path))
