# ---------------------------------------------------------------------------
# test_flow_report.py : routed slack, violations and committed views
# ---------------------------------------------------------------------------
import pytest

import flow_report
from flow_report import FlowReportError

TIMING = """
[INFO ORD-0030] Using 1 thread(s).
setup_slack slow = 3.5000
hold_slack slow = 0.6000
setup_slack fast = 4.2500
hold_slack fast = 0.1250
Startpoint: tm (input port)
slew_violations = 0
capacitance_violations = 2
fanout_violations = 1
antenna_violations = 3
"""

DRC = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>m1.1</name></category>
  <category><name>npc.2</name></category>
 </categories>
 <cells><cell><name>rms_ctrl</name></cell></cells>
 <items>
{items}
 </items>
</report-database>
"""
ITEM = "  <item><category>'m1.1'</category><cell>rms_ctrl</cell><values><value>box</value></values></item>"

ROUTE_LOG = """
[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""
ROUTE_REPORT = """violation type: Short
    srcs: net:_011_ net:_012_
    bbox = ( 10.1, 4.2 ) - ( 10.3, 4.4 ) on Layer met1
violation type: EOL
    srcs: net:_020_
    bbox = ( 20.1, 8.2 ) - ( 20.3, 8.4 ) on Layer met2
"""


# ---------------------------------------------------------------------------
# Timing report
# ---------------------------------------------------------------------------
def test_known_timing():
    slacks, counts = flow_report.read_timing(TIMING)
    assert slacks == {("setup", "slow"): 3.5, ("hold", "slow"): 0.6, ("setup", "fast"): 4.25,
                      ("hold", "fast"): 0.125}
    assert counts == {"slew": 0, "capacitance": 2, "fanout": 1, "antenna": 3}


def test_worse_corner_in_both_orders():
    counts = {"slew": 0, "capacitance": 0, "fanout": 0, "antenna": 0}
    slow_worse = {("setup", "slow"): -0.2, ("setup", "fast"): 1.0, ("hold", "slow"): 0.3, ("hold", "fast"): 0.05}
    fast_worse = {("setup", "slow"): 1.0, ("setup", "fast"): -0.2, ("hold", "slow"): 0.05, ("hold", "fast"): 0.3}
    for slacks in (slow_worse, fast_worse):
        found = flow_report.combine(slacks, counts, 0, 0)
        assert found["setup_slack_ns"] == -0.2
        assert found["hold_slack_ns"] == 0.05


def test_violations_add_up():
    slacks, counts = flow_report.read_timing(TIMING)
    found = flow_report.combine(slacks, counts, 5, 7)
    assert (found["routing_violations"], found["antenna_violations"], found["drc_violations"],
            found["electrical_violations"]) == (5, 3, 7, 3)
    assert found["violations"] == 18


@pytest.mark.parametrize("broken", [
    TIMING.replace("hold_slack fast = 0.1250\n", ""),
    TIMING.replace("antenna_violations = 3\n", ""),
    TIMING.replace("= 0.1250", "= fast"),
    TIMING.replace("= 0.1250", "= nan"),
    TIMING.replace("fanout_violations = 1", "fanout_violations = -1"),
    TIMING + "setup_slack slow = 9.0\n",
    TIMING + "setup_slack typical = 9.0\n",
    "",
])
def test_broken_timing_fails(broken):
    with pytest.raises(FlowReportError):
        flow_report.read_timing(broken)


# ---------------------------------------------------------------------------
# Router and DRC reports
# ---------------------------------------------------------------------------
def test_route_violations():
    assert flow_report.route_violations("", ROUTE_LOG.format(last=0)) == 0
    assert flow_report.route_violations(ROUTE_REPORT, ROUTE_LOG.format(last=2)) == 2


def test_route_takes_the_larger_count_in_both_orders():
    assert flow_report.route_violations(ROUTE_REPORT, ROUTE_LOG.format(last=0)) == 2
    assert flow_report.route_violations("", ROUTE_LOG.format(last=4)) == 4


def test_broken_route_reports_fail():
    with pytest.raises(FlowReportError):
        flow_report.route_violations("something went wrong\n", ROUTE_LOG.format(last=0))
    with pytest.raises(FlowReportError):
        flow_report.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowReportError):
        flow_report.route_violations("", ROUTE_LOG.format(last="many"))


def test_drc_items():
    assert flow_report.drc_violations(DRC.format(items="")) == 0
    assert flow_report.drc_violations(DRC.format(items="\n".join([ITEM] * 3))) == 3


def test_broken_drc_reports_fail():
    with pytest.raises(FlowReportError):
        flow_report.drc_violations(DRC.format(items=ITEM)[:-40])
    with pytest.raises(FlowReportError):
        flow_report.drc_violations(DRC.format(items="").replace("report-database", "database"))
    with pytest.raises(FlowReportError):
        flow_report.drc_violations(DRC.format(items="").split("<categories>")[0] + " <items/>\n</report-database>")


def test_missing_run_fails(tmp_path):
    with pytest.raises(FlowReportError):
        flow_report.figures(tmp_path)


def test_whole_run(tmp_path):
    reports = tmp_path / flow_report.REPORTS
    logs = tmp_path / flow_report.LOGS
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (tmp_path / "report.log").write_text(TIMING)
    (reports / "5_route_drc.rpt").write_text(ROUTE_REPORT)
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(last=2))
    (reports / "6_drc.lyrdb").write_text(DRC.format(items=ITEM))
    _, found = flow_report.figures(tmp_path)
    assert found["setup_slack_ns"] == 3.5 and found["hold_slack_ns"] == 0.125
    assert found["violations"] == 2 + 3 + 1 + 3


# ---------------------------------------------------------------------------
# Committed views
# ---------------------------------------------------------------------------
def test_view_text_fixes_the_date():
    first = flow_report.view_text("flow/rms_ctrl_final.spef", '*SPEF "x"\n*DATE "10:00 Monday"\n*1 a\n')
    second = flow_report.view_text("flow/rms_ctrl_final.spef", '*SPEF "x"\n*DATE "11:30 Friday"\n*1 a\n')
    assert first == second
    assert first.splitlines()[1].startswith("// rms_ctrl_final.spef : ")
    assert first.splitlines()[4] == '*DATE ""'


def test_stale_views(tmp_path):
    run = tmp_path / "run"
    root = tmp_path / "root"
    (run / flow_report.RESULTS).mkdir(parents=True)
    (root / "flow").mkdir(parents=True)
    (run / flow_report.RESULTS / "6_final.v").write_text("module rms_ctrl ();\nendmodule\n")
    (run / flow_report.RESULTS / "6_final.spef").write_text('*SPEF "x"\n*DATE "today"\n')
    assert flow_report.stale_views(run, root) == list(flow_report.VIEWS)
    flow_report.update_views(run, root)
    assert flow_report.stale_views(run, root) == []
    (run / flow_report.RESULTS / "6_final.v").write_text("module rms_ctrl (a);\nendmodule\n")
    assert flow_report.stale_views(run, root) == ["flow/rms_ctrl_final.v"]
