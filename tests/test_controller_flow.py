"""Horam controller flow figures."""

import importlib.util
import json
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.py"

spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def corner_log(setup, hold):
    return ("[INFO RCX-0443] 327 nets finished\n"
            "            0.255   slack (MET)\n"
            f"setup_slack_ns = {setup}\n"
            f"hold_slack_ns = {hold}\n")


# Route metrics
@pytest.mark.parametrize("count", [0, 3])
def test_route_violations_are_read(count):
    text = json.dumps({"detailedroute__route__drc_errors__iter:0": 38,
                       "detailedroute__route__drc_errors": count})
    assert flow.route_violations(text) == count


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": True}),
])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


# Slack at one corner
def test_slack_is_read():
    assert flow.corner_slack(corner_log("1.3215", "0.2629")) == (1.3215, 0.2629)


@pytest.mark.parametrize("setup, hold, worst", [
    ("1.3215", "0.2629", 0.2629),
    ("0.1069", "2.3325", 0.1069),
    ("-0.5000", "0.1000", -0.5),
    ("0.1000", "-0.0200", -0.02),
])
def test_worst_slack_takes_either_kind(setup, hold, worst):
    assert flow.worst_slack(corner_log(setup, hold)) == pytest.approx(worst)


@pytest.mark.parametrize("text", [
    "",
    "setup_slack_ns = 1.0\n",
    "hold_slack_ns = 1.0\n",
    corner_log("1.0", "0.5") + "hold_slack_ns = 0.4\n",
    corner_log("1.0", "INF"),
    corner_log("nan", "0.5"),
    corner_log("1e+30", "0.5"),
])
def test_garbled_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text)


def test_electrical_violations_leave_out_slack():
    text = ("max fanout\n"
            "clkbuf_0_clk/X                            8     16     -8 (VIOLATED)\n"
            "           -0.120   slack (VIOLATED)\n")
    assert flow.electrical_violations(text) == 1
    assert flow.electrical_violations(corner_log("1.0", "0.5")) == 0


def test_constraint_gaps_are_found():
    text = ("Warning: There are 16 input ports missing set_input_delay.\n"
            "  mem_q[0]\n"
            "Warning: There is 1 unconstrained endpoint.\n"
            "Warning: no clock on pin x\n")
    assert len(flow.constraint_gaps(text)) == 2
    assert flow.constraint_gaps(corner_log("1.0", "0.5")) == []


# Script failures
def test_missing_flow_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "work")],
                         capture_output=True, text=True,
                         env=dict(os.environ, FLOW_HOME=str(tmp_path / "nowhere")))
    assert run.returncode != 0
    assert "error" in run.stderr
    assert "route_violations" not in run.stdout
