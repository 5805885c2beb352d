"""Figures of the chirp_fsm flow bench, read from small report excerpts."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

ReportError = figures.ReportError


def case(name):
    return (CASES / name).read_text()


# slack report

def test_worst_slacks_of_known_report():
    # setup is worst at slow, listed first, and hold at fast, listed last
    assert figures.worst_slacks(case("flow_slacks.txt")) == {"setup": 1.5765, "hold": 0.0917}


def test_worst_slack_in_either_order_and_sign():
    text = "hold fast 0.3000\nsetup fast -0.2500\nhold slow 0.1200\nsetup slow 0.4000\n"
    assert figures.worst_slacks(text) == {"setup": -0.25, "hold": 0.12}
    text = "setup slow -0.2500\nhold slow 0.3000\nsetup fast 0.4000\nhold fast 0.1200\n"
    assert figures.worst_slacks(text) == {"setup": -0.25, "hold": 0.12}


@pytest.mark.parametrize("text, message", [
    ("", "no slack for setup at slow"),
    ("setup slow 1.0\nhold slow 0.1\nsetup fast 1.0\n", "no slack for hold at fast"),
    ("setup slow 1.0\nsetup slow 0.9\nhold slow 0.1\nsetup fast 1.0\nhold fast 0.1\n", "second setup slack at slow"),
    ("setup slow 1.2.3\nhold slow 0.1\nsetup fast 1.0\nhold fast 0.1\n", "not a number"),
    ("setup slow 1e+30\nhold slow 0.1\nsetup fast 1.0\nhold fast 0.1\n", "no constrained path"),
    ("setup slow nan\nhold slow 0.1\nsetup fast 1.0\nhold fast 0.1\n", "no constrained path"),
    ("setup typical 1.0\nhold slow 0.1\nsetup fast 1.0\nhold fast 0.1\n", "cannot read"),
    ("setup slow 1.0 ns\nhold slow 0.1\nsetup fast 1.0\nhold fast 0.1\n", "cannot read"),
])
def test_garbled_slack_report_fails(text, message):
    with pytest.raises(ReportError, match=message):
        figures.worst_slacks(text)


# router's DRC report and log

def test_drc_report_entries():
    assert figures.drc_entries(case("flow_drc.rpt")) == 3
    assert figures.drc_entries("") == 0


def test_garbled_drc_report_fails():
    text = case("flow_drc.rpt").replace("violation type: Short", "viol Short")
    with pytest.raises(ReportError, match="line 7"):
        figures.drc_entries(text)
    with pytest.raises(ReportError, match="line 1"):
        figures.drc_entries("\tsrcs: net:VDD net:code[5]\n")


def test_route_log_takes_last_counts():
    assert figures.route_log_counts(case("flow_route.log")) == (3, 1)


def test_route_log_without_counts_fails():
    log = case("flow_route.log")
    with pytest.raises(ReportError, match="router did not finish"):
        figures.route_log_counts(log.replace("Number of violations", "Number of vias"))
    with pytest.raises(ReportError, match="no antenna check"):
        figures.route_log_counts(log.replace("ANT-0002", "ANT-0003"))


# whole bench

def test_figures_of_known_run(capsys):
    paths = [str(CASES / name) for name in ("flow_slacks.txt", "flow_drc.rpt", "flow_route.log")]
    assert figures.main(["figures.py", *paths]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 1.5765",
        "hold_slack_ns = 0.0917",
        "violations = 4",
    ]


def test_report_and_log_that_disagree_fail():
    with pytest.raises(ReportError, match="lists 0 violations and the route log 3"):
        figures.figures(case("flow_slacks.txt"), "", case("flow_route.log"))


def test_missing_report_fails(tmp_path, capsys):
    paths = [str(CASES / "flow_slacks.txt"), str(tmp_path / "5_route_drc.rpt"), str(CASES / "flow_route.log")]
    assert figures.main(["figures.py", *paths]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cannot read" in captured.err and "5_route_drc.rpt" in captured.err
