#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch_record.py    Prints the statistics of a chain mismatch record
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.record import sampled_values, summary
from measure.tone import MeasureError

# row, unit, which end is worst
ROWS = (("sideband_suppression", "dBc", "min"),
        ("carrier_feedthrough", "dBc", "max"))


def main(path):
    try:
        for row, unit, worst in ROWS:
            values = sampled_values(path, row)
            mean, sigma, extreme = summary(values, worst)
            print(f"{row:22s} {len(values):3d} samples  mean {mean:8.2f}  sigma {sigma:6.2f}  "
                  f"worst {extreme:8.2f} {unit}")
    except MeasureError as error:
        print(f"mismatch_record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/haute_quad.sim.chain/spec/values.csv"))
