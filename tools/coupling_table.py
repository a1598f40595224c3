#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# coupling_table.py    Coupling of the four filter outputs, by phase
# ----------------------------------------------------------------------------
"""Capacitance from each filter output to every other net, one column a phase.

Each output's nets are renamed into the frame of the first output by turning
the ring of phases, so that a line compares like with like: from ppf_qp,
xppf_s2_ip is the stage 2 node one step back in the ring, and is listed as
xppf_s2_qn, which it is for ppf_ip. Couplings to floating metal are summed
into one line.

usage: coupling_table.py NETLIST [--outputs A,B,C,D] [--threshold FF] [--rst TITLE]
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

OUTPUTS = ("ppf_ip", "ppf_qp", "ppf_in", "ppf_qn")
PHASES = ("ip", "qp", "in", "qn")
FLOATING = "(floating metal)"
GROUNDS = ("gnd", "0")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.I)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class CouplingError(ValueError):
    """A netlist that cannot be read, or outputs that it does not hold."""


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise CouplingError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


# ---- netlist ------------------------------------------------------------------

def read(path):
    """Summed capacitance of every pair of nets, and the floating nets."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path}: no such netlist")
    lines = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise CouplingError(f"{path}:{number}: continuation of nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))

    pairs, floating = defaultdict(float), set()
    for number, line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        try:
            if word in (".subckt", ".ends", ".end") or word.startswith("x"):
                continue
            if word.startswith("c") and len(fields) >= 4:
                a, b = fields[1], fields[2]
                if a != b:
                    pairs[tuple(sorted((a, b)))] += value(fields[3])
                continue
            if word.startswith("r") and len(fields) == 4:
                if fields[2] == "0" and value(fields[3]) >= 1e12:
                    floating.add(fields[1])
                continue
        except CouplingError as error:
            raise CouplingError(f"{path}:{number}: {error}") from None
        raise CouplingError(f"{path}:{number}: unparsed line {line.strip()!r}")
    if not pairs:
        raise CouplingError(f"{path}: no capacitors")
    return dict(pairs), floating


# ---- phases -------------------------------------------------------------------

def phase_of(net):
    """Phase that a net's name carries (ip, qp, in or qn), or None.

    Two spellings are known: a token such as xppf_s2_ip, and a pair of
    tokens as in xlim_i_base_p, the first i or q and the last p or n.
    """
    tokens = net.split("_")
    for token in tokens:
        if token in PHASES:
            return token
    first = next((token for token in tokens if token in ("i", "q")), None)
    if first and tokens[-1] in ("p", "n") and len(tokens) > 1:
        return first + tokens[-1]
    return None


def renamed(net, phase):
    """net with its phase replaced by phase."""
    tokens = net.split("_")
    for index, token in enumerate(tokens):
        if token in PHASES:
            tokens[index] = phase
            return "_".join(tokens)
    index = tokens.index(next(token for token in tokens if token in ("i", "q")))
    tokens[index], tokens[-1] = phase[0], phase[1]
    return "_".join(tokens)


def turned(net, ring, steps):
    """net as seen from the output steps places back in the ring."""
    phase = phase_of(net)
    if phase is None or phase not in ring:
        return net
    return renamed(net, ring[(ring.index(phase) - steps) % len(ring)])


# ---- table --------------------------------------------------------------------

def spread(values):
    """Largest less smallest, in percent of the mean."""
    mean = sum(values) / len(values)
    return 0.0 if mean == 0 else 100.0 * (max(values) - min(values)) / mean


def table(pairs, floating, outputs=OUTPUTS, threshold=1e-15):
    """Lines (net in the first output's frame, capacitance from each output)
    for every net that one output or more couples to by threshold or more."""
    ring = [phase_of(output) for output in outputs]
    if len(outputs) != 4 or None in ring or len(set(ring)) != 4:
        raise CouplingError(f"outputs {', '.join(outputs)} do not carry the four phases")
    nets = {net for pair in pairs for net in pair}
    missing = [output for output in outputs if output not in nets]
    if missing:
        raise CouplingError(f"no capacitance on {', '.join(missing)}")

    lines = defaultdict(lambda: [0.0] * len(outputs))
    for (a, b), farads in pairs.items():
        for steps, output in enumerate(outputs):
            if output not in (a, b):
                continue
            other = b if a == output else a
            label = FLOATING if other in floating else turned(other, ring, steps)
            lines[label][steps] += farads
    kept = {label: values for label, values in lines.items() if max(values) >= threshold}

    def order(label):
        if label in GROUNDS:
            return (0, 0, label)
        if label in outputs:
            return (1, outputs.index(label), label)
        if label == FLOATING:
            return (3, 0, label)
        return (2, -sum(kept[label]), label)
    return [(label, kept[label]) for label in sorted(kept, key=order)]


def plain(lines, outputs):
    width = max([len("net, from " + outputs[0])] + [len(label) for label, _ in lines])
    text = [f"{'net, from ' + outputs[0]:{width}s}" + "".join(f"{o:>10s}" for o in outputs) + f"{'spread %':>10s}"]
    for label, values in lines:
        text.append(f"{label:{width}s}" + "".join(f"{v * 1e15:10.3f}" for v in values) + f"{spread(values):10.2f}")
    return "\n".join(text)


def rst(lines, outputs, title):
    text = [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 30 14 14 14 14 14", "",
            f"   * - Net, from {outputs[0]} (fF)"]
    text += [f"     - {output}" for output in outputs] + ["     - Spread (%)"]
    for label, values in lines:
        text.append(f"   * - {label}")
        text += [f"     - {v * 1e15:.3f}" for v in values] + [f"     - {spread(values):.2f}"]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Coupling of the four filter outputs, by phase.")
    parser.add_argument("netlist")
    parser.add_argument("--outputs", default=",".join(OUTPUTS),
                        help="the four outputs in the order of the ring, each taking the one before it")
    parser.add_argument("--threshold", type=float, default=1.0, help="least coupling listed, fF")
    parser.add_argument("--rst", metavar="TITLE", help="print a list-table with this title")
    args = parser.parse_args(argv)
    outputs = tuple(args.outputs.split(","))
    try:
        pairs, floating = read(args.netlist)
        lines = table(pairs, floating, outputs, args.threshold * 1e-15)
    except CouplingError as error:
        print(f"coupling_table: {error}", file=sys.stderr)
        return 1
    print(rst(lines, outputs, args.rst) if args.rst else plain(lines, outputs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
