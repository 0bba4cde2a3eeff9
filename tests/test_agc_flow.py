import os
import subprocess
import sys
from pathlib import Path

import pytest

import agc_flow
from agc_flow import FlowError

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(agc_flow.__file__)


def test_routed_report_gives_hold_slack():
    text = agc_flow.read_report(CASES / "agc_flow_timing_fast.rpt")
    assert agc_flow.worst_slack(text) == pytest.approx(0.1054, abs=1e-6)


def test_worse_side_wins_in_either_order():
    setup_worse = "worst slack max -0.2500\nworst slack min 0.3000\n"
    hold_worse = "worst slack max 0.3000\nworst slack min -0.2500\n"
    assert agc_flow.worst_slack(setup_worse) == pytest.approx(-0.25)
    assert agc_flow.worst_slack(hold_worse) == pytest.approx(-0.25)
    assert agc_flow.worst_slack("worst slack min 2.0\nworst slack max 1.5\n") == pytest.approx(1.5)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 1.0\n",
    "worst slack min 1.0\n",
    "worst slack max 1.0\nworst slack min x.2\n",
    "worst slack max INF\nworst slack min 1.0\n",
    "worst slack max 1.0\nworst slack min nan\n",
    "worst slack max 1.0\nworst slack min 0.5\nworst slack min 0.7\n",
])
def test_incomplete_or_garbled_timing_fails(text):
    with pytest.raises(FlowError):
        agc_flow.worst_slack(text)


def test_drc_report_markers_counted():
    assert agc_flow.drc_markers(agc_flow.read_report(CASES / "agc_flow_drc.rpt")) == 3
    assert agc_flow.drc_markers("") == 0


def test_layout_summary():
    text = agc_flow.read_report(CASES / "agc_flow_layout.rpt")
    assert agc_flow.layout_summary(text) == (0, 0, 1444, pytest.approx(220.84), pytest.approx(220.84))
    counted = "drc_markers 3\nantenna_nets 2\ncells 10\ndie_um 50 60\n"
    assert agc_flow.layout_summary(counted)[:2] == (3, 2)


@pytest.mark.parametrize("text", [
    "",
    "drc_markers 0\ncells 1444\ndie_um 220.84 220.84\n",
    "drc_markers x\nantenna_nets 0\ncells 1444\ndie_um 220.84 220.84\n",
    "drc_markers 0\nantenna_nets 0\ncells 1444\ndie_um 220.84\n",
    "drc_markers 0\nantenna_nets 0\nantenna_nets 1\ncells 1444\ndie_um 220.84 220.84\n",
])
def test_incomplete_or_garbled_summary_fails(text):
    with pytest.raises(FlowError):
        agc_flow.layout_summary(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        agc_flow.read_report(tmp_path / "timing_slow.rpt")


@pytest.mark.parametrize("recipe", ["false", "true"])
def test_failed_flow_prints_no_figure(tmp_path, recipe):
    # a flow that stops, and one that ends without a routed database
    flow = tmp_path / "flow"
    flow.mkdir()
    (flow / "Makefile").write_text(f"finish:\n\t{recipe}\n")
    result = subprocess.run([sys.executable, str(SCRIPT), "--work", str(tmp_path / "work")],
                            capture_output=True, text=True, env={**os.environ, "FLOW_HOME": str(flow)})
    assert result.returncode != 0
    assert " = " not in result.stdout
