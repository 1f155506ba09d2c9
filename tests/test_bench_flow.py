from pathlib import Path

import pytest

import flow
from rakkel.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases/flow"


# slack reports

def test_worst_slack_of_a_met_report_whose_worst_path_comes_last():
    assert flow.read_slack(CASES / "setup_met.rpt") == pytest.approx(2.5587)


def test_worst_slack_of_a_violated_report_whose_worst_path_comes_first():
    assert flow.read_slack(CASES / "hold_violated.rpt") == pytest.approx(-0.0350)


def test_missing_report_fails(tmp_path):
    with pytest.raises(SimulationError, match="no report"):
        flow.read_slack(tmp_path / "7_slow_setup.rpt")


def test_garbled_slack_line_fails():
    with pytest.raises(SimulationError, match="does not read"):
        flow.read_slack(CASES / "garbled_slack.rpt")


def test_report_without_paths_fails():
    with pytest.raises(SimulationError, match="no path"):
        flow.read_slack(CASES / "no_paths.rpt")


def test_slack_whose_sign_disagrees_with_its_verdict_fails(tmp_path):
    report = tmp_path / "flipped.rpt"
    report.write_text((CASES / "setup_met.rpt").read_text().replace("2.5587   slack (MET)", "2.5587   slack (VIOLATED)"))

    with pytest.raises(SimulationError, match="is not VIOLATED"):
        flow.read_slack(report)


def test_path_cut_before_its_slack_fails(tmp_path):
    report = tmp_path / "cut.rpt"
    text = (CASES / "setup_met.rpt").read_text()
    report.write_text(text[:text.rindex("2.5587")])

    with pytest.raises(SimulationError, match="2 paths and 1 slacks"):
        flow.read_slack(report)


# routing violations

def test_clean_route_has_no_violations():
    assert flow.read_route_violations(CASES / "route_drc_clean.rpt", CASES / "route_clean.log") == (0, 0)


def test_route_violations_are_the_last_pass_and_the_antenna_nets():
    assert flow.read_route_violations(CASES / "route_drc.rpt", CASES / "route_two.log") == (2, 1)


def test_drc_report_that_disagrees_with_the_log_fails():
    with pytest.raises(SimulationError, match="lists 2 violations and the route log 0"):
        flow.read_route_violations(CASES / "route_drc.rpt", CASES / "route_clean.log")


def test_route_log_without_a_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")

    with pytest.raises(SimulationError, match="no violation count"):
        flow.read_route_violations(CASES / "route_drc_clean.rpt", log)


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(SimulationError, match="no report"):
        flow.read_route_violations(tmp_path / "5_route_drc.rpt", CASES / "route_clean.log")


# budget and metrics files

def test_budget_file_known_answer():
    assert flow.read_figure_file(CASES / "budget.txt", ("ref_period_ns", "port_budget_ns")) == {
        "ref_period_ns": 20.0, "port_budget_ns": 6.0}


def test_budget_file_missing_a_figure_fails():
    with pytest.raises(SimulationError, match="gives no fb_period_ns"):
        flow.read_figure_file(CASES / "budget.txt", ("ref_period_ns", "fb_period_ns"))


def test_garbled_budget_line_fails(tmp_path):
    budget = tmp_path / "7_budget.txt"
    budget.write_text("ref_period_ns = 20.0\nport_budget_ns = six\n")

    with pytest.raises(SimulationError, match="7_budget.txt: figure line 2 is garbled"):
        flow.read_figure_file(budget, ("ref_period_ns", "port_budget_ns"))


def test_metrics_without_a_key_fail(tmp_path):
    metrics = tmp_path / "6_report.json"
    metrics.write_text('{"finish__design__instance__count": 2359}')

    assert flow.read_metrics(metrics, ("finish__design__instance__count",)) == {
        "finish__design__instance__count": 2359.0}
    with pytest.raises(SimulationError, match="finish__design__die__area"):
        flow.read_metrics(metrics, ("finish__design__die__area",))
    metrics.write_text('{"finish__design__instance__count": ')
    with pytest.raises(SimulationError, match="does not read"):
        flow.read_metrics(metrics, ("finish__design__instance__count",))


# register port against REF

def port_slacks(first, second):
    """Slacks of the register groups, with the slow corner's values first."""
    slacks = {}
    for corner, values in zip(flow.CORNERS, (first, second)):
        setup_in, hold_in, setup_out, hold_out = values
        slacks.update({(corner, "register_in", "setup"): setup_in, (corner, "register_in", "hold"): hold_in,
                       (corner, "register_out", "setup"): setup_out, (corner, "register_out", "hold"): hold_out})
    return slacks


def test_port_timing_known_answer_in_both_corner_orders():
    slow = (11.0, 0.3, 13.5, 0.35)
    fast = (13.0, 0.1, 13.8, 0.15)
    wanted = {"register_setup_ns": 3.0, "register_hold_ns": -0.1,
              "register_out_max_ns": 0.5, "register_out_min_ns": 0.15}

    for first, second in ((slow, fast), (fast, slow)):
        timing = flow.port_timing(port_slacks(first, second), 20.0, 6.0)
        assert timing == pytest.approx(wanted)


def test_port_setup_grows_as_the_slack_shrinks():
    roomy = flow.port_timing(port_slacks((12.0, 0.2, 13, 0.2), (12.0, 0.2, 13, 0.2)), 20.0, 6.0)
    tight = flow.port_timing(port_slacks((10.0, 0.2, 13, 0.2), (10.0, 0.2, 13, 0.2)), 20.0, 6.0)

    assert tight["register_setup_ns"] - roomy["register_setup_ns"] == pytest.approx(2.0)


# the flow itself

def test_flow_without_its_installation_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))

    with pytest.raises(SimulationError, match="no OpenROAD flow"):
        flow.Flow(tmp_path / "orfs").make("finish", "finish")


def test_rerun_removes_the_last_runs_reports(tmp_path, monkeypatch):
    steps = []
    monkeypatch.setattr(flow.Flow, "make", lambda self, step, *targets: steps.append(step))
    run = flow.Flow(tmp_path / "orfs")
    run.reports.mkdir(parents=True)
    stale = run.slack_report("slow", "setup")
    stale.write_text("0.5000   slack (MET)\n")
    kept = run.report("5_route_drc.rpt")
    kept.write_text("")

    run.run()

    assert steps == ["finish", "corners"]
    assert not stale.exists()
    assert kept.exists()
