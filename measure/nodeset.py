# ----------------------------------------------------------------------------
# nodeset.py    Operating point carried into a copy of a deck
# ----------------------------------------------------------------------------
"""Write a copy of a deck that sets every node to a written operating point.

A deck runs `op`, writes the plot, has this module copy the deck with a
.nodeset line for each node voltage of that plot, and sources the copy. Each
analysis of the copy then starts its own operating point from the solution,
so Newton's method converges at once instead of through gmin stepping.
Internal nodes of compiled models (names with '#') and branch currents are
left out.
"""

import argparse
import math
import re
import sys
from pathlib import Path

from .raw import RawError, read_raw
from .tone import MeasureError

CONTROL = re.compile(r"(?im)^\.control\b")


def nodesets(plot):
    """(node, volts) of every node voltage of a one-point plot, in the plot's order."""
    found = []
    for name in plot.names():
        if "#" in name or name.startswith("i(") or "(" in name:
            continue
        values = plot[name]
        if len(values) != 1:
            raise MeasureError(f"{name}: {len(values)} points, not an operating point")
        volts = float(values[0])
        if not math.isfinite(volts):
            raise MeasureError(f"{name}: {volts} V is not a voltage")
        found.append((name, volts))
    if not found:
        raise MeasureError("the plot holds no node voltage")
    return found


def with_nodesets(deck, pairs):
    """The deck with the .nodeset lines placed before its control block."""
    if len(CONTROL.findall(deck)) != 1:
        raise MeasureError("the deck has no single control block")
    lines = "".join(f".nodeset v({node})={volts:.12g}\n" for node, volts in pairs)
    place = CONTROL.search(deck).start()
    return deck[:place] + lines + deck[place:]


def main(argv=None):
    parser = argparse.ArgumentParser(description="copy a deck with nodesets from an operating point")
    parser.add_argument("deck", help="the deck that wrote the operating point")
    parser.add_argument("raw", help="raw file of its op")
    parser.add_argument("copy", help="deck to write")
    arguments = parser.parse_args(argv)
    try:
        pairs = nodesets(read_raw(arguments.raw))
        text = with_nodesets(Path(arguments.deck).read_text(), pairs)
    except (OSError, RawError, MeasureError) as error:
        print(f"nodeset: {error}", file=sys.stderr)
        return 1
    Path(arguments.copy).write_text(text)
    print(f"nodeset: {len(pairs)} nodes set", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
