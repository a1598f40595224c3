# ----------------------------------------------------------------------------
# record.py    Mean, sigma and worst of a mismatch record
# ----------------------------------------------------------------------------
"""Statistics of the sampled rows in a values.csv that signoff leaves."""

import csv
import math
import re
from pathlib import Path

from .tone import MeasureError

SAMPLE = re.compile(r"\bsample (\d+)\b")


def sampled_values(path, row):
    """Values of one row's mismatch samples, in sample order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: not a values table")
        found = {}
        for line in reader:
            if line["row"] != row:
                continue
            match = SAMPLE.search(line["where"] or "")
            if not match:
                continue
            try:
                found[int(match.group(1))] = float(line["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: {row} has no number in {line['where']!r}") from None
    if not found:
        raise MeasureError(f"{path}: no samples of {row}")
    return [found[index] for index in sorted(found)]


def summary(values, worst="max"):
    """Mean, sample standard deviation and worst value; worst is 'max' or 'min'."""
    if len(values) < 2:
        raise MeasureError("a record needs two samples or more")
    if worst not in ("max", "min"):
        raise MeasureError(f"worst must be 'max' or 'min', not {worst!r}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, max(values) if worst == "max" else min(values)
