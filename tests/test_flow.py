# Flow report parsing tests

import os

import pytest

from flow.reports import ReportError, corner_slack, latch_margin, route_violations

# The cases are outputs of python3 -m flow.run_flow at 1000 ns (flow_slack_slow.log is the slow corner's
# slack.tcl log). flow_route_dirty is the same block's detailed routing stopped after its second iteration.
CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# slack

def test_slack_of_routed_block():
    setup, hold = corner_slack(case("flow_slack_slow.log"), "slow")
    assert setup == pytest.approx(98.9537)
    assert hold == pytest.approx(0.3049)


def test_borrowing_latch_counts_its_window():
    text = case("flow_slack_slow.log")
    block = text[text.index("begin latch"):text.index("end latch")]
    assert latch_margin(block, "latch") == pytest.approx(499.7977 - 200.0805)


def test_tight_latch_window_is_worst():
    text = case("flow_slack_slow.log").replace("actual time borrow                    200.0805\n",
                                                "actual time borrow                    499.7000\n")
    setup, _ = corner_slack(text, "slow")
    assert setup == pytest.approx(0.0977)


def test_negative_latch_slack_stays():
    text = case("flow_slack_slow.log").replace("clock_enable$_DLATCH_P_/D 1 0.0000", "clock_enable$_DLATCH_P_/D 1 -0.5000")
    setup, _ = corner_slack(text, "slow")
    assert setup == pytest.approx(-0.5)


def test_negative_hold_is_worst():
    text = case("flow_slack_slow.log").replace("hold_end code[3] 0.3049", "hold_end code[3] -0.0100")
    _, hold = corner_slack(text, "slow")
    assert hold == pytest.approx(-0.01)


@pytest.mark.parametrize("old, new, says", [
    ("end of report", "", "stops early"),
    ("begin check_setup\n", "begin check_setup\nWarning: There is 1 unconstrained endpoint.\n", "check_setup"),
    ("begin check_setup\n", "", "begin check_setup"),
    ("setup_end cmp_clk 0 98.9537", "setup_end cmp_clk 0 nan", "unparsed"),
    ("hold_end busy 1.0548", "hold_end busy slack 1.0548", "unparsed"),
    ("max time borrow", "max borrow", "max time borrow"),
    ("begin latch clock_enable$_DLATCH_P_/D", "begin latch other/D", "begin latch"),
])
def test_garbled_slack_report_fails(old, new, says):
    text = case("flow_slack_slow.log")
    assert old in text
    with pytest.raises(ReportError, match=says):
        corner_slack(text.replace(old, new, 1), "slow")


def test_report_without_ends_fails():
    text = "\n".join(line for line in case("flow_slack_slow.log").splitlines() if not line.startswith("hold_end"))
    with pytest.raises(ReportError, match="no hold end"):
        corner_slack(text, "slow")


def test_empty_slack_report_fails():
    with pytest.raises(ReportError):
        corner_slack("", "slow")


# routing

def test_clean_route():
    assert route_violations(case("flow_route_clean.log"), case("flow_route_clean_drc.rpt")) == 0


def test_route_with_violations():
    assert route_violations(case("flow_route_dirty.log"), case("flow_route_dirty_drc.rpt")) == 10


def test_route_counts_must_agree():
    with pytest.raises(ReportError, match="DRC report holds 0"):
        route_violations(case("flow_route_dirty.log"), "")


def test_route_log_without_count_fails():
    text = case("flow_route_clean.log").replace("Number of violations", "Number of markers")
    with pytest.raises(ReportError, match="Number of violations"):
        route_violations(text, "")


def test_unfinished_route_fails():
    text = case("flow_route_clean.log").replace("Complete detail routing", "")
    with pytest.raises(ReportError, match="did not complete"):
        route_violations(text, "")


# runner

def test_missing_report_stops_the_run(tmp_path, capsys):
    from flow import run_flow
    with pytest.raises(SystemExit) as stop:
        run_flow.read(str(tmp_path / "5_route_drc.rpt"))
    assert stop.value.code == 1
    assert "missing report" in capsys.readouterr().out


def test_flow_home_without_orfs_stops_the_run(tmp_path, monkeypatch, capsys):
    from flow import run_flow
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        run_flow.main([])
    assert stop.value.code == 1
    output = capsys.readouterr().out
    assert "no ORFS Makefile" in output
    assert "setup_slack_ns" not in output
