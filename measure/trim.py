# ----------------------------------------------------------------------------
# trim.py    Trim DAC steps and power-on reset pulses
# ----------------------------------------------------------------------------
"""Figures of the trim DAC's code table and of the power-on reset's records."""

from collections import namedtuple
from pathlib import Path

import numpy as np

from .tone import MeasureError, check_waveform

ARRAYS = ("ip", "in", "qp", "qn")
CODES = 32

DacFigures = namedtuple("DacFigures", "range_a range_array step_min_a step_min_at step_max_a step_max_at")


# ---- trim DAC ---------------------------------------------------------------

def read_sinks(path):
    """Sink current of every code and array from the DAC bench's table, in A."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["code"] + [f"sink_{name}" for name in ARRAYS]:
        raise MeasureError(f"{path}: header is not 'code' and the four arrays")
    rows = lines[1:]
    if len(rows) != CODES:
        raise MeasureError(f"{path}: {len(rows)} codes, not {CODES}")
    sinks = {name: np.zeros(CODES) for name in ARRAYS}
    for expected, row in enumerate(rows):
        if len(row) != 1 + len(ARRAYS):
            raise MeasureError(f"{path}: code line {expected} has {len(row)} fields")
        try:
            code = int(row[0])
            values = [float(field) for field in row[1:]]
        except ValueError:
            raise MeasureError(f"{path}: code line {expected} is not numbers: {' '.join(row)}") from None
        if code != expected:
            raise MeasureError(f"{path}: code {code} where {expected} was expected")
        if not all(np.isfinite(values)):
            raise MeasureError(f"{path}: code {code} holds NaN or infinity")
        for name, value in zip(ARRAYS, values):
            sinks[name][code] = value
    return sinks


def dac_figures(sinks):
    """Least span of the arrays and the smallest and largest step between adjacent codes."""
    if not sinks:
        raise MeasureError("no arrays")
    range_a, range_array = None, None
    step_min, step_max = None, None
    for name, current in sinks.items():
        current = np.asarray(current, dtype=float)
        if current.shape != (CODES,) or not np.all(np.isfinite(current)):
            raise MeasureError(f"array {name}: {current.shape} values, not {CODES} finite ones")
        span = current[-1] - current[0]
        if range_a is None or span < range_a:
            range_a, range_array = span, name
        steps = np.diff(current)
        low, high = int(np.argmin(steps)), int(np.argmax(steps))
        if step_min is None or steps[low] < step_min[0]:
            step_min = (steps[low], f"{name} {low} to {low + 1}")
        if step_max is None or steps[high] > step_max[0]:
            step_max = (steps[high], f"{name} {high} to {high + 1}")
    return DacFigures(range_a, range_array, step_min[0], step_min[1], step_max[0], step_max[1])


# ---- power-on reset -----------------------------------------------------------

def _crossings(time, signal, rising):
    """Times at which signal passes through zero upward (or downward), interpolated."""
    above = signal > 0
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    start, stop = signal[index], signal[index + 1]
    return time[index] + (time[index + 1] - time[index]) * start / (start - stop)


def reset_width(time, supply, reset_n, level):
    """Time from the supply's last rise through level to the release of reset_n.

    reset_n is released where it rises through half the supply. If it is
    already released when the supply reaches level, the width is 0.
    """
    time, supply = check_waveform(time, supply)
    _, reset_n = check_waveform(time, reset_n)
    if level <= 0:
        raise MeasureError(f"level {level} V is not above ground")
    ups = _crossings(time, supply - level, rising=True)
    if len(ups) == 0:
        raise MeasureError(f"the supply never rises through {level} V")
    start = ups[-1]
    logic = reset_n - supply / 2
    if np.interp(start, time, logic) > 0:
        return 0.0
    releases = _crossings(time, logic, rising=True)
    releases = releases[releases > start]
    if len(releases) == 0:
        raise MeasureError(f"reset is never released after {start:.4g} s")
    return float(releases[0] - start)


def supply_at_edge(time, supply, reset_n, rising, after=0.0, above=0.0):
    """Supply voltage at the first edge of reset_n through half the supply.

    Only edges later than after, with the supply above above, count.
    """
    time, supply = check_waveform(time, supply)
    _, reset_n = check_waveform(time, reset_n)
    edges = _crossings(time, reset_n - supply / 2, rising)
    edges = edges[(edges > after) & (np.interp(edges, time, supply) > above)]
    if len(edges) == 0:
        raise MeasureError(f"reset_n has no {'rising' if rising else 'falling'} edge after "
                           f"{after:.4g} s with the supply above {above} V")
    return float(np.interp(edges[0], time, supply))


def least(cases):
    """The case with the smallest value, as (name, value)."""
    if not cases:
        raise MeasureError("no cases")
    name = min(cases, key=lambda key: cases[key])
    return name, cases[name]
