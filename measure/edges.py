# ----------------------------------------------------------------------------
# edges.py    threshold crossings by linear interpolation
# ----------------------------------------------------------------------------

import numpy as np


def rising_edges(time, signal, threshold):
    below = signal[:-1] < threshold
    above = signal[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, signal, threshold):
    return rising_edges(time, -signal, -threshold)
