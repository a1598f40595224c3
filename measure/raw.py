# ----------------------------------------------------------------------------
# raw.py    Reader for ngspice raw files
# ----------------------------------------------------------------------------
"""Read the plots of an ngspice raw file, binary or ASCII."""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    """A raw file that is missing, cut short or not understood."""


class Plot:
    """One plot of a raw file: its name and vectors, looked up by node or name."""

    def __init__(self, name, flags, vectors):
        self.name = name
        self.flags = flags
        self.vectors = vectors

    def names(self):
        return list(self.vectors)

    def __contains__(self, key):
        return _canonical(key) in self.vectors

    def __getitem__(self, key):
        name = _canonical(key)
        if name not in self.vectors:
            raise KeyError(f"no vector {key!r} in plot {self.name!r}")
        return self.vectors[name]

    def node(self, net):
        """Voltage of a net, with the ground net '0' as zeros."""
        if net in ("0", "gnd!"):
            return np.zeros(len(self.scale()))
        return self[net]

    def scale(self):
        return next(iter(self.vectors.values()))


def _canonical(name):
    """Node voltages by net name, branch currents as i(source)."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")") and "," not in name:
        name = name[2:-1]
    elif name.endswith("#branch"):
        name = f"i({name[:-len('#branch')]})"
    return name


def read_plots(path):
    """Every plot in the file, in order."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    data = path.read_bytes()
    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
            position += 1
    if not plots:
        raise RawError(f"{path}: empty raw file")
    return plots


def read_raw(path, plot=-1):
    """One plot of the file, by default the last one written."""
    return read_plots(path)[plot]


def _read_plot(data, position, path):
    header = {}
    variables = []

    # header lines
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header cut short")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks a count ({error})") from None
    if count < 1 or points < 0:
        raise RawError(f"{path}: bad counts {count} and {points}")

    # variable table
    for _ in range(count):
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: variable table cut short")
        fields = data[position:end].decode("latin-1").split()
        position = end + 1
        if len(fields) < 3:
            raise RawError(f"{path}: unreadable variable line {fields}")
        variables.append(fields[1])

    end = data.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: no data section")
    marker = data[position:end].decode("latin-1").strip().lower()
    position = end + 1
    complex_data = "complex" in header.get("flags", "").lower()
    width = 2 if complex_data else 1

    if marker == "binary:":
        size = points * count * width * 8
        if position + size > len(data):
            raise RawError(f"{path}: binary data cut short")
        values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
        position += size
        values = values.reshape(points, count * width)
        if complex_data:
            values = values[:, 0::2] + 1j * values[:, 1::2]
    elif marker == "values:":
        values, position = _read_ascii(data, position, points, count, complex_data, path)
    else:
        raise RawError(f"{path}: unknown data marker {marker!r}")

    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: data holds NaN or infinity")

    vectors = {}
    for index, name in enumerate(variables):
        vectors[_canonical(name)] = np.array(values[:, index])
    return Plot(header.get("plotname", ""), header.get("flags", ""), vectors), position


def _read_ascii(data, position, points, count, complex_data, path):
    values = np.zeros((points, count), dtype=complex if complex_data else float)
    tokens = []
    needed = points * (count + 1)
    while len(tokens) < needed:
        end = data.find(b"\n", position)
        if end < 0:
            end = len(data)
        line = data[position:end].decode("latin-1").split()
        position = end + 1
        if not line and end >= len(data):
            raise RawError(f"{path}: ASCII data cut short")
        tokens.extend(line)
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        try:
            if int(row[0]) != point:
                raise RawError(f"{path}: point {point} out of order")
            for index, token in enumerate(row[1:]):
                if complex_data:
                    real, imaginary = token.split(",")
                    values[point, index] = complex(float(real), float(imaginary))
                else:
                    values[point, index] = float(token)
        except ValueError as error:
            raise RawError(f"{path}: unreadable value at point {point} ({error})") from None
    return values, position
