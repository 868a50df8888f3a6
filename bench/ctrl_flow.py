#!/usr/bin/env python3
"""OpenROAD flow of lanta_ctrl: worst slack over the slow and fast corners, and routing violations."""

import argparse
import json
import os
import resource
import shutil
import subprocess
import sys
import tempfile
import time

ROOT = os.path.realpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CORNERS = ("slow", "fast")
PLATFORM = "ihp-sg13g2"
DESIGN = "lanta_ctrl"
DRC_METRIC = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


def parse_number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"unparsed number in: {line}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"not a finite slack: {line}")
    return value


def parse_corners(text, corners=CORNERS):
    """{corner: {setup_slack_ns, hold_slack_ns}} from the report that the final step writes."""
    found = {}
    corner = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "corner" and len(fields) == 2:
            corner = fields[1]
            if corner in found:
                raise FlowError(f"corner {corner} reported twice")
            found[corner] = {}
        elif fields[0] in ("setup_slack_ns", "hold_slack_ns") and len(fields) == 2:
            if corner is None:
                raise FlowError(f"slack before any corner: {line}")
            if fields[0] in found[corner]:
                raise FlowError(f"{fields[0]} twice at corner {corner}")
            found[corner][fields[0]] = parse_number(fields[1], line)
        else:
            raise FlowError(f"unparsed line: {line}")

    for name in corners:
        if name not in found:
            raise FlowError(f"corner {name} missing from the report")
        for figure in ("setup_slack_ns", "hold_slack_ns"):
            if figure not in found[name]:
                raise FlowError(f"{figure} missing at corner {name}")
    extra = sorted(set(found) - set(corners))
    if extra:
        raise FlowError("unexpected corners: " + " ".join(extra))
    return found


def worst(found):
    return {figure: min(found[corner][figure] for corner in found)
            for figure in ("setup_slack_ns", "hold_slack_ns")}


def parse_violations(text):
    """Detailed-route DRC violations from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics unreadable: {error}") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise FlowError(f"{DRC_METRIC} missing from the route metrics")
    value = metrics[DRC_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{DRC_METRIC} is not a count: {value!r}")
    return value


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing: {path}")
    with open(path) as handle:
        return handle.read()


def results(work):
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    figures = worst(parse_corners(read(os.path.join(reports, "6_corners.rpt"))))
    figures["violations"] = parse_violations(read(os.path.join(logs, "5_2_route.json")))
    return figures


def inside(path, folder):
    path, folder = os.path.realpath(path), os.path.realpath(folder)
    return path == folder or path.startswith(folder + os.sep)


def run_flow(work, log):
    # make would keep the steps of an earlier run in the same folder, so every run starts clean
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)

    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        status = subprocess.run([os.path.join(ROOT, "flow", "run.sh"), work],
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if status != 0:
        raise FlowError(f"flow failed with status {status}, log {log}")
    return time.monotonic() - started, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="run folder, outside the repository")
    parser.add_argument("--report-only", action="store_true", help="read an earlier run")
    options = parser.parse_args(argv)

    work = options.work
    temporary = False
    if not work:
        # signoff's run folder lies inside the project under signoff run, so the flow then gets its own
        signoff_dir = os.environ.get("SIGNOFF_DIR")
        if signoff_dir and not inside(signoff_dir, ROOT):
            work = os.path.join(signoff_dir, "orfs")
        else:
            work = tempfile.mkdtemp(prefix="lanta_ctrl_flow_")
            temporary = True

    try:
        if inside(work, ROOT):
            raise FlowError(f"run folder {work} is inside the repository")
        if not options.report_only:
            os.makedirs(work, exist_ok=True)
            wall, cpu = run_flow(work, os.path.join(work, "flow.log"))
            if not temporary:
                print(f"flow run folder: {work}")
            print(f"flow_wall_min = {wall / 60:.2f}")
            print(f"flow_cpu_min = {cpu / 60:.2f}")
        figures = results(work)
    except (OSError, FlowError) as error:
        print(f"ctrl_flow: {error} (run folder {work})", file=sys.stderr)
        return 1

    # a temporary folder is kept only when the run failed
    if temporary:
        shutil.rmtree(work, ignore_errors=True)

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
