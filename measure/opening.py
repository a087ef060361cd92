# ----------------------------------------------------------------------------
# opening.py    vout movement from sampling instant to switch opening
# ----------------------------------------------------------------------------

import sys

import numpy as np

from measure.cli import MeasureError, Parser, clock_threshold, run
from measure.edges import falling_edges
from measure.waveform import read_wrdata
from measure.worst import worst

START_LEVEL = 0.9


def edge_starts(time, clock, vdd):
    # phi_b's fall begins where it leaves 90 % of vdd, ahead of its mid crossing
    mids = falling_edges(time, clock, vdd / 2)
    starts = falling_edges(time, clock, START_LEVEL * vdd)
    paired = np.searchsorted(starts, mids, side="right") - 1
    keep = paired >= 0
    mids = mids[keep]
    starts = starts[paired[keep]]
    if np.any(starts[1:] <= mids[:-1]):
        raise MeasureError("phi_b falls without first reaching 90 % of vdd")
    return mids, starts


def openings(time, vout, gate, mids, vth):
    # The input switch opens when its gate falls through vout plus a
    # threshold. An opening up to a quarter period ahead of phi_b's fall is
    # still taken as that period's, so that a negative lead is reported.
    crossings = falling_edges(time, gate - vout, vth)
    margin = np.mean(np.diff(mids)) / 4 if mids.size > 1 else 0.0
    following = np.append(mids[1:], np.inf)
    found = []
    for mid, limit in zip(mids, following):
        near = crossings[(crossings > mid - margin) & (crossings < limit - margin)]
        if near.size == 0:
            raise MeasureError(f"no input switch opening near phi_b's fall at {mid:g} s")
        found.append(near[0])
    return np.array(found)


def movements(time, slices, phi_b, vdd, vth, samples):
    mids, starts = edge_starts(time, phi_b, vdd)
    if mids.size < samples:
        raise MeasureError(f"phi_b falls only {mids.size} times, fewer than {samples}")
    mids = mids[-samples:]
    starts = starts[-samples:]

    moved = []
    leads = []
    for vout, gate in slices:
        opened = openings(time, vout, gate, mids, vth)
        moved.append(np.interp(opened, time, vout) - np.interp(starts, time, vout))
        leads.append(opened - mids)
    return np.array(moved), np.array(leads)


def measure(arguments):
    parser = Parser(prog="measure.opening")
    parser.add_argument("--samples", type=int, default=128)
    parser.add_argument("--vth", type=float, required=True)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("file")
    options = parser.parse_args(arguments)
    if options.samples < 1:
        raise MeasureError("--samples must be at least 1")
    if not options.vth > 0:
        raise MeasureError("--vth must be positive")
    vdd = options.vdd if options.vdd is not None else 2 * clock_threshold(None)
    if not vdd > 0:
        raise MeasureError("--vdd must be positive")

    time, voutp, voutn, gatep, gaten, phi_b = read_wrdata(options.file, vectors=5)
    moved, leads = movements(time, [(voutp, gatep), (voutn, gaten)], phi_b, vdd,
                             options.vth, options.samples)

    for name, slice_moved, slice_leads in zip("pn", moved, leads):
        print(f"slice {name}  vout moves up to {np.max(np.abs(slice_moved)) * 1e3:.3f} mV, "
              f"lead {np.min(slice_leads) * 1e12:.1f} to {np.max(slice_leads) * 1e12:.1f} ps",
              file=sys.stderr)
    return {
        "vout_move_mv": worst(np.abs(moved).ravel())[1] * 1e3,
        "lead_min_ps":  worst(leads.ravel(), larger_is_worse=False)[1] * 1e12,
    }


if __name__ == "__main__":
    run("measure.opening", measure)
