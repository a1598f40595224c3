# ----------------------------------------------------------------------------
# deck.py    Parameters of a simulated deck
# ----------------------------------------------------------------------------
"""Numeric .param values of the deck that a run simulated, the last definition winning."""

import re
from pathlib import Path

from .tone import MeasureError

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$")
ASSIGNMENT = re.compile(r"([a-z_][a-z0-9_]*)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")


def number(text):
    """A SPICE number such as 2.4g, 10n or 1e-9."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    value = float(match.group(1))
    return value * SUFFIXES.get(match.group(2), 1.0) if match.group(2) else value


def parameters(path):
    """Every .param of the deck, as text, the last definition of each name winning."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such deck")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    for line in lines:
        if line.strip().lower().startswith(".param"):
            for name, value in ASSIGNMENT.findall(line.strip()[6:].lower()):
                found[name] = value
    return found


def numbers(path, *names):
    """The named parameters of the deck as floats; each must be a plain number."""
    found = parameters(path)
    values = []
    for name in names:
        if name not in found:
            raise MeasureError(f"{path}: no .param {name}")
        values.append(number(found[name]))
    return values
