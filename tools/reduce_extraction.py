#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# reduce_extraction.py    Smaller simulation netlist of an extracted cell
# ----------------------------------------------------------------------------
"""Reduce a flat extracted netlist without changing what it computes at the ports.

Metal that reaches no device (nets the extraction ties to ground through
1e15 ohm) is removed by a star-mesh transform of its capacitors, which is
exact for a net that carries capacitance alone. Devices whose terminals all
sit on one net (shorted dummies) are dropped.
MOS fingers in parallel become one device of the summed width and fingers.
rppd strips in parallel become one strip of the summed width, and strips in
series through a node that nothing else uses become one strip of the summed
length. Capacitors between the same two nets are summed, and a coupling
capacitor below the threshold is split to ground at both of its nets, so the
total capacitance of every net is kept.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.I)
TERMINALS = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "sg13_lv_nmos": 4, "sg13_lv_pmos": 4,
             "npn13g2": 4, "rppd": 3, "rsil": 3, "rhigh": 3, "cap_cmim": 2}
MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}


class ReduceError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ReduceError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def um(metres):
    return f"{metres * 1e6:.6g}u"


class Device:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params

    def line(self):
        params = " ".join(f"{key}={text}" for key, text in self.params.items())
        return f"{self.name} {' '.join(self.nodes)} {self.model} {params}".rstrip()


def parse(text):
    """Header lines, subcircuit line, devices, capacitors and the closing line."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    header, devices, capacitors, floating = [], [], [], set()
    subckt = ends = None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            (header if subckt is None else header).append(line)
            continue
        word = fields[0].lower()
        if word == ".subckt":
            subckt = line
        elif word == ".ends":
            ends = line
        elif word.startswith("r") and len(fields) == 4 and fields[2] in ("0", "gnd") and value(fields[3]) >= 1e12:
            floating.add(fields[1])
        elif word.startswith("c") and len(fields) >= 4 and "=" not in fields[3]:
            capacitors.append((fields[1], fields[2], value(fields[3])))
        elif word.startswith("x"):
            params = {}
            positional = []
            for field in fields[1:]:
                if "=" in field:
                    key, text = field.split("=", 1)
                    params[key.lower()] = text
                else:
                    positional.append(field)
            model = positional[-1].lower()
            if model not in TERMINALS or len(positional) - 1 != TERMINALS[model]:
                raise ReduceError(f"unknown device line: {line[:100]}")
            devices.append(Device(fields[0], positional[:-1], model, params))
        else:
            raise ReduceError(f"unread line: {line[:100]}")
    if subckt is None or ends is None:
        raise ReduceError("no .subckt ... .ends in the netlist")
    return header, subckt, devices, capacitors, floating, ends


def signal_nodes(device):
    """Terminals other than the bulk or substrate."""
    return device.nodes if device.model == "cap_cmim" else device.nodes[:-1]


def drop_dummies(devices):
    """Devices with every signal terminal on one net carry nothing."""
    return [device for device in devices if len(set(signal_nodes(device))) > 1]


def merge_mos(devices):
    groups = defaultdict(list)
    others = []
    for device in devices:
        if device.model in MOS:
            drain, gate, source, bulk = device.nodes
            key = (device.model, tuple(sorted((drain, source))), gate, bulk, device.params.get("l"))
            groups[key].append(device)
        else:
            others.append(device)
    merged = []
    for (model, (first, second), gate, bulk, length), members in groups.items():
        params = dict(members[0].params)
        params["w"] = um(sum(value(member.params["w"]) for member in members))
        params["ng"] = str(sum(int(member.params.get("ng", "1")) for member in members))

        # junction area and perimeter stay with the net they sit on
        area, perimeter = defaultdict(float), defaultdict(float)
        for member in members:
            drain, _, source, _ = member.nodes
            area[drain] += value(member.params.get("ad", "0"))
            perimeter[drain] += value(member.params.get("pd", "0"))
            area[source] += value(member.params.get("as", "0"))
            perimeter[source] += value(member.params.get("ps", "0"))
        params["ad"], params["pd"] = f"{area[first]:.6g}", f"{perimeter[first]:.6g}"
        params["as"], params["ps"] = f"{area[second]:.6g}", f"{perimeter[second]:.6g}"
        merged.append(Device(members[0].name, [first, gate, second, bulk], model, params))
    return others + merged


