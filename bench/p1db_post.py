# ----------------------------------------------------------------------------
# p1db_post.py    Output 1 dB compression and its collector-emitter scan
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure.compression import compression
from measure.deck import numbers
from measure.raw import RawError, read_raw
from measure.spectrum import sidebands
from measure.tone import MeasureError
from measure.vce import devices, scan


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        f_lo, f_bb, steps, lead, settle, periods = numbers(run / "run.sp", "flo", "fbb", "steps", "lead",
                                                           "settle", "periods")
        dwell = settle + periods / f_bb
        amplitudes = numbers(run / "run.sp", *[f"amp{index + 1}" for index in range(int(steps))])
        hbts = devices((run / "listing.txt").read_text())
        plot = read_raw(run / "p1db.raw")

        outputs = []
        for index in range(int(steps)):
            start = lead + index * dwell + settle
            result = sidebands(plot["time"], plot["rfload"], f_lo, f_bb, start, periods=int(periods))
            outputs.append(result.wanted_dbm)
            print(f"# step {index + 1}: {amplitudes[index]:.3f} V peak, wanted {result.wanted_dbm:.3f} dBm")
        level, index = compression(20 * np.log10(amplitudes), outputs)
        last = int(steps) - 1 if index is None else index
        worst = scan(hbts, plot, start=0.0, stop=lead + (last + 1) * dwell)
    except (OSError, KeyError, RawError, MeasureError) as error:
        print(f"p1db_post: {error}", file=sys.stderr)
        return 1

    if index is None:
        print("# the steps never compressed by 1 dB; the figure is the last step's output, a lower bound")
    print(f"# largest Vce {worst.volts:.3f} V on {worst.device} at {worst.time:.4g} s")
    print(f"op1db_dbm = {level:.3f}")
    print(f"vce_max_v = {worst.volts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
