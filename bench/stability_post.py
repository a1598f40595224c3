# ----------------------------------------------------------------------------
# stability_post.py    Margins of every loop of the stability bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.loop import double_injection, least, margins
from measure.raw import RawError, read_plots
from measure.tone import MeasureError

# in the deck's order: name, return side, drive side, series probe
LOOPS = (("rail at full load", "fb_out", "fb_in", "vp_rail"),
         ("rail at no load", "fb_idle_out", "fb_idle_in", "vp_idle"),
         ("vcm regulator", "vcm_tap", "vcm_base", "vp_vcm"),
         ("PTAT core", "pgate_drive", "pgate", "vp_ptat"))


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = {}
    try:
        plots = read_plots(run / "stability.raw")
        if len(plots) != 2 * len(LOOPS):
            raise MeasureError(f"{len(plots)} plots in stability.raw, {2 * len(LOOPS)} expected")
        for index, (name, back, drive, probe) in enumerate(LOOPS):
            voltage, current = plots[2 * index], plots[2 * index + 1]
            loop = double_injection(voltage[back], voltage[drive], current[f"i({probe})"])
            found[name] = margins(voltage["frequency"].real, loop)
        phase_name, gain_name = least(found)
    except (OSError, KeyError, RawError, MeasureError) as error:
        print(f"stability_post: {error}", file=sys.stderr)
        return 1

    for name, result in found.items():
        where = "at the top of the sweep, a lower bound" if result.gm_bounded else f"at {result.gm_hz:.4g} Hz"
        print(f"# {name}: phase margin {result.pm_deg:.2f} deg at {result.unity_hz:.4g} Hz, "
              f"gain margin {result.gm_db:.2f} dB {where}")
    print(f"# least phase margin: {phase_name}; least gain margin: {gain_name}")
    print(f"pm_deg = {found[phase_name].pm_deg:.3f}")
    print(f"gm_db = {found[gain_name].gm_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
