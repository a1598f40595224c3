# ----------------------------------------------------------------------------
# tone.py    Coherent tone phasors from simulated waveforms
# ----------------------------------------------------------------------------
"""Phasors of coherent tones over a window of whole periods.

The simulator's time points are uneven, so the waveform is taken as the straight
lines between them and its Fourier integral is evaluated exactly, segment by
segment. Nothing is resampled, so no harmonic folds onto the tone.
"""

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the asked figure."""


def check_waveform(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape:
        raise MeasureError(f"time and signal differ in shape: {time.shape} and {signal.shape}")
    if len(time) < 4:
        raise MeasureError(f"only {len(time)} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, signal


def window(time, signal, start, stop):
    """The waveform cut to [start, stop], with points added at both ends."""
    time, signal = check_waveform(time, signal)
    if not stop > start:
        raise MeasureError(f"empty window {start} to {stop}")
    slack = 1e-6 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the record "
                           f"{time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"only {np.count_nonzero(inside)} simulated points inside the window")
    cut_time = np.concatenate(([start], time[inside], [stop]))
    cut_signal = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                                 [np.interp(stop, time, signal)]))
    return cut_time, cut_signal


def phasor(time, signal, frequency, start, stop):
    """Complex peak amplitude of the tone at frequency over [start, stop].

    The phase is that of a cosine referred to `start`.
    """
    cut_time, cut_signal = window(time, signal, start, stop)
    omega = 2.0 * np.pi * frequency
    local = cut_time - start
    steps = np.diff(local)
    keep = steps > 0
    first, last = local[:-1][keep], local[1:][keep]
    value, slope = cut_signal[:-1][keep], (np.diff(cut_signal)[keep] / steps[keep])
    steps = steps[keep]

    # exact integral of (value + slope (t - first)) exp(-j omega t) over each segment
    a = -1j * omega
    begin, end = np.exp(a * first), np.exp(a * last)
    integral = value * (end - begin) / a + slope * (steps * end / a - (end - begin) / a ** 2)
    return 2.0 * np.sum(integral) / (stop - start)


def whole_cycles(frequency, span):
    """Number of periods of frequency in span, which must be whole."""
    cycles = frequency * span
    rounded = round(cycles)
    if rounded < 1 or abs(cycles - rounded) > 1e-6 * max(1.0, cycles):
        raise MeasureError(f"{frequency:.6g} Hz does not fit whole periods in {span:.6g} s "
                           f"({cycles:.6f} periods)")
    return rounded
