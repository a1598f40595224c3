# ----------------------------------------------------------------------------
# trim_por_post.py    Reset pulse widths of the power-on reset bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.deck import numbers
from measure.raw import RawError, read_raw
from measure.tone import MeasureError
from measure.trim import least, reset_width, supply_at_edge

# The register's flip-flops are taken to hold a state from 0.7 V up, the
# level below which the power-on reset must act again. Each width is the
# time from vddl's last rise through it to the release of por_n.
WORKING_LEVEL = 0.7

CASES = (("1us", "fast"), ("1ms", "slow"), ("dip", "dip"))


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    lines = []
    try:
        (dipstart,) = numbers(run / "run.sp", "dipstart")
        plot = read_raw(run / "trim_por.raw")
        time = plot["time"]
        widths = {}
        for label, net in CASES:
            supply, reset_n = plot[f"vddl_{net}"], plot[f"por_{net}"]
            width = reset_width(time, supply, reset_n, WORKING_LEVEL)
            widths[label] = width
            lines.append(f"por_width_{label}_ns = {width * 1e9:.1f}")

        # trip points: release on the slow ramp, assertion in the dip
        release = supply_at_edge(time, plot["vddl_slow"], plot["por_slow"], rising=True,
                                 above=WORKING_LEVEL)
        assertion = supply_at_edge(time, plot["vddl_dip"], plot["por_dip"], rising=False, after=dipstart)
        lines.append(f"por_release_v = {release:.3f}")
        lines.append(f"por_assert_v = {assertion:.3f}")
        # highest level of the open trim_rstn pin, from 0 V at the start
        lines.append(f"rstn_open_v = {max(plot['rstn_open']):.4f}")

        label, width = least(widths)
        lines.append(f"# least width in the {label} case")
        lines.append(f"por_width_ns = {width * 1e9:.1f}")
    except (OSError, KeyError, RawError, MeasureError) as error:
        print(f"trim_por_post: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
