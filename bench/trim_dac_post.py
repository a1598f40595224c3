# ----------------------------------------------------------------------------
# trim_dac_post.py    Range and steps of the trim DAC bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.tone import MeasureError
from measure.trim import dac_figures, read_sinks


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        sinks = read_sinks(run / "trim_dac.txt")
        figures = dac_figures(sinks)
    except (OSError, MeasureError) as error:
        print(f"trim_dac_post: {error}", file=sys.stderr)
        return 1

    for name, current in sinks.items():
        print(f"# array {name}: {current[0] * 1e9:.1f} nA at code 0, {current[-1] * 1e6:.3f} uA at code 31")
    print(f"# least range on {figures.range_array}, smallest step {figures.step_min_at}, "
          f"largest step {figures.step_max_at}")
    print(f"range_ua = {figures.range_a * 1e6:.3f}")
    print(f"step_min_ua = {figures.step_min_a * 1e6:.4f}")
    print(f"step_max_ua = {figures.step_max_a * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
