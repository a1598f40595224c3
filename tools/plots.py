# ----------------------------------------------------------------------------
# plots.py    Typical curves of the datasheet
# ----------------------------------------------------------------------------
"""Draw the datasheet's typical curves from the runs that make them.

usage: plots.py KIND SOURCE PNG RUN

KIND is one of lo_phase, compression, band_sweep, two_tone and trim. SOURCE
is the file or folder of the run that holds the figures, and RUN is the
command and commit that made it, printed under the plot. make plots names
every run.
"""

import csv
import math
import re
import sys
from pathlib import Path

WIDTH_IN = 6.4
HEIGHT_IN = 3.6
DPI = 110
CORNERS = ("typical", "slow", "fast")
STYLE = {"typical": "-", "slow": "--", "fast": ":"}


class PlotError(Exception):
    pass


# ---- sources -----------------------------------------------------------------

def read_values(path):
    """Rows of a sign-off spec/values.csv as dictionaries."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "row" not in rows[0] or "value" not in rows[0]:
        raise PlotError(f"{path}: not a values table")
    return rows


def parse_where(where):
    """Corner, sample and parameters of a 'where' cell of values.csv."""
    words = where.split()
    if not words:
        raise PlotError("empty where cell")
    corner = words[0]
    sample = None
    params = {}
    index = 1
    while index < len(words):
        word = words[index]
        if word == "sample" and index + 1 < len(words):
            sample = int(words[index + 1])
            index += 2
            continue
        if "=" not in word:
            raise PlotError(f"unparsed where cell: {where!r}")
        name, value = word.split("=", 1)
        params[name] = float(value)
        index += 1
    return corner, sample, params


def lo_phase_points(rows):
    """{(corner, plo): [(flo, band, degrees)]} of the nominal lo rows."""
    points = {}
    for row in rows:
        if row["row"] not in ("lo_phase_low", "lo_phase_high"):
            continue
        corner, sample, params = parse_where(row["where"])
        if sample is not None:
            continue
        key = (corner, params["plo"])
        points.setdefault(key, []).append(
            (params["flo"], int(params["band"]), float(row["value"])))
    if not points:
        raise PlotError("no lo_phase rows in the values table")
    for key in points:
        points[key].sort()
    return points


STEP = re.compile(r"#\s*step\s+(\d+):\s*([-\d.]+)\s*V peak,\s*wanted\s+([-\d.]+)\s*dBm")


def compression_steps(text):
    """[(peak volts, wanted dBm)] from a p1db post log."""
    steps = [(float(m.group(2)), float(m.group(3))) for m in STEP.finditer(text)]
    if len(steps) < 2:
        raise PlotError("fewer than two compression steps in the log")
    return steps


# ---- drawing -----------------------------------------------------------------

def pyplot():
    # imported here so that the parsers above load without matplotlib
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def figure():
    plt = pyplot()
    fig, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    axes.grid(True, color="#dddddd", linewidth=0.6)
    return fig, axes


def finish(fig, png, run):
    fig.text(0.01, 0.01, f"run: {run}", fontsize=6.5, color="#555555")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(png, dpi=DPI)
    pyplot().close(fig)
    size = Path(png).stat().st_size
    if size > 200_000:
        raise PlotError(f"{png}: {size} bytes, over 200 kB")
    print(f"wrote {png}, {size} bytes")


def plot_lo_phase(source, png, run):
    points = lo_phase_points(read_values(Path(source) / "values.csv"))
    fig, axes = figure()
    for (corner, plo), series in sorted(points.items()):
        for band, marker in ((0, "o"), (1, "s")):
            data = [(flo, degrees) for flo, b, degrees in series if b == band]
            if not data:
                continue
            axes.plot([flo / 1e9 for flo, _ in data], [d for _, d in data],
                      STYLE.get(corner, "-"), marker=marker, markersize=3,
                      label=f"{corner}, {plo:g} dBm, {'high' if band else 'low'} band")
    axes.axhline(1.5, color="#aa0000", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlabel("LO frequency (GHz)")
    axes.set_ylabel("LO phase error (degree)")
    axes.legend(fontsize=5.5, ncol=2)
    finish(fig, png, run)


def plot_compression(source, png, run):
    fig, axes = figure()
    for corner in CORNERS:
        log = Path(source) / corner / "post.log"
        if not log.is_file():
            raise PlotError(f"{log}: no such file")
        steps = compression_steps(log.read_text())
        peaks = [peak for peak, _ in steps]
        wanted = [level for _, level in steps]
        linear = [wanted[0] + 20 * math.log10(peak / peaks[0]) for peak in peaks]
        axes.plot(peaks, wanted, STYLE[corner], marker="o", markersize=3, label=corner)
        axes.plot(peaks, linear, STYLE[corner], color="#999999", linewidth=0.7)
    axes.set_xlabel("baseband peak differential per pair (V)")
    axes.set_ylabel("wanted sideband (dBm)")
    axes.legend(fontsize=7)
    finish(fig, png, run)


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__)
    kind, source, png, run = argv[1:]
    plotters = {"lo_phase": plot_lo_phase, "compression": plot_compression}
    if kind not in plotters:
        sys.exit(f"plots.py: unknown kind {kind!r}")
    try:
        plotters[kind](source, png, run)
    except (PlotError, KeyError, ValueError) as error:
        sys.exit(f"plots.py: {error}")


if __name__ == "__main__":
    main(sys.argv)
