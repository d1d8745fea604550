#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_flow.py : stage encoder through the stock OpenROAD flow
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "stage_encoder"
CORNERS = ("slow", "fast")
DERATE = 0.05
JOBS = 2
TOOLS = ("make", "yosys", "openroad", "klayout")
STAGES = ("logs", "objects", "reports", "results")

RULE = re.compile(r"^={20,}\n(.*)\n-{20,}\n", re.MULTILINE)
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


# ---------------------------------------------------------------- reports

def sections(text):
    """Body of each ruled section of a metrics report, by its title."""
    found = {}
    marks = list(RULE.finditer(text))
    for index, mark in enumerate(marks):
        title = mark.group(1).strip()
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        if title in found:
            raise FlowError(f"report: section '{title}' twice")
        found[title] = text[mark.end():end]
    return found


def section(text, title):
    try:
        return sections(text)[title]
    except KeyError:
        raise FlowError(f"report: no section '{title}'") from None


def setup_slack(report):
    """Worst setup slack in ns, over every corner the report's session held."""
    body = section(report, "finish report_worst_slack")
    found = re.findall(rf"^worst slack max ({NUMBER})$", body, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"report: {len(found)} worst setup slack lines, expected one")
    return float(found[0])


def hold_slack(report):
    """(worst hold slack in ns, its corner) over the worst path of each group."""
    body = section(report, "finish report_checks -path_delay min")
    paths = re.split(r"^(?=Startpoint:)", body, flags=re.MULTILINE)[1:]
    if not paths:
        raise FlowError("report: no hold paths")
    worst = None
    for path in paths:
        corner = re.findall(r"^Corner: (\S+)$", path, re.MULTILINE)
        slack = re.findall(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)$", path, re.MULTILINE)
        kind = re.findall(r"^Path Type: (\S+)$", path, re.MULTILINE)
        if len(corner) != 1 or len(slack) != 1 or kind != ["min"]:
            raise FlowError("report: a hold path lacks its corner, type or slack")
        value = float(slack[0])
        if worst is None or value < worst[0]:
            worst = (value, corner[0])
    return worst


def route_violations(drc_report, route_log):
    """Violations left by the detailed router; its report and its log must agree."""
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("route log: no violation count")
    if int(counts[-1]) != listed:
        raise FlowError(f"route: the log ends at {counts[-1]} violations, the report lists {listed}")
    return listed


def corners_loaded(report_log):
    """Corners whose Liberty the final timing session read."""
    return set(re.findall(r"^read_liberty -corner (\S+) ", report_log, re.MULTILINE))


def derates(sdc):
    """(early, late) timing derates that the flow's final SDC holds."""
    found = {}
    for side, value in re.findall(rf"^set_timing_derate\s+-(early|late)\s+({NUMBER})\s*$", sdc, re.MULTILINE):
        if side in found:
            raise FlowError(f"sdc: two {side} derates")
        found[side] = float(value)
    if set(found) != {"early", "late"}:
        raise FlowError("sdc: early and late derates not both set")
    return found["early"], found["late"]


def figures(work):
    """Slack and violations from the reports of one finished run."""
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    try:
        report = (reports / "6_finish.rpt").read_text()
        drc = (reports / "5_route_drc.rpt").read_text()
        route_log = (logs / "5_2_route.log").read_text()
        report_log = (logs / "6_report.log").read_text()
        sdc = (results / "6_final.sdc").read_text()
    except FileNotFoundError as missing:
        raise FlowError(f"missing report: {missing.filename}") from None

    loaded = corners_loaded(report_log)
    if loaded != set(CORNERS):
        raise FlowError(f"final timing read corners {sorted(loaded)}, expected {list(CORNERS)}")
    early, late = derates(sdc)
    if early > 1 - DERATE or late < 1 + DERATE:
        raise FlowError(f"derates {early} and {late} are narrower than {DERATE:.0%}")

    hold, hold_corner = hold_slack(report)
    return {
        "setup_slack_ns": setup_slack(report),
        "hold_slack_ns": hold,
        "hold_corner": hold_corner,
        "route_violations": route_violations(drc, route_log),
    }


# ---------------------------------------------------------------- flow

def run_flow(work):
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    flow_home = os.environ.get("FLOW_HOME", "")
    if missing:
        raise FlowError("missing tool: " + ", ".join(missing))
    if not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME '{flow_home}' holds no flow Makefile")

    # A stale stage would be taken as done, so every run starts empty.
    work.mkdir(parents=True, exist_ok=True)
    for stage in STAGES:
        shutil.rmtree(work / stage, ignore_errors=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={JOBS}", "finish"]
    started = time.monotonic()
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"flow exit {result.returncode}, see {work / 'flow.log'}")
    return time.monotonic() - started


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    try:
        seconds = run_flow(work)
        found = figures(work)
    except (FlowError, OSError) as failure:
        print(f"flow: {failure}", file=sys.stderr)
        sys.exit(1)
    print(f"flow: {seconds:.0f} s, worst hold at the {found['hold_corner']} corner", file=sys.stderr)
    print(f"setup_slack_ns = {found['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.3f}")
    print(f"route_violations = {found['route_violations']}")


if __name__ == "__main__":
    main()
