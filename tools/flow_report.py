#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_report.py    Figures of the trim register's routed block
# ----------------------------------------------------------------------------
"""Violations and worst slack of the trim register from the flow script's logs.

flow/trim_reg/run leaves in its folder the detailed router's check of the
final database (final_drc.rpt), the KLayout rule deck's report
(klayout_drc.lyrdb), the antenna and unrouted-net counts (check.log) and one
timing log a corner (timing_slow.log, timing_fast.log). Each must be there
and readable, or no figure is printed.
"""

import argparse
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
NUMBER_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
TIMING_WARNINGS = ("unconstrained endpoint", "no clock", "unclocked", "combinational loop")

# OpenSTA gives about 1e30 when no path is timed.
LARGEST_SLACK_NS = 1e6


class ReportError(ValueError):
    """A report that is missing, unreadable or incomplete."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text(errors="replace")


def numbers(text, names, source):
    """The named 'name = value' lines of a log, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = NUMBER_LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ReportError(f"{source}: {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ReportError(f"{source}: unreadable line {line.strip()!r}") from None
        if not math.isfinite(found[name]):
            raise ReportError(f"{source}: {name} is {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError(f"{source}: no line for {', '.join(missing)}")
    return found


def count(value, name, source):
    if value < 0 or value != int(value):
        raise ReportError(f"{source}: {name} = {value} is not a count")
    return int(value)


# ---- design rules -----------------------------------------------------------

def router_markers(path):
    """Violations in a detailed-router DRC report; an empty report has none."""
    markers = 0
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            markers += 1
        elif not line[0].isspace() or markers == 0:
            raise ReportError(f"{path}: unreadable line {line.strip()!r}")
    return markers


def klayout_items(path):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path}: not a KLayout report database")
    return len(items.findall("item"))


def routing_checks(path):
    """Antenna nets and unrouted nets from check.log."""
    text = read_text(path)
    if "check complete" not in (line.strip() for line in text.splitlines()):
        raise ReportError(f"{path}: the checks stopped before their end")
    found = numbers(text, ("antenna_nets", "unrouted_nets"), path)
    return {name: count(value, name, path) for name, value in found.items()}


# ---- timing -----------------------------------------------------------------

def worst_slack(path, corner):
    """The worse of setup and hold slack, in ns, from one corner's timing log."""
    text = read_text(path)
    if f"corner {corner}" not in (line.strip() for line in text.splitlines()):
        raise ReportError(f"{path}: not a timing log of the {corner} corner")
    for line in text.splitlines():
        lower = line.lower()
        if lower.lstrip().startswith("warning") and any(w in lower for w in TIMING_WARNINGS):
            raise ReportError(f"{path}: {line.strip()}")
    found = numbers(text, ("setup_slack_ns", "hold_slack_ns"), path)
    for name, value in found.items():
        if abs(value) > LARGEST_SLACK_NS:
            raise ReportError(f"{path}: {name} = {value}, so nothing was timed")
    return min(found.values())


# ---- figures ----------------------------------------------------------------

def figures(folder):
    folder = Path(folder)
    router = router_markers(folder / "final_drc.rpt")
    klayout = klayout_items(folder / "klayout_drc.lyrdb")
    checks = routing_checks(folder / "check.log")
    slack = {corner: worst_slack(folder / f"timing_{corner}.log", corner) for corner in CORNERS}
    parts = {"router DRC": router, "KLayout DRC": klayout,
             "antenna nets": checks["antenna_nets"], "unrouted nets": checks["unrouted_nets"]}
    return parts, slack


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="folder of flow/trim_reg/run")
    args = parser.parse_args(argv)
    try:
        parts, slack = figures(args.folder)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print("violations by kind: " + ", ".join(f"{name} {value}" for name, value in parts.items()))
    print(f"violations = {sum(parts.values())}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slack[corner]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