def merge_resistors(devices, keep, absorbed):
    """rppd strips in parallel, then in series through nodes used by nothing else.

    Each node that a series merge removes is recorded in absorbed with the two
    nets its capacitance goes to, half to each.
    """
    while True:
        groups = defaultdict(list)
        others = []
        for device in devices:
            if device.model == "rppd":
                key = (tuple(sorted(device.nodes[:2])), device.nodes[2], device.params.get("l"))
                groups[key].append(device)
            else:
                others.append(device)
        devices = list(others)
        for (ends, bulk, length), members in groups.items():
            device = members[0]
            if len(members) > 1:
                device = Device(device.name, list(device.nodes), "rppd", dict(device.params))
                device.params["w"] = um(sum(value(member.params["w"]) for member in members))
            devices.append(device)

        uses = defaultdict(list)
        for device in devices:
            for node in signal_nodes(device):
                uses[node].append(device)
        joined = False
        for node, users in uses.items():
            if node in keep or len(users) != 2:
                continue
            first, second = users
            if first is second or first.model != "rppd" or second.model != "rppd":
                continue
            if first.params.get("w") != second.params.get("w") or first.nodes[2] != second.nodes[2]:
                continue
            far = [n for n in first.nodes[:2] if n != node] + [n for n in second.nodes[:2] if n != node]
            if len(far) != 2:
                continue
            params = dict(first.params)
            params["l"] = um(value(first.params["l"]) + value(second.params["l"]))
            devices = [d for d in devices if d is not first and d is not second]
            devices.append(Device(first.name, [far[0], far[1], first.nodes[2]], "rppd", params))
            absorbed[node] = tuple(far)
            joined = True
            break
        if not joined:
            return devices


def eliminate_floating(capacitors, floating):
    """Star-mesh transform of every capacitor-only net."""
    links = defaultdict(lambda: defaultdict(float))
    for first, second, farads in capacitors:
        first, second = ("gnd" if n == "0" else n for n in (first, second))
        if first != second:
            links[first][second] += farads
            links[second][first] += farads
    for node in sorted(floating):
        neighbours = links.pop(node, {})
        for other in neighbours:
            links[other].pop(node, None)
        total = sum(neighbours.values())
        names = sorted(neighbours)
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                farads = neighbours[first] * neighbours[second] / total
                links[first][second] += farads
                links[second][first] += farads
    return [(first, second, farads) for first in links for second, farads in links[first].items() if first < second]


def spread(node, absorbed):
    """The nets that carry a removed node's capacitance, with their shares."""
    if node not in absorbed:
        return [(node, 1.0)]
    shares = []
    for end in absorbed[node]:
        shares += [(net, share / 2) for net, share in spread(end, absorbed)]
    return shares


def reduce_capacitors(capacitors, nodes, threshold, absorbed):
    """Sum parallel capacitors; move small couplings to ground."""
    ground = "gnd"
    pairs = defaultdict(float)
    for first, second, farads in capacitors:
        for one, first_share in spread(first, absorbed):
            for other, second_share in spread(second, absorbed):
                if one != other:
                    pairs[tuple(sorted((one, other)))] += farads * first_share * second_share
    result = defaultdict(float)
    for (first, second), farads in pairs.items():
        lone = [n for n in (first, second) if n != ground and n not in nodes]
        if ground in (first, second):
            other = second if first == ground else first
            if other in nodes:
                result[(other, ground)] += farads
        elif lone:
            for node in (first, second):
                if node in nodes:
                    result[(node, ground)] += farads
        elif farads < threshold:
            result[(first, ground)] += farads
            result[(second, ground)] += farads
        else:
            result[(first, second)] += farads
    return result


def reduce(text, threshold):
    header, subckt, devices, capacitors, floating, ends = parse(text)
    capacitors = eliminate_floating(capacitors, floating)
    ports = subckt.split()[2:]
    devices = drop_dummies(devices)
    devices = merge_mos(devices)
    absorbed = {}
    devices = merge_resistors(devices, set(ports) | {"gnd"}, absorbed)
    nodes = set(ports)
    for device in devices:
        nodes.update(device.nodes)
    capacitance = reduce_capacitors(capacitors, nodes, threshold, absorbed)
    lines = header + [subckt]
    lines += [device.line() for device in devices]
    lines += [f"Cr{index} {first} {second} {farads:.6g}"
              for index, ((first, second), farads) in enumerate(sorted(capacitance.items()))]
    lines.append(ends)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("reduced")
    parser.add_argument("--threshold", type=float, default=1e-16, help="least coupling kept, in F")
    arguments = parser.parse_args(argv)
    try:
        text = reduce(Path(arguments.netlist).read_text(), arguments.threshold)
    except (OSError, ReduceError) as error:
        print(f"reduce_extraction: {error}", file=sys.stderr)
        return 1
    Path(arguments.reduced).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
