import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import crossings  # noqa: E402
from crossings import ReportError, Row, Run  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "crossings")


def case(name):
    return os.path.join(CASES, name)


@pytest.fixture
def config():
    return crossings.load("crossings.toml", root=CASES)


def startup_rows(config):
    return crossings.bench_rows(config[1], "startup")


def read(config, name, returncode=0, bench="startup"):
    rows = crossings.bench_rows(config[1], bench)
    return crossings.read_run(case(name), bench, "ss_hot", rows, returncode)


# CONFIGURATION

def test_own_corners_apart_from_included_ones(config):
    own, merged = config
    assert [corner["name"] for corner in own] == ["ss_hot", "ff_cold"]
    assert [corner["name"] for corner in merged["corner"]] == ["tt", "ss_hot", "ff_cold"]


def test_mismatch_rows_are_left_out(config):
    assert [row["name"] for row in startup_rows(config)] == ["iref_settling", "frontend_settling"]


def test_missing_include_fails(tmp_path):
    (tmp_path / "crossings.toml").write_text('include = "limits.toml"\n')
    with pytest.raises(ReportError, match="limits.toml: file is missing"):
        crossings.load("crossings.toml", root=str(tmp_path))


# SIGNOFF'S TABLES

def test_met_run(config):
    run = read(config, "met")
    assert [(row.name, row.value, row.met) for row in run.rows] == [
        ("iref_settling", "0.67633", True),
        ("frontend_settling", "3.6463", True),
    ]
    assert run.problem is None
    assert run.extracted == []


def test_met_without_netlist_words_and_extracted_block(config):
    run = read(config, "extracted")
    assert [row.met for row in run.rows] == [True, True]
    assert run.extracted == ["frontend"]
    text = crossings.render(*config, every_run(config, [run]))
    assert "extracted layouts: ``frontend`` in ``startup``." in text


def test_missed_row_is_not_met(config):
    run = read(config, "missed", returncode=1)
    assert [(row.name, row.met) for row in run.rows] == [("iref_settling", False), ("frontend_settling", True)]


def test_missing_row_fails(config):
    with pytest.raises(ReportError, match="no verdict for frontend_settling"):
        read(config, "missing_row")


def test_cut_line_fails_with_its_number(config):
    with pytest.raises(ReportError, match="table.md:4: not a table line"):
        read(config, "garbled")


def test_row_without_figure_is_not_met_and_keeps_the_reason(config):
    run = read(config, "no_figure", returncode=1)
    row = run.rows[1]
    assert (row.name, row.value, row.met) == ("frontend_settling", None, False)
    assert row.status.startswith("not measured: 1 of 1 runs gave no value")
    assert crossings.verdict(row) == "**no figure**"


def test_met_row_without_figure_fails(config):
    with pytest.raises(ReportError, match="frontend_settling is met with no figure"):
        read(config, "met_without_figure")


def test_figure_that_is_not_a_number_fails(config):
    with pytest.raises(ReportError, match="iref_settling has the figure 'n/a'"):
        read(config, "bad_figure", returncode=1)


def test_missing_table_fails(config, tmp_path):
    rows = startup_rows(config)
    with pytest.raises(ReportError, match="table.md: file is missing"):
        crossings.read_run(str(tmp_path), "startup", "ss_hot", rows, 0)


def test_exit_code_must_agree_with_the_rows(config):
    with pytest.raises(ReportError, match="exited with 1 although every row is met"):
        read(config, "met", returncode=1)
    with pytest.raises(ReportError, match="exited with 0 but a row is not met"):
        read(config, "missed", returncode=0)


def test_table_at_another_corner_fails(config):
    rows = startup_rows(config)
    with pytest.raises(ReportError, match="judged at 'ss_hot', not at ff_cold"):
        crossings.read_run(case("met"), "startup", "ff_cold", rows, 0)


def test_figures_of_a_bench_without_rows():
    figures = crossings.read_figures(case("comparator.log"), "comparator", "ss_hot")
    assert figures == {"sample": "-0.19982..0.19972", "decisions": "29", "wrong_5mv": "0", "wrong_20mv": "0",
                       "wrong_200mv": "0", "decision_time_ns": "5.43", "offset_mv": "0.63311"}


