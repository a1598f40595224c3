# ----------------------------------------------------------------------------
# drive_post.py    Largest collector-emitter voltage of the drive bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.raw import RawError, read_raw
from measure.tone import MeasureError
from measure.vce import devices, scan


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        hbts = devices((run / "listing.txt").read_text())
        worst = scan(hbts, read_raw(run / "drive.raw"))
    except (OSError, KeyError, RawError, MeasureError) as error:
        print(f"drive_post: {error}", file=sys.stderr)
        return 1

    print(f"# largest Vce {worst.volts:.3f} V on {worst.device} at {worst.time:.4g} s")
    print(f"vce_max_v = {worst.volts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
