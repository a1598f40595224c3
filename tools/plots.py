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
from datetime import datetime, timezone
import math
import re
import sys
import textwrap
from pathlib import Path

WIDTH_IN = 6.4
HEIGHT_IN = 3.6
DPI = 110
CORNERS = ("typical", "slow", "fast")
STYLE = {"typical": "-", "slow": "--", "fast": ":"}
COLOUR = {"typical": "#1f5fa8", "slow": "#2a8a3a", "fast": "#c05020"}
TICKS_GHZ = (0.3, 0.5, 0.9, 1.5, 2.4, 3, 5)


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


# ---- record tables -----------------------------------------------------------

def read_table(path, columns):
    """Rows of a record's CSV with every named column, the numbers as floats."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                rows.append({name: (row[name] if kind is str else kind(row[name]))
                             for name, kind in columns.items()})
            except (TypeError, ValueError):
                raise PlotError(f"{path}: line {number} is not readable") from None
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


SWEEP_COLUMNS = {"corner": str, "plo_dbm": float, "band": int, "flo_ghz": float,
                 "wanted_dbm": float, "ssb_dbc": float, "lo_ft_dbc": float}
SPECTRUM_COLUMNS = {"pair": str, "peak_v": float, "frequency_ghz": float, "level_dbm": float}
TRIM_COLUMNS = {"seed": int, "code_i": int, "code_q": int, "ft_before_dbc": float, "ft_after_dbc": float,
                "ft_model_after_dbc": float, "ft_cold_before_dbc": float, "ft_cold_after_dbc": float,
                "ft_hot_before_dbc": float, "ft_hot_after_dbc": float}


def sweep_series(rows):
    """{(corner, plo, band): [(flo, wanted, suppression, feedthrough)]}, sorted by frequency."""
    series = {}
    for row in rows:
        key = (row["corner"], row["plo_dbm"], row["band"])
        series.setdefault(key, []).append(
            (row["flo_ghz"], row["wanted_dbm"], row["ssb_dbc"], row["lo_ft_dbc"]))
    for key, points in series.items():
        points.sort()
        if len({point[0] for point in points}) != len(points):
            raise PlotError(f"{key}: an LO frequency appears twice")
    return series


def spectrum_series(rows):
    """{(pair, peak): [(GHz, dBm)]}, sorted by frequency."""
    series = {}
    for row in rows:
        series.setdefault((row["pair"], row["peak_v"]), []).append((row["frequency_ghz"], row["level_dbm"]))
    for points in series.values():
        points.sort()
    return series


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
    caption = textwrap.fill(f"run: {run}", 140)
    fig.text(0.01, 0.01, caption, fontsize=6.5, color="#555555")
    fig.tight_layout(rect=(0, 0.03 + 0.025 * caption.count("\n"), 1, 1))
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
                      color=COLOUR.get(corner), alpha=1.0 if plo < -3 else 0.55,
                      label=f"{corner}, {plo:g} dBm, {'high' if band else 'low'} band")
    axes.axhline(1.5, color="#aa0000", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xticks(TICKS_GHZ, [f"{tick:g}" for tick in TICKS_GHZ])
    axes.minorticks_off()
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


def plot_band_sweep(source, png, run):
    series = sweep_series(read_table(source, SWEEP_COLUMNS))
    plt = pyplot()
    fig, axes = plt.subplots(1, 3, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    labels = ("wanted sideband (dBm)", "sideband suppression (dBc)", "carrier feedthrough (dBc)")
    for (corner, plo, band), points in sorted(series.items()):
        colour = "#1f77b4" if plo < -3 else "#d62728"
        for index, axis in enumerate(axes):
            axis.plot([point[0] for point in points], [point[index + 1] for point in points],
                      STYLE.get(corner, "-"), color=colour, marker="o" if band else "s", markersize=2.5,
                      linewidth=0.9, label=f"{corner}, {plo:g} dBm" if band else None)
    for axis, label in zip(axes, labels):
        axis.grid(True, color="#dddddd", linewidth=0.6)
        axis.set_xlabel("LO frequency (GHz)", fontsize=7)
        axis.set_ylabel(label, fontsize=7)
        axis.tick_params(labelsize=6)
    axes[0].legend(fontsize=5.5)
    finish(fig, png, run)


def plot_two_tone(source, png, run):
    series = spectrum_series(read_table(source, SPECTRUM_COLUMNS))
    plt = pyplot()
    fig, axes = plt.subplots(len(series), 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=True, squeeze=False)
    floor = -140
    for axis, ((pair, peak), points) in zip(axes[:, 0], sorted(series.items(), key=lambda item: item[0][1])):
        frequencies = [frequency for frequency, _ in points]
        levels = [max(level, floor) for _, level in points]
        axis.vlines(frequencies, floor, levels, color="#1f77b4", linewidth=1.0)
        axis.set_ylim(floor, 10)
        axis.grid(True, color="#dddddd", linewidth=0.6)
        axis.set_ylabel("dBm", fontsize=7)
        axis.tick_params(labelsize=6)
        axis.set_title(f"{peak * 1e3:.0f} mV peak a tone", fontsize=7)
    axes[-1, 0].set_xlabel("output frequency (GHz)", fontsize=7)
    finish(fig, png, run)

def plot_trim(source, png, run):
    rows = read_table(source, TRIM_COLUMNS)
    fig, axes = figure()
    temperatures = (-40, 27, 105)
    for index, row in enumerate(rows):
        colour = f"C{index % 10}"
        before = [row["ft_cold_before_dbc"], row["ft_before_dbc"], row["ft_hot_before_dbc"]]
        after = [row["ft_cold_after_dbc"], row["ft_after_dbc"], row["ft_hot_after_dbc"]]
        code = f"{row['code_i']:+d}/{row['code_q']:+d}"
        axes.plot(temperatures, before, "--", color=colour, marker="o", markersize=3, linewidth=0.8,
                  label=f"seed {row['seed']} untrimmed")
        axes.plot(temperatures, after, "-", color=colour, marker="s", markersize=3,
                  label=f"seed {row['seed']} at code {code}")
        axes.plot([27], [row["ft_model_after_dbc"]], "x", color=colour, markersize=5)
    axes.set_xticks(temperatures)
    axes.set_xlabel("temperature (C), trimmed at 27 C; x marks the model's prediction")
    axes.set_ylabel("carrier feedthrough (dBc)")
    axes.legend(fontsize=5.5, ncol=2)
    finish(fig, png, run)

def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__)
    kind, source, png, run = argv[1:]
    plotters = {"lo_phase": plot_lo_phase, "compression": plot_compression,
                "band_sweep": plot_band_sweep, "two_tone": plot_two_tone, "trim": plot_trim}
    if kind not in plotters:
        sys.exit(f"plots.py: unknown kind {kind!r}")
    try:
        if not Path(source).exists():
            raise PlotError(f"{source}: no such file or folder")
        written = datetime.fromtimestamp(Path(source).stat().st_mtime, timezone.utc)
        run = f"{run}; {source} as of {written:%Y-%m-%d %H:%M} UTC"
        plotters[kind](source, png, run)
    except (PlotError, KeyError, ValueError) as error:
        sys.exit(f"plots.py: {error}")


if __name__ == "__main__":
    main(sys.argv)