def test_garbled_figures_fail():
    with pytest.raises(ReportError, match="cannot read 'wrong_20mv='"):
        crossings.read_figures(case("figures_garbled.log"), "comparator", "ss_hot")
    with pytest.raises(ReportError, match="0 lines of figures"):
        crossings.read_figures(case("comparator.log"), "comparator", "ff_cold")


# DOCUMENT

def every_run(config, given):
    """Runs of every bench at every crossing: the given ones, and the rest missing from the configuration."""
    runs = list(given)
    done = {(run.bench, run.corner) for run in runs}
    for bench in crossings.ORDER:
        for corner in config[0]:
            if (bench, corner["name"]) not in done:
                runs.append(Run(bench, corner["name"], problem="not run: bench missing from the configuration"))
    return runs


def test_document_states_misses_and_missing_benches(config):
    missed = read(config, "missed", returncode=1)
    text = crossings.render(*config, every_run(config, [missed]))
    assert "generated by benches/crossings.py (``make crossings``)" in text
    assert "39.999 **missed**" in text
    assert "- ``iref_settling`` misses its limit at ``ss_hot``: 39.999 us against at most 20" in text
    assert "- ``comparator`` at every crossing: not run: bench missing from the configuration" in text
    assert "- ``startup`` at ``ff_cold``: not run" in text
    assert "- ``startup`` at every crossing" not in text
    assert "Every row that holds at every corner is met" not in text


def test_document_never_shows_an_unrun_row_as_met(config):
    text = crossings.render(*config, every_run(config, []))
    assert " met" not in text.split("Results")[1].split("Misses")[0]
    assert text.count("at every crossing: not run: bench missing") == len(crossings.ORDER)


def test_document_lists_a_row_without_figure_as_a_miss(config):
    broken = read(config, "no_figure", returncode=1)
    text = crossings.render(*config, every_run(config, [broken]))
    assert "**no figure**" in text
    assert "- ``frontend_settling`` has no figure at ``ss_hot``: not measured: 1 of 1 runs gave no value" in text


def test_row_stated_at_another_corner_is_shown_apart(config):
    stated = read(config, "stated", returncode=1, bench="powerdown")
    text = crossings.render(*config, every_run(config, [stated]))
    assert "at most 300 nA (at tt)" in text
    assert "- ``powerdown_current`` reads 412.5 nA at ``ss_hot``, against at most 300 stated at tt." in text
    assert "misses its limit" not in text


def test_figure_judged_only_on_samples_is_shown_without_verdict(config):
    comparator = read(config, "comparator", bench="comparator")
    text = crossings.render(*config, every_run(config, [comparator]))
    line = text.split("``comparator.offset_mv``")[1].split("* -")[0]
    assert "at most 50 mV (at tt) on 5 samples, not judged here" in line
    assert "0.63311" in line
    assert "met" not in line
    assert "- ``comparator`` at every crossing" not in text


def test_unaccounted_run_fails(config):
    runs = every_run(config, [])[1:]
    with pytest.raises(ReportError, match="no run of"):
        crossings.render(*config, runs)


def test_row_with_an_unknown_status_is_not_met():
    row = Row("iref_settling", "startup.iref_settle_us", "at most 20", "us", "1.0",
              "voided by an ngspice error", False)
    assert crossings.verdict(row) == "1.0 **voided by an ngspice error**"


def test_page_names_the_commit_of_the_runs(config):
    run = read(config, "extracted")
    text = crossings.render(*config, every_run(config, [run]), "commit abc1234, on 2026-12-25")
    assert "The runs were made on commit abc1234, on 2026-12-25." in text


def test_tree_without_git_fails(monkeypatch):
    def no_git(*args, **kwargs):
        raise OSError("git: not found")
    monkeypatch.setattr(crossings.subprocess, "run", no_git)
    with pytest.raises(ReportError, match="git cannot name the commit"):
        crossings.tree_state()
