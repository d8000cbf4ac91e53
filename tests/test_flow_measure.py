"""Stock flow report tests"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure.flow import (FlowReportError, flow_figures, read_corner_slack, read_drc, read_metrics,
                          worst_slack)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_folders(tmp_path, corner_case="flow_corner_slack.rpt", finish=None):
    """Lay out a reports and a logs folder as one finished run leaves them."""
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    shutil.copy(CASES / corner_case, reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_drc.lyrdb", reports / "6_drc.lyrdb")
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    metrics = json.loads((CASES / "flow_finish.json").read_text())
    metrics.update(finish or {})
    (logs / "6_report.json").write_text(json.dumps(metrics))
    return reports, logs


# Corner report

def test_corner_slack_is_read_per_corner():
    print("corner report: slow 12.5 / 0.4 ns, fast 25 / 0.2 ns")
    slack, pulse_width = read_corner_slack(CASES / "flow_corner_slack.rpt")
    assert slack == {"slow": (12.5, 0.4), "fast": (25.0, 0.2)}
    assert pulse_width == 0


def test_worst_slack_takes_each_check_from_its_own_corner():
    print("setup worst at slow, hold worst at fast")
    slack, _ = read_corner_slack(CASES / "flow_corner_slack.rpt")
    assert worst_slack(slack) == (12.5, "slow", 0.2, "fast")


def test_worst_slack_follows_the_corners_when_swapped():
    print("setup worst at fast, hold worst at slow and negative")
    slack, pulse_width = read_corner_slack(CASES / "flow_corner_slack_swapped.rpt")
    assert worst_slack(slack) == (12.5, "fast", -0.2, "slow")
    assert pulse_width == 3


def test_a_missing_corner_fails():
    with pytest.raises(FlowReportError, match="no slack for corner fast"):
        read_corner_slack(CASES / "flow_corner_slack_one_corner.rpt")


def test_a_garbled_corner_report_fails():
    with pytest.raises(FlowReportError, match="unexpected line"):
        read_corner_slack(CASES / "flow_corner_slack_garbled.rpt")


def test_an_unconstrained_design_fails():
    with pytest.raises(FlowReportError, match="no constrained path"):
        read_corner_slack(CASES / "flow_corner_slack_unconstrained.rpt")


def test_a_missing_corner_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="report missing"):
        read_corner_slack(tmp_path / "6_corner_slack.rpt")


def test_no_corners_fail():
    with pytest.raises(FlowReportError):
        worst_slack({})


# Metrics

def test_metrics_are_read_by_name():
    values = read_metrics(CASES / "flow_route.json", ["detailedroute__route__drc_errors"])
    assert values == {"detailedroute__route__drc_errors": 2}


def test_a_missing_metric_fails():
    with pytest.raises(FlowReportError, match="no detailedroute__route__wirelength"):
        read_metrics(CASES / "flow_route.json", ["detailedroute__route__wirelength"])


def test_a_garbled_metrics_file_fails(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(FlowReportError, match="not JSON"):
        read_metrics(path, ["detailedroute__route__drc_errors"])


def test_a_metric_that_is_not_a_number_fails(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": "N/A"}')
    with pytest.raises(FlowReportError, match="not a number"):
        read_metrics(path, ["detailedroute__route__drc_errors"])


# KLayout report

def test_drc_counts_block_rules_with_multiplicity_and_sets_density_aside():
    block, chip = read_drc(CASES / "flow_drc.lyrdb")
    assert block == {"M1.b": 2, "V1.a": 2}
    assert chip == {"M1.j/k": 1, "M1Fil.h/k": 1}


def test_a_rule_without_description_counts_as_a_block_rule(tmp_path):
    text = (CASES / "flow_drc.lyrdb").read_text().replace("'V1.a'", "'Unknown.x'")
    path = tmp_path / "6_drc.lyrdb"
    path.write_text(text)
    block, _ = read_drc(path)
    assert block == {"M1.b": 2, "Unknown.x": 2}


def test_a_truncated_drc_report_fails():
    with pytest.raises(FlowReportError, match="not a report database"):
        read_drc(CASES / "flow_drc_garbled.lyrdb")


def test_a_drc_report_without_items_fails(tmp_path):
    path = tmp_path / "6_drc.lyrdb"
    path.write_text("<report-database><categories/></report-database>")
    with pytest.raises(FlowReportError, match="no categories or items"):
        read_drc(path)


def test_a_missing_drc_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="report missing"):
        read_drc(tmp_path / "6_drc.lyrdb")


# Whole run

def test_figures_of_a_run(tmp_path):
    print("whole run: 2 routing, 1 antenna, 4 KLayout, 4 slew and 8 fanout violations")
    figures = flow_figures(*run_folders(tmp_path))
    assert figures["setup_slack_ns"] == 12.5
    assert figures["hold_slack_ns"] == 0.2
    assert figures["counts"] == {"routing": 2, "antenna": 1, "klayout": 4, "slew": 4,
                                 "capacitance": 0, "fanout": 8, "pulse_width": 0}
    assert figures["violations"] == 19


def test_pulse_width_violations_are_counted(tmp_path):
    print("whole run with 3 pulse-width violations and a negative hold slack")
    reports, logs = run_folders(tmp_path, "flow_corner_slack_swapped.rpt",
                                {"finish__timing__hold__ws": -0.2})
    figures = flow_figures(reports, logs)
    assert figures["hold_slack_ns"] == -0.2
    assert figures["counts"]["pulse_width"] == 3
    assert figures["violations"] == 22


def test_a_corner_report_that_disagrees_with_the_flow_fails(tmp_path):
    reports, logs = run_folders(tmp_path, finish={"finish__timing__hold__ws": 0.4})
    with pytest.raises(FlowReportError, match="finish__timing__hold__ws"):
        flow_figures(reports, logs)


def test_a_run_without_its_route_metrics_fails(tmp_path):
    print("whole run without 5_2_route.json")
    reports, logs = run_folders(tmp_path)
    (logs / "5_2_route.json").unlink()
    with pytest.raises(FlowReportError, match="report missing"):
        flow_figures(reports, logs)


# Script

def test_the_script_fails_without_the_flow(tmp_path):
    print("flow script with FLOW_HOME pointing at an empty folder")
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "nothing"))
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py"), "--work", str(tmp_path / "run")],
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "setup_slack_ns" not in result.stdout
    assert "violations =" not in result.stdout


def test_the_script_refuses_a_run_folder_in_the_sources(tmp_path):
    print("flow script asked to run in the project's own flow folder")
    (tmp_path / "Makefile").write_text("")
    environment = dict(os.environ, FLOW_HOME=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py"), "--work", str(ROOT / "flow")],
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "not a run folder" in result.stderr
    assert (ROOT / "flow" / "config.mk").is_file()
