# ----------------------------------------------------------------------------
# startup.py    PTAT core start-up figure
# ----------------------------------------------------------------------------
"""How far the PTAT core's delta-Vbe is from its designed value."""

import numpy as np

from .tone import MeasureError

BOLTZMANN_OVER_Q = 8.617333262e-5


def ptat_ratio(time, delta_vbe, at_time, celsius, emitter_ratio):
    """Delta-Vbe at at_time over (k T / q) ln(emitter_ratio)."""
    time = np.asarray(time, dtype=float)
    delta_vbe = np.asarray(delta_vbe, dtype=float)
    if time.shape != delta_vbe.shape or len(time) < 2:
        raise MeasureError("time and delta-Vbe differ or are too short")
    if not time[0] <= at_time <= time[-1]:
        raise MeasureError(f"{at_time:.4g} s is outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    if emitter_ratio <= 1 or celsius <= -273.15:
        raise MeasureError(f"bad emitter ratio {emitter_ratio} or temperature {celsius}")
    designed = BOLTZMANN_OVER_Q * (celsius + 273.15) * np.log(emitter_ratio)
    return float(np.interp(at_time, time, delta_vbe) / designed)
