# ----------------------------------------------------------------------------
# test_edges.py    clock edges and the worst pick
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure.edges import rising_edges
from measure.waveform import read_wrdata
from measure.worst import worst

CASES = Path(__file__).resolve().parent / "cases"


# phi_t rises over 1 ns from 1, 11, 21 and 31 ns and falls from 4 ns on in
# each period, so a falling crossing would land 3 ns late.
@pytest.mark.parametrize("threshold, delay", [(0.6, 0.5e-9), (0.3, 0.25e-9)])
def test_rising_edges(threshold, delay):
    time, _, phi_t = read_wrdata(str(CASES / "edges.dat"))
    expected = np.array([1e-9, 11e-9, 21e-9, 31e-9]) + delay
    assert rising_edges(time, phi_t, threshold) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("values, index", [([0.12, 0.31], 1), ([0.31, 0.12], 0)])
def test_worst_picks_largest(values, index):
    assert worst(values) == (index, 0.31)


@pytest.mark.parametrize("values, index", [([0.12, 0.31], 0), ([0.31, 0.12], 1)])
def test_worst_picks_smallest(values, index):
    assert worst(values, larger_is_worse=False) == (index, 0.12)
