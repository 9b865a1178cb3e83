# ==============================================================================
#  test_flow.py         checks of the flow bench's report reader
# ==============================================================================
import shutil
from pathlib import Path

import pytest

from meas import flow
from meas.common import MeasureError

CASES = Path(__file__).resolve().parent / "cases"

# flow_report.log: every cell but the 2400 fillers
FINAL_CELLS = 8575
FINAL_AREA = 118367.82


# ------------------------------------------------------------------------------
#  Slack by corner
# ------------------------------------------------------------------------------
def test_corner_slack_known():
    slack = flow.read_corner_slack(CASES / "flow_corners.rpt")
    assert slack == {("setup", "slow"): 0.1234, ("hold", "slow"): 0.21,
                     ("setup", "fast"): 1.5, ("hold", "fast"): 0.052}


def test_worst_slack_either_corner():
    first = flow.read_corner_slack(CASES / "flow_corners.rpt")
    assert flow.worst_slack(first, "setup") == 0.1234
    assert flow.worst_slack(first, "hold") == 0.052
    second = flow.read_corner_slack(CASES / "flow_corners_fast_worse.rpt")
    assert flow.worst_slack(second, "setup") == -0.25
    assert flow.worst_slack(second, "hold") == 0.031


def test_corner_slack_missing_corner():
    with pytest.raises(MeasureError, match="no hold slack at fast"):
        flow.read_corner_slack(CASES / "flow_corners_no_fast_hold.rpt")


def test_corner_slack_garbled():
    with pytest.raises(MeasureError, match="not a number"):
        flow.read_corner_slack(CASES / "flow_corners_garbled.rpt")


def test_corner_slack_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        flow.read_corner_slack(tmp_path / "6_corners.rpt")


def test_corner_slack_unknown_line(tmp_path):
    report = tmp_path / "6_corners.rpt"
    report.write_text((CASES / "flow_corners.rpt").read_text() + "setup slack slow 1.0\n")
    with pytest.raises(MeasureError, match="unread line"):
        flow.read_corner_slack(report)


def test_corner_slack_twice(tmp_path):
    report = tmp_path / "6_corners.rpt"
    report.write_text((CASES / "flow_corners.rpt").read_text() + "setup_slack_ns slow 3.0\n")
    with pytest.raises(MeasureError, match="given twice"):
        flow.read_corner_slack(report)


# ------------------------------------------------------------------------------
#  Routing
# ------------------------------------------------------------------------------
def test_route_violations_last_count():
    assert flow.read_route_violations(CASES / "flow_route_clean.log") == 0
    assert flow.read_route_violations(CASES / "flow_route_left.log") == 3


def test_route_violations_garbled():
    with pytest.raises(MeasureError, match="not a number|unread line"):
        flow.read_route_violations(CASES / "flow_route_garbled.log")


def test_route_violations_none(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0165] Start pin access.\n")
    with pytest.raises(MeasureError, match="no violation count"):
        flow.read_route_violations(log)


def test_route_violations_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        flow.read_route_violations(tmp_path / "5_2_route.log")


# ------------------------------------------------------------------------------
#  Size and power
# ------------------------------------------------------------------------------
def test_cell_usage_known():
    cells, area = flow.read_cell_usage(CASES / "flow_report.log")
    assert cells == FINAL_CELLS
    assert area == pytest.approx(FINAL_AREA)


def test_cell_usage_missing_table(tmp_path):
    log = tmp_path / "6_report.log"
    log.write_text("Report metrics stage 6, finish...\n")
    with pytest.raises(MeasureError, match="no cell usage table"):
        flow.read_cell_usage(log)


def test_power_known():
    assert flow.read_power(CASES / "flow_power.rpt") == pytest.approx(2.13e-2)


def test_power_garbled():
    with pytest.raises(MeasureError, match="unread line"):
        flow.read_power(CASES / "flow_power_garbled.rpt")


# ------------------------------------------------------------------------------
#  Whole run folder
# ------------------------------------------------------------------------------
def run_folder(root):
    reports = root / "reports" / flow.STAGES
    logs = root / "logs" / flow.STAGES
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_corners_fast_worse.rpt", reports / "6_corners.rpt")
    shutil.copy(CASES / "flow_route_left.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_report.log", logs / "6_report.log")
    for corner in flow.CORNERS:
        shutil.copy(CASES / "flow_power.rpt", reports / f"6_power_125mhz_{corner}.rpt")
    return reports, logs


def test_figures_of_a_run(tmp_path):
    run_folder(tmp_path)
    found = flow.figures(tmp_path)
    assert found["setup_slack_ns"] == -0.25
    assert found["hold_slack_ns"] == 0.031
    assert found["route_violations"] == 3
    assert found["cells"] == FINAL_CELLS


def test_figures_without_power(tmp_path):
    reports, _ = run_folder(tmp_path)
    (reports / "6_power_125mhz_fast.rpt").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        flow.figures(tmp_path)
