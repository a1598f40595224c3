# ----------------------------------------------------------------------------
# compression.py    Output 1 dB compression from stepped levels
# ----------------------------------------------------------------------------
"""1 dB compression point of a stepped-amplitude run."""

import numpy as np

from .tone import MeasureError


def compression(inputs_db, outputs_dbm):
    """Output level where the gain has fallen 1 dB below that of the first step.

    Returns the level and the index of the first step at or past compression, or the
    last step's output and None when the steps never compress by 1 dB, which is then
    a lower bound.
    """
    inputs_db = np.asarray(inputs_db, dtype=float)
    outputs_dbm = np.asarray(outputs_dbm, dtype=float)
    if inputs_db.shape != outputs_dbm.shape or len(inputs_db) < 2:
        raise MeasureError("need at least two steps, each with an input and an output")
    if not (np.all(np.isfinite(inputs_db)) and np.all(np.isfinite(outputs_dbm))):
        raise MeasureError("a step level is not finite")
    if np.any(np.diff(inputs_db) <= 0):
        raise MeasureError("input steps must rise")
    gains = outputs_dbm - inputs_db
    drop = gains[0] - gains
    for index in range(1, len(gains)):
        if drop[index] >= 1.0:
            share = (1.0 - drop[index - 1]) / (drop[index] - drop[index - 1])
            level = inputs_db[index - 1] + share * (inputs_db[index] - inputs_db[index - 1])
            return float(level + gains[0] - 1.0), index
    return float(outputs_dbm[-1]), None
