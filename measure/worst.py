# ----------------------------------------------------------------------------
# worst.py    pick of the worst figure among several
# ----------------------------------------------------------------------------

import numpy as np

from measure.cli import MeasureError


def worst(values, larger_is_worse=True):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick the worst from")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value to pick the worst from is not finite")
    index = int(np.argmax(values) if larger_is_worse else np.argmin(values))
    return index, float(values[index])
