# ----------------------------------------------------------------------------
# lo_post.py    Quadrature, swing and bias of the LO bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.deck import numbers
from measure.levels import lowest_average, smallest_swing
from measure.quadrature import quadrature
from measure.raw import RawError, read_raw
from measure.tone import MeasureError

# filter outputs, and the limiter bases behind their coupling capacitors
LIMITER_INPUTS = ("xdut.xlo_core.ppf_ip", "xdut.xlo_core.ppf_in",
                  "xdut.xlo_core.ppf_qp", "xdut.xlo_core.ppf_qn",
                  "xdut.xlo_core.xlim_i_base_p", "xdut.xlo_core.xlim_i_base_n",
                  "xdut.xlo_core.xlim_q_base_p", "xdut.xlo_core.xlim_q_base_n")


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        frequency, periods = numbers(run / "run.sp", "flo", "periods")
        plot = read_raw(run / "lo.raw")
        time = plot["time"]
        i_diff = plot["xdut.lo_ip"] - plot["xdut.lo_in"]
        q_diff = plot["xdut.lo_qp"] - plot["xdut.lo_qn"]
        result = quadrature(time, i_diff, q_diff, frequency, int(periods))

        # the same whole periods for the levels
        stop = time[-1]
        start = stop - int(periods) / frequency
        _, swing = smallest_swing(time, {"i": i_diff, "q": q_diff}, start, stop)
        lowest_net, lowest = lowest_average(time, {net: plot[net] for net in LIMITER_INPUTS}, start, stop)
    except (OSError, KeyError, ValueError, RawError, MeasureError) as error:
        print(f"lo_post: {error}", file=sys.stderr)
        return 1

    print(f"# Q leads I by {result.phase_deg:.3f} deg, Q/I {result.imbalance_db:+.3f} dB, "
          f"lowest limiter input {lowest_net}")
    print(f"phase_err_deg = {abs(result.phase_error_deg):.4f}")
    print(f"amp_imb_db = {abs(result.imbalance_db):.4f}")
    print(f"lim_in_dc_min_v = {lowest:.4f}")
    print(f"lo_swing_v = {swing:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
