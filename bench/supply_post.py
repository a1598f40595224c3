# ----------------------------------------------------------------------------
# supply_post.py    Collector-emitter scan of the supply step and dips
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure.deck import numbers
from measure.raw import RawError, read_raw
from measure.tone import MeasureError
from measure.vce import devices, scan


def worst_of(run, hbts, name, stop):
    """Largest Vce over one run, and the peak of VR, after checking its length."""
    plot = read_raw(run / name)
    if plot["time"][-1] < stop - 1e-9:
        raise MeasureError(f"{name} ends at {plot['time'][-1]:.4g} s, before {stop:.4g} s")
    worst = scan(hbts, plot)
    rail = plot["xdut.vr"]
    peak = int(np.argmax(rail))
    return worst, float(rail[peak]), float(plot["time"][peak])


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    lines = []
    try:
        (tevent, vdd, vdip, tdip_fall, tdip_hold, tdip_fast, dip_slew, tdip_after,
         tstep, tstep_after, step_run) = numbers(
            run / "run.sp", "tevent", "vdd", "vdip", "tdip_fall", "tdip_hold", "tdip_fast",
            "dip_slew", "tdip_after", "tstep", "tstep_after", "step_run")
        hbts = devices((run / "listing.txt").read_text())
        back = tevent + tdip_fall + tdip_hold

        if step_run > 0:
            worst, rail, when = worst_of(run, hbts, "supply_step.raw", tevent + tstep + tstep_after)
            lines += [f"# step 3.0 to 3.6 V: {worst.volts:.3f} V on {worst.device} at {worst.time:.4g} s, "
                      f"VR peak {rail:.3f} V at {when:.4g} s",
                      f"step_vce_max_v = {worst.volts:.4f}",
                      f"step_vr_peak_v = {rail:.4f}"]

        dips = (("back in 0.2 us", "supply_dip_fast.raw", back + tdip_fast + tdip_after),
                ("back at 0.36 V/us", "supply_dip_slow.raw", back + (vdd - vdip) / dip_slew + tdip_after))
        figures = []
        for label, name, stop in dips:
            worst, rail, when = worst_of(run, hbts, name, stop)
            figures.append((worst.volts, rail))
            lines.append(f"# dip to {vdip:.1f} V, {label}: {worst.volts:.3f} V on {worst.device} "
                         f"at {worst.time:.4g} s, VR peak {rail:.3f} V at {when:.4g} s")
        lines += [f"dip_vce_max_v = {max(volts for volts, _ in figures):.4f}",
                  f"dip_vr_peak_v = {max(rail for _, rail in figures):.4f}"]
    except (OSError, KeyError, ValueError, RawError, MeasureError) as error:
        print(f"supply_post: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
