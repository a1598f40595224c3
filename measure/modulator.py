# ----------------------------------------------------------------------------
# modulator.py    Path phasors and model parameters of the modulator
# ----------------------------------------------------------------------------
"""Quadrature, conversion, offsets and compression from stepped block runs.

A band-point run holds the baseband at its common mode in window 0, steps the
I pair in window 1 and the Q pair in window 2, and at the compression point
steps the I pair further in window 3. The carrier phasor of each window, less
that of window 0, over the step of the Gm collector current difference, is the
conversion of that path in volts per ampere.
"""

import math
from dataclasses import dataclass

import numpy as np

from .spectrum import dbm
from .tone import MeasureError, phasor, whole_cycles


@dataclass
class PathQuadrature:
    phase_deg: float
    amplitude_db: float


def lead(reference, other):
    """Phase in degrees by which other leads reference, less 90, and their ratio in dB."""
    reference, other = complex(reference), complex(other)
    if reference == 0 or other == 0:
        raise MeasureError("a path carries no tone")
    if not (math.isfinite(abs(reference)) and math.isfinite(abs(other))):
        raise MeasureError("a phasor is not finite")
    ratio = other / reference
    phase = math.degrees(math.atan2(ratio.imag, ratio.real)) - 90.0
    phase = (phase + 180.0) % 360.0 - 180.0
    return PathQuadrature(phase, 20.0 * math.log10(abs(ratio)))


def conversion(carrier_on, carrier_off, current_step):
    """Carrier change per ampere of Gm current step, volts per ampere, complex."""
    if not (math.isfinite(current_step) and abs(current_step) > 0):
        raise MeasureError(f"no Gm current step ({current_step})")
    return (complex(carrier_on) - complex(carrier_off)) / current_step


def offsets(carrier, conversion_i, conversion_q):
    """Real Gm current offsets of the I and Q paths that give the carrier phasor."""
    matrix = np.array([[conversion_i.real, conversion_q.real],
                       [conversion_i.imag, conversion_q.imag]], dtype=float)
    if not np.all(np.isfinite(matrix)) or not math.isfinite(abs(complex(carrier))):
        raise MeasureError("a phasor is not finite")
    scale = abs(conversion_i) * abs(conversion_q)
    if scale == 0 or abs(np.linalg.det(matrix)) < 1e-6 * scale:
        raise MeasureError("the I and Q conversions are not independent")
    solved = np.linalg.solve(matrix, [complex(carrier).real, complex(carrier).imag])
    return float(solved[0]), float(solved[1])


def tanh_fit(small, large):
    """gm and current limit of i = limit tanh(gm v / limit) through two (v, i) points.

    A curve that does not compress between the points gets a limit of 1 A, which
    leaves it linear.
    """
    (v_small, i_small), (v_large, i_large) = small, large
    values = (v_small, i_small, v_large, i_large)
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a Gm point is not finite")
    if not (v_large > v_small > 0 and i_small > 0 and i_large > 0):
        raise MeasureError(f"Gm points must rise from zero: {small}, {large}")
    if i_large / i_small >= v_large / v_small:
        return i_small / v_small, 1.0
    if i_large <= i_small:
        raise MeasureError("the Gm current falls between the points")

    def through_small(limit):
        return limit * math.atanh(i_small / limit) / v_small

    def excess(limit):
        return limit * math.tanh(through_small(limit) * v_large / limit) - i_large

    low, high = i_large * (1 + 1e-12), 1.0
    if excess(low) > 0 or excess(high) < 0:
        raise MeasureError("no tanh curve passes through both Gm points")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    limit = math.sqrt(low * high)
    return through_small(limit), limit


def tanh_fundamental(amplitude, saturation, points=512):
    """Fundamental amplitude of saturation tanh(amplitude cos / saturation)."""
    angle = 2 * np.pi * (np.arange(points) + 0.5) / points
    wave = saturation * np.tanh(amplitude * np.cos(angle) / saturation)
    return float(2 * np.mean(wave * np.cos(angle)))


def saturation(linear, measured, ceiling=10.0):
    """Output saturation voltage for which tanh turns the linear amplitude into the measured one.

    An output at or above the linear amplitude gets the ceiling, which leaves it
    uncompressed.
    """
    if not (math.isfinite(linear) and math.isfinite(measured) and linear > 0 and measured > 0):
        raise MeasureError(f"amplitudes must be positive: {linear}, {measured}")
    if measured >= tanh_fundamental(linear, ceiling):
        return ceiling
    if measured <= tanh_fundamental(linear, linear * 1e-3):
        raise MeasureError("the output is compressed beyond a tanh")
    low, high = linear * 1e-3, ceiling
    for _ in range(200):
        middle = math.sqrt(low * high)
        if tanh_fundamental(linear, middle) < measured:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def spread(levels):
    """Largest less smallest level, over at least two finite levels."""
    levels = np.asarray(list(levels), dtype=float)
    if levels.size < 2 or not np.all(np.isfinite(levels)):
        raise MeasureError("need two or more finite levels")
    return float(levels.max() - levels.min())


def counter_im3(time, voltage, f_lo, f_bb, start, periods=2, load_ohm=50.0):
    """Tone at f_lo - 3 f_bb relative to the wanted sideband at f_lo + f_bb, in dBc."""
    if not (f_lo > 3 * f_bb > 0):
        raise MeasureError(f"need f_lo above 3 f_bb, got {f_lo} and {f_bb}")
    span = periods / f_bb
    levels = []
    for frequency in (f_lo + f_bb, f_lo - 3 * f_bb):
        whole_cycles(frequency, span)
        levels.append(dbm(abs(phasor(time, voltage, frequency, start, start + span)), load_ohm))
    return levels[1] - levels[0]
