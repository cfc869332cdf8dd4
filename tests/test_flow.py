"""Stock flow figure tests"""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from jalcmx import measure, post_flow

CASES = Path(__file__).parent / "cases" / "flow"
ROOT = Path(__file__).parent.parent


def paths_reversed(report, tmp_path):
    blocks = report.read_text().split("Startpoint:")
    path = tmp_path / f"reversed_{report.name}"
    path.write_text("Startpoint:" + "Startpoint:".join(reversed(blocks[1:])))
    return path


# routed violations

def test_three_violations_counted():
    assert post_flow.drc_violations(CASES / "route_drc_three.rpt", CASES / "route_metrics_three.json") == 3


def test_empty_report_is_clean(tmp_path):
    report = tmp_path / "clean.rpt"
    report.write_text("")
    assert post_flow.drc_violations(report, CASES / "route_metrics_clean.json") == 0


def test_count_disagreeing_with_metric_fails():
    with pytest.raises(measure.MeasureError, match="router counts 0"):
        post_flow.drc_violations(CASES / "route_drc_three.rpt", CASES / "route_metrics_clean.json")


def test_violation_without_box_fails(tmp_path):
    report = tmp_path / "cut.rpt"
    report.write_text("\n".join((CASES / "route_drc_three.rpt").read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(measure.MeasureError, match="3 violations and 2 boxes"):
        post_flow.drc_violations(report, CASES / "route_metrics_three.json")


def test_garbled_drc_report_fails(tmp_path):
    report = tmp_path / "garbled.rpt"
    report.write_text("Short at (50.78, 50.67) on Metal2\n")
    with pytest.raises(measure.MeasureError, match="no violation"):
        post_flow.drc_violations(report, CASES / "route_metrics_clean.json")


def test_metric_missing_fails(tmp_path):
    metrics = tmp_path / "metrics.json"
    metrics.write_text('{"detailedroute__route__drc_errors__iter:0": 14}\n')
    with pytest.raises(measure.MeasureError, match="no detailedroute__route__drc_errors"):
        post_flow.drc_violations(CASES / "route_drc_three.rpt", metrics)


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        post_flow.drc_violations(tmp_path / "none.rpt", CASES / "route_metrics_clean.json")


# slack

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_setup_slack_in_either_order(tmp_path, reverse):
    report = CASES / "setup_two_paths.rpt"
    if reverse:
        report = paths_reversed(report, tmp_path)
    assert post_flow.worst_slack(report, "max") == pytest.approx(4.2305, abs=1e-6)


@pytest.mark.parametrize("reverse", [False, True])
def test_negative_slack_keeps_its_sign(tmp_path, reverse):
    report = CASES / "setup_violated.rpt"
    if reverse:
        report = paths_reversed(report, tmp_path)
    assert post_flow.worst_slack(report, "max") == pytest.approx(-0.5, abs=1e-6)


def test_hold_slack():
    assert post_flow.worst_slack(CASES / "hold_one_path.rpt", "min") == pytest.approx(0.1262, abs=1e-6)


def test_swapped_path_type_fails():
    with pytest.raises(measure.MeasureError, match="expected max paths only"):
        post_flow.worst_slack(CASES / "hold_one_path.rpt", "max")
    with pytest.raises(measure.MeasureError, match="expected min paths only"):
        post_flow.worst_slack(CASES / "setup_two_paths.rpt", "min")


def test_unconstrained_endpoints_fail():
    with pytest.raises(measure.MeasureError, match="unconstrained"):
        post_flow.worst_slack(CASES / "setup_unconstrained.rpt", "max")


def test_report_without_paths_fails(tmp_path):
    report = tmp_path / "empty.rpt"
    report.write_text("No paths found.\n")
    with pytest.raises(measure.MeasureError, match="no paths"):
        post_flow.worst_slack(report, "max")


def test_report_without_slack_fails(tmp_path):
    report = tmp_path / "cut.rpt"
    report.write_text((CASES / "hold_one_path.rpt").read_text().split("slack (MET)")[0])
    with pytest.raises(measure.MeasureError, match="no slack"):
        post_flow.worst_slack(report, "min")


# command line

def run_figures(*arguments):
    return subprocess.run([sys.executable, "-m", "jalcmx.post_flow", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_figures_printed():
    result = run_figures("--drc", CASES / "route_drc_three.rpt", "--route-metrics", CASES / "route_metrics_three.json",
                         "--setup", CASES / "setup_violated.rpt", "--hold", CASES / "hold_one_path.rpt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["drc_violations = 3", "setup_slack_ns = -0.5", "hold_slack_ns = 0.1262"]


def test_missing_report_prints_no_figure(tmp_path):
    result = run_figures("--drc", CASES / "route_drc_three.rpt", "--route-metrics", CASES / "route_metrics_three.json",
                         "--setup", CASES / "setup_two_paths.rpt", "--hold", tmp_path / "none.rpt")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "flow: cannot read" in result.stderr


# constraints of the control logic's ports

def rtl_ports(direction):
    text = (ROOT / "rtl" / "jalcmx_ctrl.sv").read_text()
    return re.findall(rf"^\s*{direction}\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", text, re.MULTILINE)


def test_every_asynchronous_input_is_bound_without_hold():
    sdc = (ROOT / "flow" / "jalcmx_ctrl.sdc").read_text()
    inputs = [port for port in rtl_ports("input") if port != "CLK"]
    assert set(inputs) == {"EN", "G"}
    for port in inputs:
        name = re.escape(port) + (r"\[\*\]" if port == "G" else "")
        for command in (r"set_input_delay 0 -clock clk", r"set_max_delay \d+ -ignore_clock_latency -from",
                        r"set_false_path -hold -from"):
            assert re.search(rf"^{command} \[get_ports \{{?{name}\}}?\]", sdc, re.MULTILINE), (port, command)


def test_every_output_is_budgeted():
    sdc = (ROOT / "flow" / "jalcmx_ctrl.sdc").read_text()
    assert len(rtl_ports("output")) == 10
    assert "set_output_delay -max 20 -clock clk [all_outputs]" in sdc
    assert "set_output_delay -min 0 -clock clk [all_outputs]" in sdc
