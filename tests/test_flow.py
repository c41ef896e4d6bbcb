# ==============================================================================
# test_flow.py : flow bench report parsing
# ==============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "bench/flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def path(start, end, kind, slack, verdict=None):
    verdict = verdict or ("MET" if slack >= 0 else "VIOLATED")
    return f"""Startpoint: {start} (rising edge-triggered flip-flop clocked by clk_ref)
Endpoint: {end}
          (rising edge-triggered flip-flop clocked by clk_ref)
Path Group: clk_ref
Path Type: {kind}

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk_ref (rise edge)
   0.4801    0.4801   clock network delay (propagated)
   0.3500    0.8301 ^ {start}/Q (sg13g2_dfrbpq_1)
             0.8301   data arrival time
-------------------------------------------------------------
            19.9597   data required time
            -0.8301   data arrival time
-------------------------------------------------------------
{slack:18.4f}   slack ({verdict})

"""


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_known_slack_positive_and_negative():
    assert flow.worst_slack(path("a", "b", "max", 1.7126), "max") == (1.7126, "b")
    assert flow.worst_slack(path("a", "b", "min", -0.0312), "min") == (-0.0312, "b")


def test_worst_of_several_paths_in_both_orders():
    first = path("trial[0]", "code[1]", "max", 0.8500)
    second = path("count[4]", "band[2]", "max", -0.4200)
    third = path("tag", "meta", "max", 2.1000)
    assert flow.worst_slack(first + second + third, "max") == (-0.42, "band[2]")
    assert flow.worst_slack(third + second + first, "max") == (-0.42, "band[2]")
    assert flow.worst_slack(path("a", "x", "min", 0.13) + path("c", "y", "min", 0.59),
                            "min") == (0.13, "x")
    assert flow.worst_slack(path("c", "y", "min", 0.59) + path("a", "x", "min", 0.13),
                            "min") == (0.13, "x")


def test_garbled_timing_reports_fail():
    with pytest.raises(flow.BenchError):
        flow.worst_slack("", "max")
    with pytest.raises(flow.BenchError):
        flow.worst_slack("No paths found.\n", "max")
    with pytest.raises(flow.BenchError):
        flow.worst_slack(path("a", "b", "max", 1.0).replace("1.0000   slack", "1.0x0   slack"), "max")
    with pytest.raises(flow.BenchError):
        flow.worst_slack(path("a", "b", "max", 0.5, verdict="VIOLATED"), "max")
    with pytest.raises(flow.BenchError):
        flow.worst_slack(path("a", "b", "min", 0.5), "max")
    with pytest.raises(flow.BenchError):
        lines = path("a", "b", "max", 0.5).splitlines(keepends=True)
        cut = "".join(line for line in lines if "slack (" not in line)
        flow.worst_slack(cut + path("c", "d", "max", 0.7), "max")


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

ROUTER_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 906.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
"""

VIOLATIONS = """violation type: Short
	srcs: net:_0412_ net:_0413_
	bbox = ( 101.28, 54.39 ) - ( 101.48, 54.45 ) on Layer Metal2
violation type: Metal Spacing
	srcs: net:_0777_ net:clk_ref
	bbox = ( 66.1, 12.0 ) - ( 66.3, 12.08 ) on Layer Metal3
"""


def test_violation_count_from_report_and_log():
    assert flow.route_violations("", ROUTER_LOG.format(last=0)) == 0
    assert flow.route_violations(VIOLATIONS, ROUTER_LOG.format(last=2)) == 2


def test_router_report_and_log_must_agree():
    with pytest.raises(flow.BenchError):
        flow.route_violations("", ROUTER_LOG.format(last=2))
    with pytest.raises(flow.BenchError):
        flow.route_violations(VIOLATIONS, ROUTER_LOG.format(last=0))
    with pytest.raises(flow.BenchError):
        flow.route_violations(VIOLATIONS, "")
    with pytest.raises(flow.BenchError):
        flow.route_violations("segmentation fault\n", ROUTER_LOG.format(last=0))
    with pytest.raises(flow.BenchError):
        flow.route_violations(VIOLATIONS + "Segmentation fault\n", ROUTER_LOG.format(last=2))


# ------------------------------------------------------------------------------
# Area and clean runs
# ------------------------------------------------------------------------------

def test_placed_area_takes_the_last_line():
    log = "Design area 33133 um^2 41% utilization.\nDesign area 34154 um^2 42% utilization.\n"
    assert flow.placed_area(log) == 34154.0
    with pytest.raises(flow.BenchError):
        flow.placed_area("Design area unknown\n")


def test_any_sta_message_fails():
    flow.check_clean("\n  \n", "sta")
    with pytest.raises(flow.BenchError):
        flow.check_clean("Warning: pll_ctrl.sdc line 12, port 'fbb' not found.\n", "sta")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.BenchError):
        flow.read(tmp_path / "5_route_drc.rpt")
