import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT / "measure")]

import flow  # noqa: E402


def run_folder(tmp_path, drc_report="", route_log="flow_route.log"):
    """A run folder as the flow leaves it, holding only what the bench reads."""
    reports = tmp_path / "reports" / flow.FLOW_PART
    logs = tmp_path / "logs" / flow.FLOW_PART
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / route_log, logs / "5_2_route.log")
    if drc_report is not None:
        (reports / "5_route_drc.rpt").write_text(drc_report)
    return tmp_path


def summaries():
    return {"slow": CASES / "flow_timing_slow.txt", "fast": CASES / "flow_timing_fast.txt"}


def test_summary_reads_every_figure():
    values = flow.read_summary((CASES / "flow_timing_slow.txt").read_text(), "slow")
    assert values["setup_slack_ns"] == 0.7687
    assert values["hold_slack_ns"] == 0.3116
    assert values["cell_count"] == 78
    assert values["die_area_um2"] == 9025


@pytest.mark.parametrize("case", ["flow_timing_garbled.txt", "flow_timing_no_path.txt"])
def test_garbled_or_untimed_slack_fails(case):
    with pytest.raises(flow.FlowError, match="setup_slack_ns|hold_slack_ns"):
        flow.read_summary((CASES / case).read_text(), case)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("hold_slack_ns 0.3116\n", ""),
    lambda text: text + "hold_slack_ns 0.2\n",
    lambda text: text + "setup slack 1.0\n",
    lambda text: text.replace("0.3116", "nan"),
])
def test_missing_repeated_or_unknown_line_fails(change):
    with pytest.raises(flow.FlowError):
        flow.read_summary(change((CASES / "flow_timing_slow.txt").read_text()), "slow")


def test_drc_report_counts_entries():
    assert flow.drc_count((CASES / "flow_route_drc.rpt").read_text()) == 2
    assert flow.drc_count("") == 0


def test_route_log_takes_the_last_counts():
    assert flow.route_log((CASES / "flow_route.log").read_text(), "log") == {"drc": 0, "antenna": 0}


def test_unfinished_route_fails():
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.route_log((CASES / "flow_route_unfinished.log").read_text(), "log")


def test_route_log_without_antenna_check_fails():
    text = (CASES / "flow_route.log").read_text().replace("[INFO ANT-0002]", "[INFO ANT-9999]")
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.route_log(text, "log")


def test_figures_take_the_worse_corner(tmp_path):
    lines = flow.collect(run_folder(tmp_path), summaries())
    assert lines["setup_slack_ns"] == 0.7687
    assert lines["hold_slack_ns"] == 0.0998
    assert lines["setup_slack_fast_ns"] == 1.3669
    assert lines["hold_slack_slow_ns"] == 0.3116
    assert lines["violations"] == 0
    assert lines["cell_count"] == 78


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="5_route_drc.rpt: report missing"):
        flow.collect(run_folder(tmp_path, drc_report=None), summaries())


def test_missing_corner_summary_fails(tmp_path):
    corners = dict(summaries(), fast=tmp_path / "timing_fast.txt")
    with pytest.raises(flow.FlowError, match="timing_fast.txt: report missing"):
        flow.collect(run_folder(tmp_path), corners)


def test_missing_corner_fails(tmp_path):
    corners = {"slow": CASES / "flow_timing_slow.txt"}
    with pytest.raises(flow.FlowError, match="timing summaries"):
        flow.collect(run_folder(tmp_path), corners)


def test_drc_report_against_the_router_log_fails(tmp_path):
    folder = run_folder(tmp_path, drc_report=(CASES / "flow_route_drc.rpt").read_text())
    with pytest.raises(flow.FlowError, match="holds 2 violations"):
        flow.collect(folder, summaries())


def test_command_without_its_run_folder_prints_no_figure():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "flow.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "SIGNOFF_DIR" in result.stderr
