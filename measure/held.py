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


# The last SAMPLES held samples of a record, with their edges, the record's
# pair (or None) and the mean clock period. The record is coherent only if the
# clock is regular over those samples.
def last_held(path, samples, threshold, before):
    time, signal, clock, pair = read_record(path)
    edges, held = read_held(time, signal, clock, threshold, before)
    if held.size < samples:
        raise MeasureError(f"only {held.size} held samples, fewer than {samples}")
    edges = edges[-samples:]
    periods = np.diff(edges)
    period = np.mean(periods)
    if np.max(np.abs(periods - period)) > 0.01 * period:
        raise MeasureError("clock period varies by more than 1% over the record")
    return time, edges, held[-samples:], pair, period
