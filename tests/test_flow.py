"""Short tests of the flow bench's report reading (scripts/flow_bench.py)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import flow_bench  # noqa: E402
from flow_bench import (ReportError, count_drc_report, figures, parse_finish_metrics,  # noqa: E402
                        parse_route_log, parse_sta, read_text)

CASES = Path(__file__).resolve().parent / "cases" / "flow"
ROUTE_LOG = (CASES / "route_log.txt").read_text()  # excerpt of a routed run's 5_2_route.log
STA_LOG = (CASES / "sta_log.txt").read_text()  # flow/final_sta.tcl on that run's 6_final.odb
FINISH = (CASES / "finish_report.json").read_text()  # that run's 6_report.json, timing part

# the router's DRC report with two records, as detailed_route writes it
DRC_TWO = """\
violation type: Short
\tsrcs: net:_0123_ net:_0456_
\tbbox = ( 40.32, 61.11 ) - ( 40.52, 61.31 ) on Layer Metal2
violation type: Metal2.b
\tsrcs: net:clknet_0_clk
\tbbox = ( 80.64, 22.68 ) - ( 80.85, 22.92 ) on Layer Metal2
"""


def test_known_reports_give_the_run_figures():
    fig = figures(ROUTE_LOG, "", "", STA_LOG, FINISH)
    assert fig["drc"] == 0 and fig["antenna"] == 0 and fig["violations"] == 0
    assert fig["setup_slack_ns"] == pytest.approx(148.9514)  # slow corner's
    assert fig["hold_slack_ns"] == pytest.approx(0.0956)  # fast corner's
    assert fig["slacks"][("slow", "hold")] == pytest.approx(0.3070)
    assert fig["slacks"][("fast", "setup")] == pytest.approx(149.4567)


def test_route_log_takes_the_last_count_after_the_iterations():
    assert parse_route_log(ROUTE_LOG) == (0, 0)
    log = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 2.")
    log = log.replace("Found 0 net violations.", "Found 3 net violations.")
    assert parse_route_log(log) == (2, 3)
    assert figures(log, DRC_TWO, "net _0123_\n", STA_LOG, FINISH)["violations"] == 5


def test_drc_report_records():
    assert count_drc_report("") == 0
    assert count_drc_report(DRC_TWO) == 2


def test_drc_report_disagreeing_with_the_log_fails():
    with pytest.raises(ReportError, match="records"):
        figures(ROUTE_LOG, DRC_TWO, "", STA_LOG, FINISH)


def test_missing_reports_fail(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        read_text(tmp_path / "5_2_route.log")
    with pytest.raises(ReportError):
        parse_route_log("")
    with pytest.raises(ReportError):
        parse_sta("")
    with pytest.raises(ReportError):
        parse_finish_metrics("")


def test_garbled_route_log_fails():
    with pytest.raises(ReportError, match="does not parse"):
        parse_route_log(ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = ?"))
    with pytest.raises(ReportError, match="does not parse"):
        parse_route_log(ROUTE_LOG.replace("Found 0 net violations.", "Found no net violations."))
    # cut before the router finished
    with pytest.raises(ReportError):
        parse_route_log(ROUTE_LOG.split("[INFO DRT-0198]")[0])
    # no antenna check after the route
    with pytest.raises(ReportError, match="antenna"):
        parse_route_log(ROUTE_LOG.split("[INFO GRT-0012]")[0])


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError, match="does not parse"):
        count_drc_report("DRC report could not be written\n")
    with pytest.raises(ReportError, match="does not parse"):
        count_drc_report("\tsrcs: net:a\n")  # a detail line without its record


def test_garbled_or_short_sta_output_fails():
    with pytest.raises(ReportError, match="does not parse"):
        parse_sta(STA_LOG.replace("sta fast hold 0.0956", "sta fast hold nan"))
    with pytest.raises(ReportError, match="missing"):
        parse_sta(STA_LOG.replace("sta fast hold 0.0956", ""))
    with pytest.raises(ReportError, match="twice"):
        parse_sta(STA_LOG + "\nsta slow setup 1.0\n")
    with pytest.raises(ReportError, match="antenna"):
        parse_sta(STA_LOG.replace("sta antenna_nets 0", ""))


def test_antenna_on_the_final_layout_counts():
    fig = figures(ROUTE_LOG, "", "", STA_LOG.replace("sta antenna_nets 0", "sta antenna_nets 4"),
                  FINISH)
    assert fig["violations"] == 4


def test_antenna_report_against_a_clean_log_fails():
    with pytest.raises(ReportError, match="drt_antennas"):
        figures(ROUTE_LOG, "", "Net _0123_ ratio 450\n", STA_LOG, FINISH)


def test_slacks_must_agree_with_the_flow_metrics():
    finish = FINISH.replace("0.0956274", "-0.2")
    with pytest.raises(ReportError, match="hold slack"):
        figures(ROUTE_LOG, "", "", STA_LOG, finish)
    with pytest.raises(ReportError, match="finish__timing__hold__ws"):
        parse_finish_metrics(FINISH.replace('"finish__timing__hold__ws"', '"other"'))


def test_bench_fails_without_the_flow(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))  # no Makefile there
    assert flow_bench.main() == 1
    assert "=" not in capsys.readouterr().out
