# ----------------------------------------------------------------------------
# spectrum.py    Sidebands and carrier of the modulator output
# ----------------------------------------------------------------------------
"""Wanted sideband, image and carrier of a coherent single-sideband test."""

from dataclasses import dataclass

import numpy as np

from .tone import MeasureError, phasor, whole_cycles


@dataclass
class Sidebands:
    wanted_dbm: float
    image_dbm: float
    carrier_dbm: float

    @property
    def ssb_dbc(self):
        """Sideband suppression, wanted over image."""
        return self.wanted_dbm - self.image_dbm

    @property
    def lo_ft_dbc(self):
        """Carrier feedthrough relative to the wanted sideband."""
        return self.carrier_dbm - self.wanted_dbm


def dbm(peak_volts, load_ohm):
    power = peak_volts ** 2 / (2.0 * load_ohm)
    if power <= 0:
        return -300.0
    return 10.0 * np.log10(power / 1e-3)


def sidebands(time, voltage, f_lo, f_bb, start, periods=2, load_ohm=50.0, upper=True):
    """Levels in dBm of the tones at f_lo + f_bb (wanted when upper), f_lo - f_bb and f_lo.

    The window starts at `start` and spans `periods` baseband periods, in which both
    tones must fit whole periods.
    """
    if f_lo <= 0 or f_bb <= 0 or f_bb >= f_lo:
        raise MeasureError(f"need 0 < f_bb < f_lo, got {f_bb} and {f_lo}")
    if load_ohm <= 0:
        raise MeasureError(f"load must be positive, got {load_ohm}")
    span = periods / f_bb
    levels = {}
    for name, frequency in (("upper", f_lo + f_bb), ("lower", f_lo - f_bb), ("carrier", f_lo)):
        whole_cycles(frequency, span)
        levels[name] = dbm(abs(phasor(time, voltage, frequency, start, start + span)), load_ohm)
    wanted, image = ("upper", "lower") if upper else ("lower", "upper")
    return Sidebands(levels[wanted], levels[image], levels["carrier"])
