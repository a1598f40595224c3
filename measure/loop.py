# ----------------------------------------------------------------------------
# loop.py    Loop gain by double injection and its margins
# ----------------------------------------------------------------------------
"""Loop gain from a series voltage and a shunt current injection, and its margins."""

from dataclasses import dataclass

import numpy as np

from .tone import MeasureError


@dataclass
class Margins:
    pm_deg: float
    unity_hz: float
    gm_db: float
    gm_hz: float | None

    @property
    def gm_bounded(self):
        """True when the phase never reached -180 degrees and gm_db is the attenuation at the top."""
        return self.gm_hz is None


def double_injection(v_return, v_drive, i_probe):
    """Loop gain by Tian's formula.

    v_return and v_drive are the voltages on both sides of the series probe under
    voltage injection, v_drive on the side that the probe drives. i_probe is the
    current through the series probe, from the drive side, under a unit current
    injected into the drive side.
    """
    v_return, v_drive, i_probe = (np.asarray(x, dtype=complex) for x in (v_return, v_drive, i_probe))
    if not (v_return.shape == v_drive.shape == i_probe.shape) or v_return.ndim != 1:
        raise MeasureError("injection vectors differ in shape")
    if not all(np.all(np.isfinite(x)) for x in (v_return, v_drive, i_probe)):
        raise MeasureError("injection vectors hold NaN or infinity")
    if np.any(v_drive == 0) or np.any(i_probe == 1):
        raise MeasureError("an injection left its probe without signal")
    voltage_ratio = -v_return / v_drive
    current_ratio = i_probe / (1 - i_probe)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(frequency, loop_gain):
    """Phase margin at every fall or rise through 0 dB, and gain margin where the
    phase crosses -180 degrees (modulo 360), the least of each.

    A loop that never crosses 0 dB in the sweep, or that is still above 0 dB at
    its top, has no margin to read. When the phase never reaches -180 degrees,
    the gain margin is the attenuation at the top of the sweep, a lower bound.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or len(frequency) < 3:
        raise MeasureError("frequency and loop gain differ in shape or are too short")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise MeasureError("frequency or loop gain holds NaN or infinity")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and rising")
    if np.any(loop_gain == 0):
        raise MeasureError("loop gain is zero at some frequency")

    magnitude = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.floor((phase[0] + 180) / 360)
    position = np.log10(frequency)

    def at(index, share, values):
        return values[index - 1] + share * (values[index] - values[index - 1])

    # 0 dB crossings
    phase_margins = []
    for index in np.nonzero(np.diff(np.sign(magnitude)) != 0)[0] + 1:
        share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
        phase_margins.append((180 + at(index, share, phase), 10 ** at(index, share, position)))
    if not phase_margins:
        raise MeasureError("the loop gain never crosses 0 dB in the sweep")
    if magnitude[-1] >= 0:
        raise MeasureError(f"the loop gain is still {magnitude[-1]:.1f} dB at the top of the sweep")
    pm_deg, unity_hz = min(phase_margins)

    # -180 degree crossings, modulo 360
    turns = np.floor((phase + 180) / 360)
    gain_margins = []
    for index in np.nonzero(np.diff(turns) != 0)[0] + 1:
        level = 360 * max(turns[index - 1], turns[index]) - 180
        share = (phase[index - 1] - level) / (phase[index - 1] - phase[index])
        gain_margins.append((-at(index, share, magnitude), 10 ** at(index, share, position)))
    if gain_margins:
        gm_db, gm_hz = min(gain_margins)
    else:
        gm_db, gm_hz = -magnitude[-1], None
    return Margins(float(pm_deg), float(unity_hz), float(gm_db), None if gm_hz is None else float(gm_hz))


def least(loops):
    """The loops with the least phase margin and the least gain margin, by name."""
    if not loops:
        raise MeasureError("no loop to compare")
    phase_name = min(loops, key=lambda name: loops[name].pm_deg)
    gain_name = min(loops, key=lambda name: loops[name].gm_db)
    return phase_name, gain_name
