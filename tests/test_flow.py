# ==============================================================================
# test_flow.py  readers of the OpenROAD flow's reports
# ==============================================================================

import re
import shutil
from pathlib import Path

import pytest

from flash5 import flow, report
from flash5.waveforms import BenchError

CASES  = Path(__file__).parent / "cases" / "flow"
SAMPLE = (CASES / "sta_ss_n40C_1v60.rpt").read_text()


def corner_report(corner, setup, hold):
    """The sample corner report moved to another corner and slacks."""
    text = SAMPLE.replace("ss_n40C_1v60", corner)
    text = re.sub(r"worst slack max \S+", f"worst slack max {setup}", text)
    return re.sub(r"worst slack min \S+", f"worst slack min {hold}", text)


def flow_folder(root, slacks):
    """A flow's folder with one report a corner, given as {corner: (setup, hold)}."""
    reports = root / "reports" / flow.FLOW_FOLDER
    logs    = root / "logs" / flow.FLOW_FOLDER
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for corner, (setup, hold) in slacks.items():
        (reports / f"sta_{corner}.rpt").write_text(corner_report(corner, setup, hold))
    shutil.copy(CASES / "5_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "route_metrics.json", logs / "5_2_route.json")
    return root


EVERY_CORNER = {
    "ss_n40C_1v60": ("0.3411", "0.2080"),
    "ss_100C_1v60": ("0.5200", "0.3400"),
    "ff_n40C_1v95": ("2.6100", "0.1570"),
    "ff_100C_1v95": ("2.5800", "0.1820"),
}

# ------------------------------------------------------------------------------
# Corner reports
# ------------------------------------------------------------------------------

def test_corner_report_gives_known_slacks():
    assert flow.corner_slack(SAMPLE, "ss_n40C_1v60", "max") == 0.3411
    assert flow.corner_slack(SAMPLE, "ss_n40C_1v60", "min") == 0.2080


def test_negative_slack_is_read_negative():
    text = corner_report("ss_n40C_1v60", "-1.2500", "-0.0300")
    assert flow.corner_slack(text, "ss_n40C_1v60", "max") == -1.25
    assert flow.corner_slack(text, "ss_n40C_1v60", "min") == -0.03


def test_report_of_another_corner_fails():
    with pytest.raises(BenchError):
        flow.corner_slack(SAMPLE, "ss_100C_1v60", "max")


def test_nets_without_parasitics_fail():
    text = SAMPLE.replace("unannotated nets 0", "unannotated nets 3")
    with pytest.raises(BenchError):
        flow.corner_slack(text, "ss_n40C_1v60", "max")


@pytest.mark.parametrize("old, new", [
    ("worst slack max 0.3411", "worst slack max 0.34.11"),
    ("worst slack max 0.3411", "worst slack max INF"),
    ("worst slack max 0.3411", "worst slack max"),
    ("worst slack max 0.3411", "worst slack max 0.3411 ns"),
    ("worst slack max 0.3411", ""),
    ("worst slack max 0.3411", "worst slack max 0.3411\nworst slack max 0.5000"),
    ("unannotated nets 0", "unannotated nets none"),
    ("unannotated nets 0", ""),
])
def test_garbled_or_missing_line_fails(old, new):
    with pytest.raises(BenchError):
        flow.corner_slack(SAMPLE.replace(old, new), "ss_n40C_1v60", "max")


@pytest.mark.parametrize("first, second", [("0.5000", "-0.2000"), ("-0.2000", "0.5000")])
def test_worst_setup_of_the_slow_corners_in_either_order(tmp_path, first, second):
    flow_folder(tmp_path, {"ss_n40C_1v60": (first, "0.1"), "ss_100C_1v60": (second, "0.1")})
    reports = tmp_path / "reports" / flow.FLOW_FOLDER
    expected = "ss_100C_1v60" if second == "-0.2000" else "ss_n40C_1v60"
    assert flow.worst_slack(reports, flow.SLOW_CORNERS, "max") == (-0.2, expected)


@pytest.mark.parametrize("first, second", [("0.0400", "0.1300"), ("0.1300", "0.0400")])
def test_worst_hold_of_the_fast_corners_in_either_order(tmp_path, first, second):
    flow_folder(tmp_path, {"ff_n40C_1v95": ("1.0", first), "ff_100C_1v95": ("1.0", second)})
    reports = tmp_path / "reports" / flow.FLOW_FOLDER
    expected = "ff_n40C_1v95" if first == "0.0400" else "ff_100C_1v95"
    assert flow.worst_slack(reports, flow.FAST_CORNERS, "min") == (0.04, expected)

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def test_drc_report_counts_each_violation():
    assert flow.drc_markers((CASES / "5_route_drc.rpt").read_text()) == 3
    assert flow.drc_markers("") == 0


def test_drc_report_without_violation_lines_fails():
    with pytest.raises(BenchError):
        flow.drc_markers("[ERROR DRT-0073] No access point for _173_/A.\n")


@pytest.mark.parametrize("value", [None, 1.5, -1, True, "0"])
def test_metric_that_is_no_count_fails(value):
    with pytest.raises(BenchError):
        flow.metric({"detailedroute__route__drc_errors": value}, "detailedroute__route__drc_errors")


def test_missing_metric_fails():
    with pytest.raises(BenchError):
        flow.metric({}, "detailedroute__route__drc_errors")


def test_garbled_metrics_file_fails(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": 3,')
    with pytest.raises(BenchError):
        flow.read_metrics(path)

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_of_a_whole_flow(tmp_path):
    flow_folder(tmp_path, EVERY_CORNER)
    assert flow.figures(tmp_path) == {"setup_slack_ns": 0.3411, "hold_slack_ns": 0.157, "violations": 4}


def test_setup_ignores_fast_corners_and_hold_ignores_slow_ones(tmp_path):
    slacks = dict(EVERY_CORNER)
    slacks["ff_100C_1v95"] = ("-5.0000", "0.1820")
    slacks["ss_100C_1v60"] = ("0.5200", "-7.0000")
    flow_folder(tmp_path, slacks)
    found = flow.figures(tmp_path)
    assert found["setup_slack_ns"] == 0.3411
    assert found["hold_slack_ns"] == 0.157


def test_drc_report_that_disagrees_with_the_router_fails(tmp_path):
    flow_folder(tmp_path, EVERY_CORNER)
    drc = tmp_path / "reports" / flow.FLOW_FOLDER / "5_route_drc.rpt"
    drc.write_text("")
    with pytest.raises(BenchError):
        flow.figures(tmp_path)


@pytest.mark.parametrize("missing", [
    "reports/sky130hd/flash_logic/base/sta_ss_100C_1v60.rpt",
    "reports/sky130hd/flash_logic/base/sta_ff_n40C_1v95.rpt",
    "reports/sky130hd/flash_logic/base/5_route_drc.rpt",
    "logs/sky130hd/flash_logic/base/5_2_route.json",
])
def test_missing_report_fails(tmp_path, missing):
    flow_folder(tmp_path, EVERY_CORNER)
    (tmp_path / missing).unlink()
    with pytest.raises(BenchError):
        flow.figures(tmp_path)


def test_bench_without_a_flow_exits_with_failure(tmp_path, capsys):
    assert report.main("flow", flow.figures, ["flow", str(tmp_path / "none")]) == 1
    assert "=" not in capsys.readouterr().out
