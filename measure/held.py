# ----------------------------------------------------------------------------
# held.py    held samples read just before each track phase
# ----------------------------------------------------------------------------

import numpy as np

from measure.cli import MeasureError
from measure.edges import rising_edges


def read_held(time, vhold, phi_t, threshold, before):
    edges = rising_edges(time, phi_t, threshold)
    edges = edges[edges - before >= time[0]]
    if edges.size == 0:
        raise MeasureError(f"phi_t never rises through {threshold:g} V")
    return edges, np.interp(edges - before, time, vhold)
