#!/usr/bin/env python3
"""sram_calibration through the stock OpenROAD flow on ihp-sg13g2, with route violations and slack at each Liberty corner."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "sram_calibration"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
THREADS = 2

# OpenSTA reports a slack this large where no path is constrained
UNCONSTRAINED_NS = 1e6

SLACK_LINE = re.compile(r"^(\w+) (\w+) (-?\d+\.\d+)$")


class FlowError(Exception):
    pass


def corner_slack(text):
    """Worst of setup and hold at each corner, in ns, from the flow's 6_corner_slack.rpt."""
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FlowError(f"garbled line in the slack report: {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in CORNERS or check not in CHECKS:
            raise FlowError(f"unknown corner or check in the slack report: {line!r}")
        if (corner, check) in found:
            raise FlowError(f"{corner} {check} reported twice")
        if abs(value) >= UNCONSTRAINED_NS:
            raise FlowError(f"no constrained {check} path at the {corner} corner")
        found[corner, check] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise FlowError(f"the slack report lacks {', '.join(missing)}")
    return {corner: min(found[corner, check] for check in CHECKS) for corner in CORNERS}


def drc_markers(text):
    """Violations in the detailed router's DRC report, one 'violation type' line each."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (line.startswith("\tsrcs:") or line.startswith("\tbbox =")):
            raise FlowError(f"garbled line in the DRC report: {line!r}")
    return count


def route_violations(metrics, drc_report):
    """DRC and antenna violations after detailed routing.

    metrics is the text of the route step's metrics (5_2_route.json), and its DRC
    count must agree with the markers of 5_route_drc.rpt.
    """
    try:
        values = json.loads(metrics)
        drc = values["detailedroute__route__drc_errors"]
        antenna = values["detailedroute__antenna__violating__nets"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"route metrics unreadable: {error}") from None
    if not all(isinstance(value, int) and value >= 0 for value in (drc, antenna)):
        raise FlowError(f"route metrics not counts: {drc!r}, {antenna!r}")
    markers = drc_markers(drc_report)
    if markers != drc:
        raise FlowError(f"the DRC report holds {markers} violations and the metrics {drc}")
    return drc + antenna


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"missing report: {error}") from None


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the stock flow")
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(THREADS))
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"FLOW_HOME={flow_home}", f"NUM_CORES={THREADS}", "finish"]
    with open(Path(work) / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment, cwd=work)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with status {result.returncode}, see {Path(work) / 'flow.log'}")


def main():
    work = os.environ.get("SIGNOFF_DIR")
    try:
        if not work or not Path(work).is_dir():
            raise FlowError("SIGNOFF_DIR is not set to a folder")
        work = Path(work).resolve() / "flow"
        work.mkdir(exist_ok=True)
        start = os.times()
        run_flow(work)
        end = os.times()
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        violations = route_violations(read(logs / "5_2_route.json"), read(reports / "5_route_drc.rpt"))
        slack = corner_slack(read(reports / "6_corner_slack.rpt"))
    except (OSError, FlowError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
    cpu = (end.children_user - start.children_user) + (end.children_system - start.children_system)
    print("logic_flow: LVS of the logic is not run. The platform sets no LVS deck, so the flow's "
          "make lvs only writes 'LVS not supported on this platform'.")
    print(f"route_violations = {violations}")
    print(f"worst_slack_slow_ns = {slack['slow']:.4f}")
    print(f"worst_slack_fast_ns = {slack['fast']:.4f}")
    print(f"flow_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
