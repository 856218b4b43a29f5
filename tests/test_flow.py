# Flow report parsing tests

import os

import pytest

from flow.reports import ReportError, corner_slack, latch_margin, route_violations

# The slack cases are slack.tcl's logs of one run of python3 -m flow.run_flow at 1000 ns, at the slow and
# the fast corner. flow_route_dirty is a routing of the same block stopped after its second iteration.
CASES = os.path.join(os.path.dirname(__file__), "cases")
SLOW = "flow_slack_gating_slow.log"
FAST = "flow_slack_gating_fast.log"


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# slack

def test_slack_of_routed_block():
    slacks = corner_slack(case(SLOW), "slow")
    assert slacks["setup"].slack == pytest.approx(98.3528)
    assert slacks["setup"].path() == "clock_enable$_DLATCH_P_/Q to cmp_clk"
    assert slacks["hold"].slack == pytest.approx(0.3864)
    assert slacks["hold"].path() == "clk to cmp_clk"


def test_gating_check_of_routed_block():
    slacks = corner_slack(case(FAST), "fast")
    assert slacks["gating_setup"].slack == pytest.approx(299.4083)
    assert slacks["gating_hold"].slack == pytest.approx(0.3150)
    assert slacks["gating_hold"].path() == "clock_enable$_DLATCH_P_/Q to _57_/B_N against _57_/A"
    assert slacks["hold"].slack == pytest.approx(0.1329)


def test_tight_gating_hold_is_the_worst_hold():
    text = case(FAST).replace("gating_hold_end _57_/B_N 0.3150", "gating_hold_end _57_/B_N 0.0200")
    slacks = corner_slack(text, "fast")
    assert slacks["hold"].slack == pytest.approx(0.02)
    assert slacks["hold"].end == "_57_/B_N against _57_/A"


def test_negative_gating_setup_is_the_worst_setup():
    text = case(SLOW).replace("gating_setup_end _57_/B_N 298.8884", "gating_setup_end _57_/B_N -0.2500")
    assert corner_slack(text, "slow")["setup"].slack == pytest.approx(-0.25)


def test_borrowing_latch_counts_its_window():
    text = case(SLOW)
    block = text[text.index("begin latch"):text.index("end latch")]
    assert latch_margin(block, "latch") == pytest.approx(499.7978 - 200.0807)


def test_tight_latch_window_is_worst():
    text = case(SLOW).replace("actual time borrow                    200.0807\n",
                              "actual time borrow                    499.7000\n")
    slacks = corner_slack(text, "slow")
    assert slacks["setup"].slack == pytest.approx(0.0978)
    assert slacks["setup"].path() == "rst_n to clock_enable$_DLATCH_P_/D"


def test_negative_latch_slack_stays():
    text = case(SLOW).replace("clock_enable$_DLATCH_P_/D 1 0.0000", "clock_enable$_DLATCH_P_/D 1 -0.5000")
    assert corner_slack(text, "slow")["setup"].slack == pytest.approx(-0.5)


def test_negative_hold_is_worst():
    text = case(SLOW).replace("hold_end code[3] 0.9462", "hold_end code[3] -0.0100")
    slacks = corner_slack(text, "slow")
    assert slacks["hold"].slack == pytest.approx(-0.01)
    assert slacks["hold"].path() == "trial[3]$_DFFE_PN0P_/Q to code[3]"


@pytest.mark.parametrize("old, new, says", [
    ("end of report", "", "stops early"),
    ("begin check_setup\n", "begin check_setup\nWarning: There is 1 unconstrained endpoint.\n", "check_setup"),
    ("begin check_setup\n", "", "begin check_setup"),
    ("setup_end cmp_clk 0 98.3528", "setup_end cmp_clk 0 nan", "unparsed"),
    ("setup_end cmp_clk 0 98.3528 clock_enable$_DLATCH_P_/Q", "setup_end cmp_clk 0 98.3528", "unparsed"),
    ("hold_end cmp_clk 0.3864 clk", "hold_end cmp_clk slack 0.3864 clk", "unparsed"),
    ("gating_hold_end _57_/B_N 0.7965 clock_enable$_DLATCH_P_/Q _57_/A",
     "gating_hold_end _57_/B_N 0.7965 clock_enable$_DLATCH_P_/Q", "unparsed"),
    ("gating_setup_end", "# gating_setup_end", "0 gating setup checks"),
    ("gating_hold_end", "# gating_hold_end", "0 gating hold checks"),
    ("max time borrow", "max borrow", "max time borrow"),
    ("begin latch clock_enable$_DLATCH_P_/D", "begin latch other/D", "begin latch"),
])
def test_garbled_slack_report_fails(old, new, says):
    text = case(SLOW)
    assert old in text
    with pytest.raises(ReportError, match=says):
        corner_slack(text.replace(old, new, 1), "slow")


def test_second_gating_check_fails():
    text = case(SLOW)
    line = next(line for line in text.splitlines() if line.startswith("gating_setup_end"))
    with pytest.raises(ReportError, match="2 gating setup checks"):
        corner_slack(text.replace(line, f"{line}\n{line.replace('_57_', '_99_')}"), "slow")


def test_report_without_ends_fails():
    text = "\n".join(line for line in case(SLOW).splitlines() if not line.startswith("hold_end"))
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
