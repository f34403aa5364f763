#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# report.py: routing violations and derated slack of the flow
# ------------------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAGE = "ihp-sg13g2/trim_sequencer/base"
CORNERS = ["slow", "fast"]
SOURCES = [
    "rtl/trim_sequencer.sv",
    "flow/run.sh",
    "flow/config.mk",
    "flow/constraint.sdc",
    "flow/make_tracks.tcl",
    "flow/fastroute.tcl",
    "flow/decap.tcl",
    "flow/timing.tcl",
]

# CTS dummy loads drive no net, so they alone may lack parasitics.
OPEN_DRIVER = re.compile(r"clkload\d+/Y")


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------
def count_drc_report(text):
    """Violations in a detailed-router DRC report; a clean run leaves it empty."""
    violations = 0
    boxes = 0
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            violations += 1
        elif stripped.startswith("srcs:") and violations:
            continue
        elif re.match(r"bbox = \(.*\) - \(.*\) on Layer \S+$", stripped) and violations:
            boxes += 1
        else:
            raise ReportError(f"DRC report line {number} not understood: {stripped[:60]!r}")
    if boxes != violations:
        raise ReportError(f"DRC report has {violations} violations but {boxes} boxes")
    return violations


def route_metric(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError("route metrics hold no detailedroute__route__drc_errors count")
    return value


def route_violations(report_text, metrics_text):
    from_report = count_drc_report(report_text)
    from_metrics = route_metric(metrics_text)
    if from_report != from_metrics:
        raise ReportError(f"DRC report counts {from_report} violations, metrics {from_metrics}")
    return from_report


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
def one_value(text, key):
    values = re.findall(rf"^{key}[ \t]+(\S+)[ \t]*$", text, re.MULTILINE)
    if len(values) != 1:
        raise ReportError(f"expected one {key} line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise ReportError(f"{key} is not a number: {values[0]!r}") from None
    # OpenSTA gives about 1e30 when no path is constrained
    if not math.isfinite(value) or abs(value) > 1e6:
        raise ReportError(f"{key} {values[0]} means no constrained path")
    return value


def check_annotation(text):
    match = re.search(r"^Found (\d+) unannotated drivers\.\n((?:[ \t]+\S+\n)*)", text, re.MULTILINE)
    partial = re.search(r"^Found (\d+) partially unannotated drivers\.", text, re.MULTILINE)
    if not match or not partial:
        raise ReportError("timing report has no parasitic annotation summary")
    drivers = match.group(2).split()
    if len(drivers) != int(match.group(1)):
        raise ReportError("unannotated drivers are not all listed")
    missing = [pin for pin in drivers if not OPEN_DRIVER.fullmatch(pin)]
    if missing or int(partial.group(1)):
        raise ReportError(f"nets without parasitics: {missing[:5]}, "
                          f"{partial.group(1)} partially annotated")


def corner_slack(text, corner):
    """Worst of setup and hold at one corner, in ns."""
    names = re.findall(r"^corner[ \t]+(\S+)[ \t]*$", text, re.MULTILINE)
    if names != [corner]:
        raise ReportError(f"timing report is for corner {names}, not {corner}")
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if errors:
        raise ReportError(f"timing run failed: {errors[0][:80]}")
    check_annotation(text)
    electrical = re.findall(r"^electrical_violations[ \t]+(\d+)[ \t]*$", text, re.MULTILINE)
    if len(electrical) != 1:
        raise ReportError("timing report has no electrical_violations count")
    # a slack taken beyond Liberty's slew, load or fanout limits is not trusted
    if int(electrical[0]):
        raise ReportError(f"{electrical[0]} slew, capacitance or fanout violations")
    return min(one_value(text, "setup_slack_ns"), one_value(text, "hold_slack_ns"))


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
def read_fresh(path, newest_source):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    if path.stat().st_mtime < newest_source:
        raise ReportError(f"{path} is older than the RTL or flow scripts; run make flow")
    return path.read_text()


def figures(work, root=ROOT):
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    newest = 0.0
    for name in SOURCES:
        source = root / name
        if not source.is_file():
            raise ReportError(f"missing source {source}")
        newest = max(newest, source.stat().st_mtime)
    result = {"route_violations": route_violations(
        read_fresh(reports / "5_route_drc.rpt", newest),
        read_fresh(logs / "5_2_route.json", newest))}
    for corner in CORNERS:
        text = read_fresh(reports / f"timing_{corner}.rpt", newest)
        result[f"slack_{corner}_ns"] = corner_slack(text, corner)
    return result


def print_figures(values):
    print(f"route_violations = {values['route_violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {values[f'slack_{corner}_ns']:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow",
                        help="WORK_HOME of the flow run")
    args = parser.parse_args(argv)
    try:
        values = figures(args.work)
    except (OSError, ReportError) as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
