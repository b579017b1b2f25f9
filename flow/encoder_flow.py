#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# encoder_flow.py: encoder through the stock flow, slack and violations
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
CORES = 2
TOOLS = ("make", "yosys", "openroad", "klayout")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# Above this OpenSTA reports no constrained path at all
UNCONSTRAINED_NS = 1e20


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Report parsing
# ---------------------------------------------------------------------------

def parse_variables(text, names):
    """Values of 'make print-NAME' lines."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


def number(text, kind, line):
    try:
        return kind(text)
    except ValueError:
        raise FlowError(f"unreadable report line: {line}") from None


def parse_report(text):
    """Slacks, routing state and antenna count printed by report.tcl."""
    slacks = {}
    routed = antennas = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "slack":
            check, corner, value = words[1:]
            if check not in CHECKS or corner not in CORNERS:
                raise FlowError(f"unknown slack line: {line}")
            slacks[check, corner] = number(value, float, line)
        elif len(words) == 2 and words[0] == "routed":
            routed = words[1] == "1"
        elif len(words) == 3 and words[:2] == ["antenna", "violations"]:
            antennas = number(words[2], int, line)
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slacks]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    for (check, corner), value in slacks.items():
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise FlowError(f"{check} at {corner} times no path (slack {value})")
    if routed is None or antennas is None:
        raise FlowError("the report lacks the routing state or the antenna count")
    if not routed:
        raise FlowError("the design has unrouted nets")
    return slacks, antennas


def parse_route_log(text):
    """Violations left by the detailed router: its last count."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("the detailed routing log has no violation count")
    return int(counts[-1])


def count_drc_items(text):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the DRC report is not readable: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("the DRC report has no item list")
    return len(items.findall("item"))


# ---------------------------------------------------------------------------
# Flow steps
# ---------------------------------------------------------------------------

def run(command, log, **options):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} failed (exit {result.returncode}), see {log}")
    return log.read_text(errors="replace")


def one_thread_deck(source, target):
    """The kit's DRC deck on one thread."""
    text, count = re.subn(r"^threads\(\d+\)$", "threads(1)", source.read_text(), flags=re.M)
    if count != 1:
        raise FlowError(f"{source} has {count} thread settings, expected one")
    target.write_text(text)


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not installed: {', '.join(missing)}")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the flow")

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={WORK}", f"NUM_CORES={CORES}"]

    # Settings as the flow resolves them
    names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES",
             "ENCODER_SDC", "KLAYOUT_DRC_FILE"]
    printed = run([*make, "-s", *[f"print-{name}" for name in names]], WORK / "variables.log")
    settings = parse_variables(printed, names)
    for library in (settings["SLOW_LIB_FILES"] + " " + settings["FAST_LIB_FILES"]).split():
        if not Path(library).is_file():
            raise FlowError(f"{library} is missing")

    # Synthesis to GDS, then the kit's DRC
    run([*make, "finish"], WORK / "flow.log")
    deck = WORK / "sky130hd.lydrc"
    one_thread_deck(Path(settings["KLAYOUT_DRC_FILE"]), deck)
    run([*make, f"KLAYOUT_DRC_FILE={deck}", "drc"], WORK / "drc.log")

    # Own timing session on the routed layout
    environment = {**os.environ, **settings}
    report = run(["openroad", "-no_init", "-exit", "-threads", "1", str(FLOW / "report.tcl")],
                 WORK / "report.log", env=environment)
    slacks, antennas = parse_report(report)

    route_log = Path(settings["LOG_DIR"], "5_2_route.log")
    drc_report = Path(settings["REPORTS_DIR"], "6_drc.lyrdb")
    for path in (route_log, drc_report):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    routing = parse_route_log(route_log.read_text(errors="replace"))
    drc = count_drc_items(drc_report.read_text(errors="replace"))

    for (check, corner), value in sorted(slacks.items()):
        print(f"flow: {check} slack {value:.3f} ns at {corner}")
    print(f"flow: {routing} routing, {antennas} antenna and {drc} DRC violations")
    print(f"worst_slack_ns = {min(slacks.values()):.4f}")
    print(f"route_violations = {routing + antennas + drc}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
