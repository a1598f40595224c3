# ----------------------------------------------------------------------------
# levels.py    Averages and swings over a window
# ----------------------------------------------------------------------------
"""DC levels and peak swings of waveforms over whole periods."""

import numpy as np

from .tone import MeasureError, window


def average(time, signal, start, stop):
    """Mean over [start, stop], the waveform taken as straight lines."""
    cut_time, cut_signal = window(time, signal, start, stop)
    return float(np.trapezoid(cut_signal, cut_time) / (stop - start))


def lowest_average(time, signals, start, stop):
    """The net with the lowest mean over [start, stop], and that mean."""
    if not signals:
        raise MeasureError("no signal to average")
    means = {name: average(time, signal, start, stop) for name, signal in signals.items()}
    name = min(means, key=means.get)
    return name, means[name]


def smallest_swing(time, signals, start, stop):
    """The smallest peak swing per side, a quarter of each differential peak-to-peak."""
    if not signals:
        raise MeasureError("no signal to measure")
    swings = {}
    for name, signal in signals.items():
        _, cut_signal = window(time, signal, start, stop)
        swings[name] = float(np.ptp(cut_signal)) / 4
    name = min(swings, key=swings.get)
    return name, swings[name]
