# ----------------------------------------------------------------------------
# held.py    held samples read just before each track phase
# ----------------------------------------------------------------------------

import numpy as np

from measure.cli import MeasureError
from measure.edges import rising_edges
from measure.waveform import read_vectors, resolve


def read_held(time, vhold, phi_t, threshold, before):
    edges = rising_edges(time, phi_t, threshold)
    edges = edges[edges - before >= time[0]]
    if edges.size == 0:
        raise MeasureError(f"phi_t never rises through {threshold:g} V")
    return edges, np.interp(edges - before, time, vhold)


# A record of two vectors is one held output and its clock. One of three is a
# pseudo-differential pair, positive output first, and its signal is the
# difference.
def read_record(path):
    time, vectors = read_vectors(path)
    if len(vectors) == 2:
        signal, clock = vectors
        return time, signal, clock, None
    if len(vectors) == 3:
        positive, negative, clock = vectors
        return time, positive - negative, clock, (positive, negative)
    raise MeasureError(f"{resolve(path)}: {len(vectors)} vectors, 2 or 3 expected")
