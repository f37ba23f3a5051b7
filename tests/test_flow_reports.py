import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402

SLOW_LOG = (CASES / "flow_timing_slow.log").read_text()
ROUTE_METRICS = (CASES / "flow_route.json").read_text()


def test_slow_corner_log():
    assert flow.read_corner_log(SLOW_LOG) == {"setup_slack_ns": 6.2992, "hold_slack_ns": 0.376, "antenna_nets": 0}


def test_negative_slack_and_antenna_nets_are_read():
    text = SLOW_LOG.replace("worst slack min 0.3760", "worst slack min -0.0420")
    text = text.replace("Found 0 net violations", "Found 3 net violations")
    figures = flow.read_corner_log(text)
    assert figures["hold_slack_ns"] == pytest.approx(-0.042)
    assert figures["setup_slack_ns"] == pytest.approx(6.2992)
    assert figures["antenna_nets"] == 3


@pytest.mark.parametrize("line", ["worst slack max 6.2992\n", "worst slack min 0.3760\n",
                                  "[INFO ANT-0002] Found 0 net violations.\n"])
def test_corner_log_without_a_line_fails(line):
    with pytest.raises(flow.FlowError):
        flow.read_corner_log(SLOW_LOG.replace(line, ""))


@pytest.mark.parametrize("old, new", [("min 0.3760", "min INF"), ("max 6.2992", "max nan"),
                                      ("max 6.2992", "max 6.2992\nworst slack max 1.0")])
def test_garbled_corner_log_fails(old, new):
    with pytest.raises(flow.FlowError):
        flow.read_corner_log(SLOW_LOG.replace(old, new))


def test_route_drc_errors():
    assert flow.read_route_metrics(ROUTE_METRICS) == 0
    metrics = json.loads(ROUTE_METRICS)
    metrics["detailedroute__route__drc_errors"] = 7
    assert flow.read_route_metrics(json.dumps(metrics)) == 7


@pytest.mark.parametrize("text", ["", "{\"detailedroute__route__drc_errors\": ", "{}",
                                  "{\"detailedroute__route__drc_errors\": \"0\"}", "[0]"])
def test_missing_or_garbled_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.read_route_metrics(text)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_in_both_orders(order):
    figures = {
        "slow": {"setup_slack_ns": 6.3, "hold_slack_ns": 0.38, "antenna_nets": 0},
        "fast": {"setup_slack_ns": 6.8, "hold_slack_ns": 0.1, "antenna_nets": 2},
    }
    worst = flow.worst({corner: figures[corner] for corner in order})
    assert worst == {"setup_slack_ns": 6.3, "hold_slack_ns": 0.1, "antenna_nets": 2}


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})


def test_flow_without_its_home_fails():
    result = subprocess.run([sys.executable, str(ROOT / "flow/flow.py")], env={"PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert " = " not in result.stdout
