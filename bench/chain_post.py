# ----------------------------------------------------------------------------
# chain_post.py    Sidebands and supply current of the chain bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.deck import numbers
from measure.levels import average
from measure.modulator import counter_im3
from measure.raw import RawError, read_raw
from measure.spectrum import sidebands
from measure.tone import MeasureError


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        f_lo, f_bb, settle, periods = numbers(run / "run.sp", "flo", "fbb", "settle", "periods")
        plot = read_raw(run / "chain.raw")
        time = plot["time"]
        result = sidebands(time, plot["rfload"], f_lo, f_bb, settle, periods=int(periods))
        cim3 = counter_im3(time, plot["rfload"], f_lo, f_bb, settle, periods=int(periods))

        # supply current over the same window
        icc = average(time, -plot["vvcc#branch"], settle, settle + periods / f_bb)
    except (RawError, MeasureError, KeyError) as error:
        print(f"chain_post: {error}", file=sys.stderr)
        return 1

    print(f"wanted_dbm = {result.wanted_dbm:.3f}")
    print(f"ssb_dbc = {result.ssb_dbc:.3f}")
    print(f"lo_ft_dbc = {result.lo_ft_dbc:.3f}")
    print(f"cim3_dbc = {cim3:.3f}")
    print(f"icc_ma = {icc * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
