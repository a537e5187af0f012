# ============================================================================
# test_flow.py : tests of the flow script's report parsing
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_run)

FlowError = flow_run.FlowError


# ----------------------------------------------------------------------------
# Timing report
# ----------------------------------------------------------------------------

def sta_report(**changes):
    figures = {name: 0.125 * (index + 1) for index, name in enumerate(flow_run.STA_FIGURES)}
    figures.update(changes)
    lines = ["Startpoint: CEN (input port clocked by clk)"]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def test_figures_read_back():
    figures = flow_run.parse_figures(sta_report(setup_slack_ns=-0.25, power_uw=1.5e1),
                                     flow_run.STA_FIGURES)
    assert figures["setup_slack_ns"] == -0.25
    assert figures["hold_slack_ns"] == 0.25
    assert figures["power_uw"] == 15.0


def test_missing_figure_fails():
    text = "\n".join(line for line in sta_report().splitlines()
                     if not line.startswith("hold_slack_ns"))
    with pytest.raises(FlowError, match="hold_slack_ns"):
        flow_run.parse_figures(text, flow_run.STA_FIGURES)


def test_garbled_figure_fails():
    with pytest.raises(FlowError, match="not a number"):
        flow_run.parse_figures(sta_report(setup_slack_ns="INF"), flow_run.STA_FIGURES)


def test_repeated_figure_fails():
    text = sta_report() + "setup_slack_ns = 1.0\n"
    with pytest.raises(FlowError, match="twice"):
        flow_run.parse_figures(text, flow_run.STA_FIGURES)


def test_empty_report_fails():
    with pytest.raises(FlowError):
        flow_run.parse_figures("", flow_run.STA_FIGURES)


# ----------------------------------------------------------------------------
# Route log
# ----------------------------------------------------------------------------

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 40.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO GRT-0012] Found 7 antenna violations.
[INFO ANT-0002] Found 9 net violations.
[INFO ANT-0001] Found 9 pin violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 4 pin violations.
"""


def test_violations_add_last_counts():
    assert flow_run.route_violations(ROUTE_LOG) == 5


def test_clean_route_is_zero():
    text = ROUTE_LOG.replace("= 3.", "= 0.").replace("Found 2 net", "Found 0 net")
    assert flow_run.route_violations(text) == 0


def test_route_log_without_drc_count_fails():
    text = "\n".join(line for line in ROUTE_LOG.splitlines() if "DRT-0199" not in line)
    with pytest.raises(FlowError, match="detailed-route"):
        flow_run.route_violations(text)


def test_route_log_without_antenna_count_fails():
    text = "\n".join(line for line in ROUTE_LOG.splitlines() if "ANT-0002" not in line)
    with pytest.raises(FlowError, match="antenna"):
        flow_run.route_violations(text)


# ----------------------------------------------------------------------------
# Worst over corners
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast", [(0.45, 4.09), (4.09, 0.45), (-0.2, 0.3), (0.3, -0.2)])
def test_worst_is_least_in_either_order(slow, fast):
    by_corner = {"slow": {"hold_slack_ns": slow}, "fast": {"hold_slack_ns": fast},
                 "typical": {"hold_slack_ns": 2.0}}
    assert flow_run.worst(by_corner, "hold_slack_ns") == min(slow, fast)


def test_typical_corner_does_not_set_the_worst():
    by_corner = {"slow": {"setup_slack_ns": 0.5}, "fast": {"setup_slack_ns": 4.0},
                 "typical": {"setup_slack_ns": -1.0}}
    assert flow_run.worst(by_corner, "setup_slack_ns") == 0.5
