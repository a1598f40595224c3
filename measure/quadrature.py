# ----------------------------------------------------------------------------
# quadrature.py    Phase and amplitude of an I/Q pair
# ----------------------------------------------------------------------------
"""Quadrature estimator for two differential signals at one frequency."""

from dataclasses import dataclass

import numpy as np

from .tone import MeasureError, phasor


@dataclass
class Quadrature:
    amplitude_i: float
    amplitude_q: float
    phase_deg: float

    @property
    def phase_error_deg(self):
        """How far Q leads I by other than 90 degrees."""
        return wrap_degrees(self.phase_deg - 90.0)

    @property
    def imbalance_db(self):
        return 20.0 * np.log10(self.amplitude_q / self.amplitude_i)


def wrap_degrees(angle):
    """Angle folded into (-180, 180]."""
    folded = (angle + 180.0) % 360.0 - 180.0
    return 180.0 if folded == -180.0 else folded


def quadrature(time, i_signal, q_signal, frequency, periods=None):
    """Amplitudes of I and Q and the phase by which Q leads I, in degrees.

    The window is the last `periods` whole periods of the record, or every whole
    period that fits when periods is None.
    """
    if frequency <= 0:
        raise MeasureError(f"frequency must be positive, got {frequency}")
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 4:
        raise MeasureError("record too short")
    period = 1.0 / frequency
    available = int(np.floor((time[-1] - time[0]) / period * (1 + 1e-9)))
    if periods is None:
        periods = available
    if periods < 1 or periods > available:
        raise MeasureError(f"{periods} periods asked, {available} in the record")
    stop = time[-1]
    start = stop - periods * period
    i_phasor = phasor(time, i_signal, frequency, start, stop)
    q_phasor = phasor(time, q_signal, frequency, start, stop)
    if abs(i_phasor) == 0 or abs(q_phasor) == 0:
        raise MeasureError("I or Q carries no tone at this frequency")
    phase = np.degrees(np.angle(q_phasor / i_phasor))
    return Quadrature(abs(i_phasor), abs(q_phasor), wrap_degrees(float(phase)))
