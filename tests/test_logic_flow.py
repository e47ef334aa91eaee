import json
import subprocess
import sys
from pathlib import Path

import pytest

from flow import logic_flow
from flow.logic_flow import FlowError

ROOT = Path(__file__).parent.parent
RULE = "=" * 74
DASHES = "-" * 74


def path_text(slack, corner="slow", group="clk", verdict=None):
    verdict = verdict or ("VIOLATED" if slack < 0 else "MET")
    return (
        "Startpoint: v2 (input port clocked by clk)\n"
        "Endpoint: dout[1]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)\n"
        f"Path Group: {group}\nPath Type: max\nCorner: {corner}\n\n"
        "                                 62.28   data required time\n"
        "                                -37.29   data arrival time\n"
        "-----------------------------------------------------------------------------\n"
        f"{slack:30.2f}   slack ({verdict})\n\n\n"
    )


def section_text(title, *paths):
    return f"\n{RULE}\nfinish {title}\n{DASHES}\n" + "".join(paths)


def final_report(setup_paths, hold_paths):
    return (
        section_text("report_worst_slack", "worst slack max 24.99\n")
        + section_text("report_checks -path_delay min", *hold_paths)
        + section_text("report_checks -path_delay max", *setup_paths)
        + section_text("report_check_types -max_slew -max_cap -max_fanout -violators", "\n")
    )


def violation(kind="Short"):
    return f"violation type: {kind}\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"


def write_run(work, setup=(25.32, 24.99), hold=(0.25, 0.15), setup_metric=24.9921, hold_metric=0.152157,
              violations=0, counted=0, corners=("slow", "fast")):
    logs = work / "logs" / "ihp-sg13g2" / "combiner" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "combiner" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    setup_paths = [path_text(setup[0], "slow", "asynchronous"), path_text(setup[1], "slow")]
    hold_paths = [path_text(hold[0], "fast", "asynchronous"), path_text(hold[1], "fast")]
    (reports / "6_finish.rpt").write_text(final_report(setup_paths, hold_paths))
    (reports / "5_route_drc.rpt").write_text("".join(violation() for _ in range(violations)))
    (logs / "6_report.json").write_text(json.dumps(
        {"finish__timing__setup__ws": setup_metric, "finish__timing__hold__ws": hold_metric}))
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": counted}))
    (logs / "6_report.log").write_text("".join(
        f"read_liberty -corner {corner} /platform/lib/sg13g2_stdcell_{corner}.lib\n" for corner in corners))
    return logs, reports


# SLACK

def test_worst_path_in_either_order():
    paths = [path_text(3.5, "slow"), path_text(-1.25, "fast")]
    for order in (paths, paths[::-1]):
        report = final_report(order, [path_text(1.0)])
        assert logic_flow.worst(logic_flow.path_slacks(report, "report_checks -path_delay max")) == (-1.25, "fast")


def test_min_and_max_sections_are_kept_apart():
    report = final_report([path_text(24.99, "slow")], [path_text(0.15, "fast")])
    assert logic_flow.path_slacks(report, "report_checks -path_delay max") == [(24.99, "slow")]
    assert logic_flow.path_slacks(report, "report_checks -path_delay min") == [(0.15, "fast")]


@pytest.mark.parametrize("broken", [
    path_text(1.0).replace("Corner: slow\n", ""),
    path_text(1.0, corner="typ"),
    path_text(1.0).replace("slack (MET)", "slack"),
    path_text(1.0).replace("1.00", "1.O0"),
    path_text(1.0, verdict="VIOLATED"),
    path_text(-1.0, verdict="MET"),
])
def test_garbled_path_fails(broken):
    report = final_report([path_text(2.0), broken], [path_text(1.0)])
    with pytest.raises(FlowError):
        logic_flow.path_slacks(report, "report_checks -path_delay max")


def test_missing_or_empty_section_fails():
    report = final_report([path_text(2.0)], [path_text(1.0)])
    with pytest.raises(FlowError):
        logic_flow.path_slacks(report.replace("-path_delay min", "-path_delay mid"), "report_checks -path_delay min")
    with pytest.raises(FlowError):
        logic_flow.path_slacks(final_report([], [path_text(1.0)]), "report_checks -path_delay max")


# WHOLE RUN

def test_figures_of_a_run(tmp_path):
    write_run(tmp_path)
    assert logic_flow.figures(tmp_path) == {
        "setup_slack_ns": (24.99, "slow"),
        "hold_slack_ns": (0.15, "fast"),
        "drc_violations": (0, None),
    }


def test_violations_are_counted(tmp_path):
    write_run(tmp_path, violations=3, counted=3)
    assert logic_flow.figures(tmp_path)["drc_violations"] == (3, None)


@pytest.mark.parametrize("change", [
    {"setup_metric": 12.5},
    {"hold_metric": -0.15},
    {"violations": 2, "counted": 0},
    {"corners": ("slow",)},
])
def test_reports_that_disagree_fail(tmp_path, change):
    write_run(tmp_path, **change)
    with pytest.raises(FlowError):
        logic_flow.figures(tmp_path)


@pytest.mark.parametrize("lost", ["6_finish.rpt", "5_route_drc.rpt", "6_report.json", "5_2_route.json", "6_report.log"])
def test_missing_report_fails(tmp_path, lost):
    logs, reports = write_run(tmp_path)
    (reports / lost if (reports / lost).exists() else logs / lost).unlink()
    with pytest.raises(FlowError):
        logic_flow.figures(tmp_path)


def test_garbled_metrics_fail(tmp_path):
    logs, _ = write_run(tmp_path)
    (logs / "6_report.json").write_text('{"finish__timing__setup__ws": 24.99, ')
    with pytest.raises(FlowError):
        logic_flow.figures(tmp_path)
    (logs / "6_report.json").write_text('{"finish__timing__setup__ws": "24.99", "finish__timing__hold__ws": 0.15}')
    with pytest.raises(FlowError):
        logic_flow.figures(tmp_path)


def test_command_prints_no_figure_on_failure(tmp_path):
    result = subprocess.run([sys.executable, "-m", "flow.logic_flow", "--reports-only", "--work", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "error" in result.stderr
