# ----------------------------------------------------------------------------
# lo_core_post.py    Quadrature at the outputs of lo_core
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.deck import numbers
from measure.levels import average
from measure.quadrature import quadrature
from measure.raw import RawError, read_raw
from measure.tone import MeasureError


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        frequency, periods = numbers(run / "run.sp", "flo", "periods")
        plot = read_raw(run / "lo_core.raw")
        time = plot["time"]
        i_diff = plot["lo_ip"] - plot["lo_in"]
        q_diff = plot["lo_qp"] - plot["lo_qn"]
        result = quadrature(time, i_diff, q_diff, frequency, int(periods))

        # buffer level over the same whole periods
        stop = time[-1]
        start = stop - int(periods) / frequency
        drive = (average(time, plot["lo_p"], start, stop) + average(time, plot["lo_n"], start, stop)) / 2
    except (OSError, KeyError, ValueError, RawError, MeasureError) as error:
        print(f"lo_core_post: {error}", file=sys.stderr)
        return 1

    print(f"# Q leads I by {result.phase_deg:.3f} deg, Q/I {result.imbalance_db:+.3f} dB, "
          f"buffer outputs at {drive:.3f} V")
    print(f"phase_err_deg = {abs(result.phase_error_deg):.4f}")
    print(f"amp_imb_db = {abs(result.imbalance_db):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
