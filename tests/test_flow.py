"""Stock flow report reading"""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def case(name):
    return (CASES / name).read_text()


def report_folders(tmp_path, slack="slack_setup_worse.rpt", route="route_drc_three.rpt",
                   drc="drc_count_two.rpt", metrics="route_metrics.json"):
    """Reports and logs folders laid out as the flow writes them."""
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    for name, folder, target in [(slack, reports, "6_corner_slack.rpt"), (route, reports, "5_route_drc.rpt"),
                                 (drc, reports, "6_drc_count.rpt"), (metrics, logs, "5_2_route.json")]:
        if name:
            shutil.copy(CASES / name, folder / target)
    return reports, logs


# worst slack of each corner

def test_setup_worse_at_slow_hold_worse_at_fast():
    slacks = run.corner_slacks(case("slack_setup_worse.rpt"))
    assert run.worst_slack(slacks, "slow") == pytest.approx(0.042)
    assert run.worst_slack(slacks, "fast") == pytest.approx(0.126)


def test_hold_worse_at_slow_setup_worse_at_fast():
    slacks = run.corner_slacks(case("slack_hold_worse.rpt"))
    assert run.worst_slack(slacks, "slow") == pytest.approx(0.1805)
    assert run.worst_slack(slacks, "fast") == pytest.approx(0.093)


def test_negative_slack_stays_negative():
    slacks = run.corner_slacks(case("slack_negative.rpt"))
    assert run.worst_slack(slacks, "slow") == pytest.approx(-0.231)
    assert run.worst_slack(slacks, "fast") == pytest.approx(-0.015)


@pytest.mark.parametrize("name, message", [
    ("slack_no_hold.rpt", "lacks a setup or hold"),
    ("slack_garbled.rpt", "unread line"),
])
def test_incomplete_or_garbled_slack_report_raises(name, message):
    with pytest.raises(run.ReportError, match=message):
        run.corner_slacks(case(name))


def test_missing_corner_raises():
    slacks = run.corner_slacks(case("slack_no_fast.rpt"))
    with pytest.raises(run.ReportError, match="fast"):
        run.worst_slack(slacks, "fast")


# violations

def test_route_violations_are_counted():
    assert run.route_violations(case("route_drc_three.rpt")) == 3
    assert run.route_violations(case("route_drc_clean.rpt")) == 0


def test_truncated_route_report_raises():
    with pytest.raises(run.ReportError, match="not whole violations"):
        run.route_violations(case("route_drc_truncated.rpt"))


def test_drc_count_and_garbled_count():
    assert run.drc_violations(case("drc_count_two.rpt")) == 2
    with pytest.raises(run.ReportError, match="not one integer"):
        run.drc_violations(case("drc_count_garbled.rpt"))
    with pytest.raises(run.ReportError, match="not one integer"):
        run.drc_violations("")


def test_antenna_count_and_missing_count():
    assert run.antenna_violations(case("route_metrics.json")) == 1
    with pytest.raises(run.ReportError, match="antenna"):
        run.antenna_violations(case("route_metrics_no_antenna.json"))


# figures from a whole report folder

def test_figures_sum_every_violation(tmp_path):
    values = run.figures(*report_folders(tmp_path))
    assert values == {"violations": 6, "slack_slow_ns": pytest.approx(0.042),
                      "slack_fast_ns": pytest.approx(0.126)}


def test_missing_report_prints_no_figure(tmp_path, monkeypatch, capsys):
    folders = report_folders(tmp_path, drc=None)
    monkeypatch.setattr(run, "run_flow", lambda: folders)
    with pytest.raises(SystemExit) as stop:
        run.main()
    assert stop.value.code == 1
    output = capsys.readouterr()
    assert "=" not in output.out
    assert "missing report" in output.err


def test_failed_make_prints_no_figure(monkeypatch, capsys):
    def failed():
        raise run.ReportError("make stopped with exit 2")
    monkeypatch.setattr(run, "run_flow", failed)
    with pytest.raises(SystemExit) as stop:
        run.main()
    assert stop.value.code == 1
    assert capsys.readouterr().out == ""
