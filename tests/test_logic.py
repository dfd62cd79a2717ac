import os
import shutil
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic_flow  # noqa: E402
import logic_sim  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "logic")


def case(name):
    return os.path.join(CASES, name)


def log(name):
    with open(case(name)) as file:
        return file.read()


# TESTBENCH SUMMARIES
def test_reads_failures_and_checks():
    assert logic_sim.read_summary(log("sequencer_tb.log"), "failures", "checks") == (3, 1132455)


def test_reads_unknown_outputs():
    assert logic_sim.read_summary(log("sequencer_reset_tb.log"), "unknown_outputs",
                                  "samples") == (2, 387)


def test_other_figure_is_not_taken():
    with pytest.raises(logic_sim.BenchError, match="did not finish"):
        logic_sim.read_summary(log("sequencer_tb.log"), "unknown_outputs", "samples")


@pytest.mark.parametrize("name, message", [
    ("unfinished.log", "did not finish"),
    ("garbled.log", "not a count"),
    ("nothing_checked.log", "checked nothing"),
    ("two_summaries.log", "where one was expected"),
])
def test_bad_summary_fails(name, message):
    with pytest.raises(logic_sim.BenchError, match=message):
        logic_sim.read_summary(log(name), "failures", "checks")


def test_testbench_that_does_not_compile_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(logic_sim.BenchError, match="does not compile"):
        logic_sim.simulate(case("broken_tb.sv"), str(tmp_path))


def test_testbench_without_final_line_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    output = logic_sim.simulate(case("silent_tb.sv"), str(tmp_path))
    with pytest.raises(logic_sim.BenchError, match="did not finish"):
        logic_sim.read_summary(output, "failures", "checks")


def test_missing_testbench_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(logic_sim.BenchError, match="missing"):
        logic_sim.simulate(case("absent_tb.sv"), str(tmp_path))


# ROUTING
def test_reads_violations():
    assert logic_flow.read_violations(case("route.json")) == 0
    assert logic_flow.read_violations(case("route_violations.json")) == 7


@pytest.mark.parametrize("name, message", [
    ("absent.json", "missing"),
    ("route_no_count.json", "no detailedroute__route__drc_errors"),
    ("route_garbled.json", "not a number"),
    ("route_truncated.json", "cannot read"),
])
def test_bad_route_metrics_fail(name, message):
    with pytest.raises(logic_flow.BenchError, match=message):
        logic_flow.read_violations(case(name))


# SLACK
def test_worst_of_setup_and_hold_at_each_corner():
    slacks = logic_flow.read_corner_slack(case("corner_slack.rpt"))
    assert logic_flow.worst_slack(slacks, "slow") == pytest.approx(1.2246)
    assert logic_flow.worst_slack(slacks, "fast") == pytest.approx(0.0868)


def test_worst_in_setup_and_groups_in_the_other_order():
    slacks = logic_flow.read_corner_slack(case("corner_slack_setup_worst.rpt"))
    assert logic_flow.worst_slack(slacks, "slow") == pytest.approx(-0.25)
    assert logic_flow.worst_slack(slacks, "fast") == pytest.approx(0.04)


@pytest.mark.parametrize("name, message", [
    ("absent.rpt", "missing"),
    ("corner_slack_no_fast_hold.rpt", "no hold slack at the fast corner"),
    ("corner_slack_garbled.rpt", "not a slack"),
    ("corner_slack_no_paths.rpt", "cannot read"),
])
def test_bad_slack_report_fails(name, message):
    with pytest.raises(logic_flow.BenchError, match=message):
        logic_flow.read_corner_slack(case(name))


def test_corner_report_agrees_with_flow_metrics():
    slacks = logic_flow.read_corner_slack(case("corner_slack.rpt"))
    logic_flow.check_agreement(slacks, logic_flow.read_json(case("finish.json")), "finish.json")


def test_corner_report_that_disagrees_fails():
    slacks = logic_flow.read_corner_slack(case("corner_slack.rpt"))
    metrics = logic_flow.read_json(case("finish_other_hold.json"))
    with pytest.raises(logic_flow.BenchError, match="worst hold slack"):
        logic_flow.check_agreement(slacks, metrics, "finish_other_hold.json")


# FINISHED FLOW
def lay_out(work, route="route.json", final="finish.json", report="corner_slack.rpt"):
    """A flow folder as the stock flow leaves it, holding the given cases."""
    logs = work / "logs" / logic_flow.STAGES
    reports = work / "reports" / logic_flow.STAGES
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for name, folder, target in [(route, logs, "5_2_route.json"), (final, logs, "6_report.json"),
                                 (report, reports, "6_corner_slack.rpt")]:
        if name:
            shutil.copy(case(name), folder / target)


def test_reads_a_finished_flow(tmp_path):
    lay_out(tmp_path, route="route_violations.json")
    violations, slack = logic_flow.read_figures(str(tmp_path))
    assert violations == 7
    assert slack["slow"] == pytest.approx(1.2246)
    assert slack["fast"] == pytest.approx(0.0868)


def test_flow_without_final_metrics_fails(tmp_path):
    lay_out(tmp_path, final=None)
    with pytest.raises(logic_flow.BenchError, match="missing .*6_report.json"):
        logic_flow.read_figures(str(tmp_path))
