"""Tests of flow/reports.py on excerpts of the decimator's flow runs (tests/cases/flow_*):
the router's DRC report and log after a full route (clean) and after two iterations
(flow_*_short, 156 violations), flow/sta.tcl's reports at both corners, one at a 5 ns
clock (flow_sta_tight, setup-limited) and one without output delays (flow_sta_noout)."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import reports  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# routing violations

def test_clean_route():
    assert reports.drc_violations(case("flow_drc_clean.rpt"), case("flow_route_clean.log")) == 0


def test_short_route():
    assert reports.drc_violations(case("flow_drc_short.rpt"), case("flow_route_short.log")) == 156


def test_report_and_log_disagree():
    with pytest.raises(reports.ReportError, match="router's last count"):
        reports.drc_violations(case("flow_drc_short.rpt"), case("flow_route_clean.log"))
    with pytest.raises(reports.ReportError, match="router's last count"):
        reports.drc_violations(case("flow_drc_clean.rpt"), case("flow_route_short.log"))


def test_route_log_without_count():
    log = case("flow_route_clean.log").replace("Number of violations", "Number of vias")
    with pytest.raises(reports.ReportError, match="no 'Number of violations'"):
        reports.drc_violations(case("flow_drc_clean.rpt"), log)
    with pytest.raises(reports.ReportError):
        reports.drc_violations(case("flow_drc_clean.rpt"), "")


def test_garbled_drc_report():
    report = case("flow_drc_short.rpt")
    with pytest.raises(reports.ReportError, match="not understood"):
        reports.drc_violations(report.replace("violation type: Short", "violation: Short", 1),
                               case("flow_route_short.log"))
    with pytest.raises(reports.ReportError, match="no bbox"):
        reports.drc_violations(report.replace("\tbbox = ", "\tbox = ", 1), case("flow_route_short.log"))
    with pytest.raises(reports.ReportError, match="not understood"):
        reports.drc_violations("\tbbox = (0, 0) - (1, 1) on Layer Metal2\n", case("flow_route_clean.log"))


# slack

KNOWN = {
    ("flow_sta_slow.rpt", "slow"): (7.2731, 0.1586),
    ("flow_sta_fast.rpt", "fast"): (8.7707, 0.1122),
    ("flow_sta_tight.rpt", "slow"): (-0.7269, -0.2414),
}


@pytest.mark.parametrize("name,corner", list(KNOWN))
def test_known_slack(name, corner):
    setup, hold = KNOWN[(name, corner)]
    slack = reports.corner_slack(case(name), corner)
    assert slack["setup"] == pytest.approx(setup, abs=1e-9)
    assert slack["hold"] == pytest.approx(hold, abs=1e-9)
    assert slack["worst"] == pytest.approx(min(setup, hold), abs=1e-9)


def swap_sections(text):
    head, rest = text.split("== setup ==\n")
    setup, rest = rest.split("== hold ==\n")
    hold, tail = rest.split("== end ==\n")
    return head + "== hold ==\n" + hold + "== setup ==\n" + setup + "== end ==\n" + tail


def test_worst_in_both_orders():
    # hold limits the slow report, setup the tight one; either section may come first
    assert reports.corner_slack(case("flow_sta_slow.rpt"), "slow")["worst"] == pytest.approx(0.1586)
    assert reports.corner_slack(case("flow_sta_tight.rpt"), "slow")["worst"] == pytest.approx(-0.7269)
    for name, corner in KNOWN:
        assert reports.corner_slack(swap_sections(case(name)), corner) == reports.corner_slack(case(name), corner)


def test_wrong_corner():
    with pytest.raises(reports.ReportError, match="corner slow"):
        reports.corner_slack(case("flow_sta_fast.rpt"), "slow")


def test_unconstrained_outputs_fail():
    with pytest.raises(reports.ReportError, match="check_setup"):
        reports.corner_slack(case("flow_sta_noout.rpt"), "fast")


@pytest.mark.parametrize("old,new,message", [
    ("slack (MET)", "slack met", "slack lines"),
    ("Path Type: min", "Path Type: max", "path type"),
    ("== hold ==", "== holds ==", "no section 'hold'"),
    ("== end ==", "", "no section 'end'"),
    ("Found 0 partially", "Found 2 partially", "partially unannotated"),
    (" clkload7/X\n", " _3718_/Y\n", "unannotated drivers: _3718_/Y"),
    (" clkload7/X\n", "", "41 unannotated drivers reported, 40 listed"),
])
def test_garbled_timing_report(old, new, message):
    text = case("flow_sta_slow.rpt")
    assert old in text
    with pytest.raises(reports.ReportError, match=message):
        reports.corner_slack(text.replace(old, new, 1), "slow")


def test_no_paths():
    text = case("flow_sta_slow.rpt")
    head, rest = text.split("== hold ==\n")
    _, tail = rest.split("== end ==\n")
    with pytest.raises(reports.ReportError, match="no paths"):
        reports.corner_slack(head + "== hold ==\nNo paths found.\n== end ==\n" + tail, "slow")


def test_empty_or_cut_timing_report():
    with pytest.raises(reports.ReportError):
        reports.corner_slack("", "slow")
    text = case("flow_sta_slow.rpt")
    with pytest.raises(reports.ReportError):
        reports.corner_slack(text[: len(text) // 2], "slow")


# size

def test_cells_and_area():
    log = case("flow_final.log")
    assert reports.cell_count(log) == 14320 - 11836
    assert reports.design_area(log) == (34782.0, 46.0)


def test_garbled_size():
    log = case("flow_final.log")
    with pytest.raises(reports.ReportError, match="add up"):
        reports.cell_count(log.replace("14320", "14321"))
    with pytest.raises(reports.ReportError, match="Cell type report"):
        reports.cell_count(log.replace("Cell type report:", "Cell report:"))
    with pytest.raises(reports.ReportError, match="Design area"):
        reports.design_area(log.replace("um^2", "um2"))
