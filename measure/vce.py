# ----------------------------------------------------------------------------
# vce.py    Collector-emitter scan of every npn13G2
# ----------------------------------------------------------------------------
"""Find every npn13G2 in an ngspice listing and its largest collector-emitter voltage.

A deck writes its expanded netlist with `listing e > LISTING`, has this module
write a script that saves each device's collector and emitter net and then runs
the analysis, and sources that script. The post script scans the saved plot.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .tone import MeasureError

LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(\S.*)$")
NODES_PER_SAVE = 16


@dataclass(frozen=True)
class Hbt:
    name: str
    collector: str
    base: str
    emitter: str


@dataclass
class VceScan:
    volts: float
    device: str
    time: float


def devices(listing):
    """Every npn13G2 instance of an expanded listing, in order."""
    found = []
    for line in listing.splitlines():
        match = LISTING_LINE.match(line)
        text = match.group(1) if match else line.strip()
        fields = text.split()
        if not fields or not fields[0].lower().startswith("q"):
            continue
        model = [field for field in fields[1:] if "=" not in field and "npn13g2" in field.lower()]
        if not model and "npn13g2" not in fields[0].lower():
            continue
        if len(fields) < 5:
            raise MeasureError(f"unreadable HBT line: {text[:120]}")
        found.append(Hbt(fields[0].lower(), fields[1].lower(), fields[2].lower(), fields[3].lower()))
    if not found:
        raise MeasureError("the listing holds no npn13G2")
    return found


def nets(hbts):
    """Collector and emitter nets to save, ground left out."""
    names = set()
    for hbt in hbts:
        names.update((hbt.collector, hbt.emitter))
    names.discard("0")
    return sorted(names)


def write_script(hbts, path, command, extra=()):
    """An ngspice script that saves what the scan needs, then runs command."""
    saved = [f"v({net})" for net in nets(hbts)] + list(extra)
    lines = ["*ng_script", ".control"]
    for first in range(0, len(saved), NODES_PER_SAVE):
        lines.append("save " + " ".join(saved[first:first + NODES_PER_SAVE]))
    lines.append(" ".join(command))
    lines.append(".endc")
    Path(path).write_text("\n".join(lines) + "\n")


def scan(hbts, plot, start=None, stop=None):
    """Largest collector-emitter voltage of any device in [start, stop] of the plot."""
    scale = plot.scale()
    keep = np.ones(len(scale), dtype=bool)
    if start is not None:
        keep &= scale >= start
    if stop is not None:
        keep &= scale <= stop
    if not keep.any():
        raise MeasureError("no point of the plot lies in the window")
    worst = None
    for hbt in hbts:
        try:
            vce = plot.node(hbt.collector)[keep] - plot.node(hbt.emitter)[keep]
        except KeyError as error:
            raise MeasureError(f"{hbt.name}: {error.args[0]}") from None
        index = int(np.argmax(vce))
        if worst is None or vce[index] > worst.volts:
            worst = VceScan(float(vce[index]), hbt.name, float(scale[keep][index]))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the save-and-run script of a Vce scan")
    parser.add_argument("listing", help="output of ngspice 'listing e'")
    parser.add_argument("script", help="ngspice script to write")
    parser.add_argument("--save", action="append", default=[], help="another vector to save")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="analysis to run, e.g. tran 1p 10n")
    arguments = parser.parse_args(argv)
    if not arguments.command:
        parser.error("no analysis given")
    try:
        hbts = devices(Path(arguments.listing).read_text())
    except (OSError, MeasureError) as error:
        print(f"vce: {error}", file=sys.stderr)
        return 1
    write_script(hbts, arguments.script, arguments.command, arguments.save)
    print(f"vce: {len(hbts)} npn13G2 devices, {len(nets(hbts))} nets saved")
    return 0


if __name__ == "__main__":
    sys.exit(main())
