# ==============================================================================
# test_decflow.py  Slack and violation readers of the flow script
# ==============================================================================
from pathlib import Path

import pytest

from crossboost import decflow

CASES = Path(__file__).parent / "cases"


def report(setup, hold):
    return f"check_setup\nworst slack max {setup}\nworst slack min {hold}\n"


def test_slacks_of_a_known_report():
    text = (CASES / "dec_sta_report.txt").read_text()
    assert decflow.worst_slacks(text) == (7.4499, 0.1342)


def test_negative_slacks_are_read_with_their_sign():
    assert decflow.worst_slacks(report("-0.3205", "-0.0100")) == (-0.3205, -0.01)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 1.0\n",
    "worst slack min 1.0\n",
    report("1.0", "abc"),
    report("INF", "0.2"),
    report("1.0", "0.2") + "worst slack max 0.5\n",
])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(decflow.FlowError):
        decflow.worst_slacks(text)


def test_worst_over_corners_in_both_orders():
    slow_first = {"slow": (0.8, 0.5), "fast": (7.4, 0.13)}
    fast_first = {"fast": (7.4, 0.13), "slow": (0.8, 0.5)}
    assert decflow.worst_over(slow_first) == (0.8, 0.13)
    assert decflow.worst_over(fast_first) == (0.8, 0.13)
    assert decflow.worst_over({"a": (2.0, -0.2), "b": (-1.0, 0.3)}) == (-1.0, -0.2)


def test_worst_over_no_corner_fails():
    with pytest.raises(decflow.FlowError):
        decflow.worst_over({})


def test_route_violations_add_drc_and_antenna():
    text = '{"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}'
    assert decflow.route_violations(text) == 3
    clean = '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}'
    assert decflow.route_violations(clean) == 0


@pytest.mark.parametrize("text", [
    "",
    "not json",
    "[]",
    '{"detailedroute__route__drc_errors": 0}',
    '{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}',
])
def test_missing_or_garbled_route_metrics_fail(text):
    with pytest.raises(decflow.FlowError):
        decflow.route_violations(text)


def test_untimed_paths_are_reported():
    text = (CASES / "dec_sta_report.txt").read_text()
    assert decflow.setup_problems(text) == ["Warning: There is 1 input port missing set_input_delay."]
    assert decflow.setup_problems("Warning: There are 3 unclocked register/latch pins.\n")
    assert decflow.setup_problems(report("1.0", "0.2")) == []
