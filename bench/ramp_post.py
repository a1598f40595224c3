# ----------------------------------------------------------------------------
# ramp_post.py    Collector-emitter scan and PTAT start-up of the ramp bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure.deck import numbers
from measure.raw import RawError, read_raw
from measure.startup import ptat_ratio
from measure.tone import MeasureError
from measure.vce import devices, scan

PTAT_EMITTER_RATIO = 8


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    lines = []
    try:
        celsius = float(os.environ["SIGNOFF_TEMP"])
        tsignal, window = numbers(run / "run.sp", "tsignal", "window")
        hbts = devices((run / "listing.txt").read_text())

        # iref missing at the DC operating point
        worst = scan(hbts, read_raw(run / "ramp_op.raw"))
        lines += [f"# iref missing, DC: {worst.volts:.3f} V on {worst.device}",
                  f"vce_max_v = {worst.volts:.4f}"]

        # both orders of iref and VCC, whole run
        for label, name in (("iref after VCC", "ramp_late.raw"), ("iref before VCC", "ramp_early.raw")):
            plot = read_raw(run / name)
            time = plot["time"]
            if time[-1] < tsignal * (1 - 1e-9):
                raise MeasureError(f"{name} ends before the signals would start")
            worst = scan(hbts, plot)
            delta_vbe = plot["xdut.xbias.xloops.ptat_hi"] - plot["xdut.xbias.xloops.ptat_lo"]
            ratio = ptat_ratio(time, delta_vbe, tsignal, celsius, PTAT_EMITTER_RATIO)
            rail = np.interp(tsignal, time, plot["xdut.vr"])
            lines += [f"# {label}: {worst.volts:.3f} V on {worst.device} at {worst.time:.4g} s, "
                      f"VR {rail:.4f} V before the signals",
                      f"vce_max_v = {worst.volts:.4f}",
                      f"ptat_ratio = {ratio:.4f}"]

        # full signals from the powered operating point, the whole window
        plot = read_raw(run / "ramp_signal.raw")
        if plot["time"][-1] < (1e-9 + window) * (1 - 1e-6):
            raise MeasureError("ramp_signal.raw ends before the signal window")
        worst = scan(hbts, plot)
        lines += [f"# full signals: {worst.volts:.3f} V on {worst.device} at {worst.time:.4g} s",
                  f"vce_max_v = {worst.volts:.4f}"]
    except (OSError, KeyError, ValueError, RawError, MeasureError) as error:
        print(f"ramp_post: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
