import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "logic_flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "combiner"
VARIANT = "base"
CORNERS = ("slow", "fast")
THREADS = 2
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The text report gives two decimals, so it may differ from the metric by half a step.
ROUNDING_NS = 0.0051


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    return path.read_text(errors="replace")


def section(text, title):
    """Body of one report_metrics section of the final report, up to the next rule."""
    match = re.search(rf"(?ms)^finish {re.escape(title)}\n-+\n(.*?)(?=^=+$|\Z)", text)
    if not match:
        raise FlowError(f"no section 'finish {title}' in the final report")
    return match[1]


def path_slacks(text, title):
    """(slack in ns, corner) of every path that a report_checks section lists."""
    paths = re.split(r"(?m)^Startpoint:", section(text, title))[1:]
    if not paths:
        raise FlowError(f"the section 'finish {title}' lists no path")
    found = []
    for path in paths:
        corner = re.search(r"(?m)^Corner: (\S+)\s*$", path)
        slack = re.search(rf"(?m)^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$", path)
        if not corner or not slack:
            raise FlowError(f"a path in 'finish {title}' has no corner or no slack line")
        if corner[1] not in CORNERS:
            raise FlowError(f"a path in 'finish {title}' is timed at corner {corner[1]}, not one of {', '.join(CORNERS)}")
        value = float(slack[1])
        if (slack[2] == "VIOLATED") != (value < 0):
            raise FlowError(f"a path in 'finish {title}' has slack {value} marked {slack[2]}")
        found.append((value, corner[1]))
    return found


def worst(slacks):
    return min(slacks, key=lambda pair: pair[0])


def metric(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"the flow's metrics have no number for {key}")
    return value


def read_metrics(path):
    try:
        return json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None


def agree(name, from_report, from_metrics):
    if abs(from_report - from_metrics) > ROUNDING_NS:
        raise FlowError(f"{name}: the final report gives {from_report} ns and the metrics {from_metrics} ns")


def drc_violations(text):
    return len(re.findall(r"(?m)^\s*violation type:", text))


def check_corners(log):
    """The final timing must have read the Liberty of every corner."""
    for corner in CORNERS:
        if not re.search(rf"(?m)^read_liberty -corner {corner} \S+", log):
            raise FlowError(f"the final report's log reads no Liberty for corner {corner}")


def figures(work):
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT

    check_corners(read(logs / "6_report.log"))
    report = read(reports / "6_finish.rpt")
    final = read_metrics(logs / "6_report.json")
    setup, setup_corner = worst(path_slacks(report, "report_checks -path_delay max"))
    hold, hold_corner = worst(path_slacks(report, "report_checks -path_delay min"))
    agree("setup slack", setup, metric(final, "finish__timing__setup__ws"))
    agree("hold slack", hold, metric(final, "finish__timing__hold__ws"))

    violations = drc_violations(read(reports / "5_route_drc.rpt"))
    counted = metric(read_metrics(logs / "5_2_route.json"), "detailedroute__route__drc_errors")
    if violations != counted:
        raise FlowError(f"the route report lists {violations} violations and the metrics count {counted}")

    return {
        "setup_slack_ns": (setup, setup_corner),
        "hold_slack_ns": (hold, hold_corner),
        "drc_violations": (violations, None),
    }


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
    if not work.resolve().is_relative_to(ROOT / "build"):
        raise FlowError(f"{work}: the flow's folder must be under {ROOT / 'build'}")

    # Start clean, since make would keep stale results and reports.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "flow.log"
    environment = os.environ | {"TMPDIR": "/tmp"}
    command = [
        "make", f"--file={flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work.resolve()}",
        f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={THREADS}",
    ]
    with open(log, "w") as output:
        try:
            done = subprocess.run(command, cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise FlowError("make is not installed") from None
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {done.returncode}; see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flow.logic_flow", description="Combiner through OpenROAD-flow-scripts on ihp-sg13g2.")
    parser.add_argument("--work", type=Path, default=WORK, help="flow folder (WORK_HOME), under build/")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args(argv)

    try:
        if not args.reports_only:
            start, before = time.monotonic(), os.times()
            run_flow(args.work)
            after = os.times()
            cpu = after.children_user + after.children_system - before.children_user - before.children_system
            print(f"logic_flow: flow took {time.monotonic() - start:.0f} s wall and {cpu:.0f} s CPU", file=sys.stderr)
        found = figures(args.work)
    except FlowError as error:
        print(f"logic_flow: error: {error}", file=sys.stderr)
        return 1

    for name, (value, corner) in found.items():
        if corner:
            print(f"{name.removesuffix('_ns').replace('_', ' ')} is worst at corner {corner}")
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
