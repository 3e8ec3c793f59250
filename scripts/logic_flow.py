#!/usr/bin/env python3
"""basim_logic through the kit's stock OpenROAD flow: violations and slack at slow and fast."""

import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = ROOT / "logic" / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "logic" / "flow" / "slack.tcl"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE = {"early": 0.95, "late": 1.05}

# Density and fill coverage hold for the whole chip after fill, not for a
# 100 um block, so the kit deck's rules of that kind are counted apart.
CHIP_LEVEL_RULE = re.compile(r"global .*density|coverage ratio for any .* chip area", re.IGNORECASE)


class FlowError(Exception):
    pass


def parse_router_violations(text):
    """Violations left by the detailed router: its last count in the route log."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("the route log gives no violation count")
    return int(counts[-1])


def parse_drc_database(text):
    """Counter of the KLayout deck's markers by rule, and the set of chip-level rules."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the DRC database is not XML: {error}")
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowError("the DRC database has no items")

    descriptions = {}

    def walk(node, prefix):
        for category in node.findall("category"):
            name = prefix + (category.findtext("name") or "")
            descriptions[name] = category.findtext("description") or ""
            children = category.find("categories")
            if children is not None:
                walk(children, name + ".")

    categories = root.find("categories")
    if categories is None or not len(categories):
        raise FlowError("the DRC database lists no rules")
    walk(categories, "")

    markers = Counter()
    for item in root.find("items").findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in descriptions:
            raise FlowError(f"the DRC database has a marker of an unknown rule {rule!r}")
        markers[rule] += 1
    chip_level = {rule for rule, text in descriptions.items() if CHIP_LEVEL_RULE.search(text)}
    return markers, chip_level


def parse_slack(text):
    """(setup, hold) worst slack in ns from one corner's slack.tcl log."""
    setup = re.findall(r"^worst slack max (\S+)\s*$", text, re.MULTILINE)
    hold = re.findall(r"^worst slack min (\S+)\s*$", text, re.MULTILINE)
    if len(setup) != 1 or len(hold) != 1:
        raise FlowError("the slack report lacks one worst setup and one worst hold slack")
    try:
        values = float(setup[0]), float(hold[0])
    except ValueError:
        raise FlowError(f"the slack report gives no number: {setup[0]} {hold[0]}")
    # OpenSTA prints INF where no path is constrained
    if not all(math.isfinite(value) for value in values):
        raise FlowError(f"the slack report has an untimed check: {setup[0]} {hold[0]}")
    return values


def parse_borrow(text):
    """(actual, max) time borrow in ns of each latch check in one corner's slack log."""
    blocks = text.split("Time Borrowing Information")[1:]
    borrows = []
    for block in blocks:
        limit = re.search(r"^max time borrow\s+(\S+)\s*$", block, re.MULTILINE)
        actual = re.search(r"^actual time borrow\s+(\S+)\s*$", block, re.MULTILINE)
        if not limit or not actual:
            raise FlowError("a time borrowing report lacks its maximum or actual borrow")
        try:
            borrows.append((float(actual.group(1)), float(limit.group(1))))
        except ValueError:
            raise FlowError(f"a time borrowing report gives no number: {block[:200]}")
    return borrows


def least_borrow_margin(borrows):
    """(actual, max) of the latch check with the least borrow left, or None."""
    if not borrows:
        return None
    return min(borrows, key=lambda borrow: borrow[1] - borrow[0])


def parse_derate(text):
    """The SDC's early and late derates; both must be there."""
    found = {}
    for kind, value in re.findall(r"^set_timing_derate\s+-(early|late)\s+(\S+)\s*$", text,
                                  re.MULTILINE):
        found[kind] = float(value)
    if found != DERATE:
        raise FlowError(f"the final SDC's derates {found} are not {DERATE}")
    return found


def worst(values):
    """Least slack of a {corner: slack} map, with its corner."""
    if not values:
        raise FlowError("no corner was timed")
    corner = min(values, key=values.get)
    return values[corner], corner


def run(command, log, environment=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command[:2])} exited with {result.returncode}, see {log}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow = work / "orfs"
    design = "ihp-sg13g2/basim_logic/base"
    results = flow / "results" / design
    reports = flow / "reports" / design
    logs = flow / "logs" / design

    # ORFS remakes only what it thinks stale, so every run starts afresh
    shutil.rmtree(flow, ignore_errors=True)

    try:
        run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"BASIM_ROOT={ROOT}",
             f"WORK_HOME={flow}", f"FLOW_HOME={FLOW_HOME}", "finish", "drc"],
            work / "flow.log")

        router = parse_router_violations((logs / "5_2_route.log").read_text())
        markers, chip_level = parse_drc_database((reports / "6_drc.lyrdb").read_text())
        derate = parse_derate((results / "6_final.sdc").read_text())

        setup, hold, borrow = {}, {}, {}
        platform = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"
        for corner, liberty in LIBERTY.items():
            log = work / f"slack_{corner}.log"
            environment = dict(os.environ, CORNER=corner, LIBERTY=str(platform / liberty),
                               RESULTS=str(results))
            run(["openroad", "-exit", "-no_init", "-no_splash", str(SLACK_SCRIPT)], log,
                environment)
            setup[corner], hold[corner] = parse_slack(log.read_text())
            borrow[corner] = least_borrow_margin(parse_borrow(log.read_text()))
        worst_setup, setup_corner = worst(setup)
        worst_hold, hold_corner = worst(hold)
    except (FlowError, OSError) as error:
        print(f"logic flow: {error}", file=sys.stderr)
        return 1

    block = sum(count for rule, count in markers.items() if rule not in chip_level)
    waived = sorted(rule for rule in markers if rule in chip_level)

    print(f"router violations {router}, kit deck markers {block} outside the chip-level rules")
    if waived:
        print(f"chip-level density rules left to chip assembly: {', '.join(waived)}")
    print(f"derate early {derate['early']} late {derate['late']}")
    for corner in LIBERTY:
        print(f"{corner}: setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns")
        if borrow[corner]:
            actual, limit = borrow[corner]
            print(f"{corner}: latch borrow {actual:.4f} of {limit:.4f} ns, "
                  f"{limit - actual:.4f} ns left before pd closes")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"drc_violations = {router + block}")
    print(f"setup_slack_ns = {worst_setup:.4f}")
    print(f"hold_slack_ns = {worst_hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
