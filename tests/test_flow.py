import importlib.util
import os

import pytest

FIGURES = os.path.join(os.path.dirname(__file__), "..", "flow", "figures.py")
spec = importlib.util.spec_from_file_location("flow_figures", FIGURES)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def timing_path(corner, slack):
    state = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: sync[0]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)\n"
            f"Endpoint: strobe (output port clocked by clk)\n"
            f"Path Group: clk\nPath Type: max\nCorner: {corner}\n\n"
            f"  Delay    Time   Description\n  7.0000   7.0000   data required time\n"
            f"  {slack:.4f}   slack ({state})\n\n")


# ROUTING

def route_files(tmp_path, logged, listed, finished=True):
    log = "[INFO DRT-0195] Start detailed routing.\n"
    log += f"[INFO DRT-0199]   Number of violations = {logged + 3}.\n"
    log += f"[INFO DRT-0199]   Number of violations = {logged}.\n"
    if finished:
        log += "[INFO DRT-0198] Complete detail routing.\n"
    (tmp_path / "5_2_route.log").write_text(log)
    report = "".join(f"violation type: Short\n  srcs: net{index}\n" for index in range(listed))
    (tmp_path / "5_route_drc.rpt").write_text(report)


def test_route_violations_take_the_last_count(tmp_path):
    route_files(tmp_path, 2, 2)
    assert flow.route_violations(tmp_path, tmp_path) == 2


def test_route_clean(tmp_path):
    route_files(tmp_path, 0, 0)
    assert flow.route_violations(tmp_path, tmp_path) == 0


def test_route_report_and_log_must_agree(tmp_path):
    route_files(tmp_path, 0, 1)
    with pytest.raises(flow.ReportError):
        flow.route_violations(tmp_path, tmp_path)


def test_unfinished_routing_fails(tmp_path):
    route_files(tmp_path, 0, 0, finished=False)
    with pytest.raises(flow.ReportError):
        flow.route_violations(tmp_path, tmp_path)


# TIMING

@pytest.mark.parametrize("slacks", [(0.5, -0.1), (-0.1, 0.5)])
def test_worst_slack_in_either_order(tmp_path, slacks):
    path = tmp_path / "timing_setup_slow.rpt"
    path.write_text("".join(timing_path("slow", slack) for slack in slacks))
    assert flow.worst_slack(path, "slow") == pytest.approx(-0.1)


def test_a_path_at_the_other_corner_fails(tmp_path):
    path = tmp_path / "timing_hold_fast.rpt"
    path.write_text(timing_path("fast", 0.2) + timing_path("slow", 0.3))
    with pytest.raises(flow.ReportError):
        flow.worst_slack(path, "fast")


def test_garbled_slack_fails(tmp_path):
    path = tmp_path / "timing_hold_fast.rpt"
    path.write_text(timing_path("fast", 0.2).replace("slack (MET)", "slak"))
    with pytest.raises(flow.ReportError):
        flow.worst_slack(path, "fast")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.worst_slack(tmp_path / "timing_setup_slow.rpt", "slow")


# CONSTRAINTS

def constraint_files(tmp_path, sdc, unchecked=""):
    (tmp_path / "timing_read.sdc").write_text(sdc)
    (tmp_path / "timing_check.rpt").write_text(unchecked)


def test_derates_held(tmp_path):
    constraint_files(tmp_path, "set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n")
    flow.check_constraints(tmp_path)


def test_a_dropped_derate_fails(tmp_path):
    constraint_files(tmp_path, "set_timing_derate -early 0.95\n")
    with pytest.raises(flow.ReportError):
        flow.check_constraints(tmp_path)


def test_unconstrained_endpoints_fail(tmp_path):
    constraint_files(tmp_path, "set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n",
                     "Warning: There is 1 unconstrained endpoint.\n")
    with pytest.raises(flow.ReportError):
        flow.check_constraints(tmp_path)
