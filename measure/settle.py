# ----------------------------------------------------------------------------
# settle.py    held-value error after input steps during hold
# ----------------------------------------------------------------------------

import sys

import numpy as np

from measure.cli import MeasureError, Parser, clock_threshold, number_list, run
from measure.edges import falling_edges, rising_edges
from measure.held import read_held, read_record
from measure.worst import worst


def step_errors(time, vhold, phi_t, steps, threshold, before):
    edges, held = read_held(time, vhold, phi_t, threshold, before)
    reads = edges - before
    sizes = []
    errors = []

    for number, step in enumerate(steps):
        following = steps[number + 1] if number + 1 < len(steps) else np.inf
        if not time[0] < step < time[-1]:
            raise MeasureError(f"step at {step:g} s lies outside the record")
        if np.interp(step, time, phi_t) >= threshold:
            raise MeasureError(f"step at {step:g} s falls in a track phase")

        # levels around the step
        earlier = np.nonzero(reads < step)[0]
        if earlier.size == 0:
            raise MeasureError(f"no held sample before the step at {step:g} s")
        first_edge = np.searchsorted(edges, step, side="right")
        last = np.searchsorted(reads, following, side="left") - 1
        if last - first_edge < 3:
            raise MeasureError(f"fewer than three track phases after the step at {step:g} s")
        previous = held[earlier[-1]]
        first = held[first_edge + 1]
        settled = held[last]

        size = settled - previous
        if abs(size) < 0.02:
            raise MeasureError(f"step at {step:g} s measures only {size * 1e3:.1f} mV")
        if sizes and np.sign(size) == np.sign(sizes[-1]):
            raise MeasureError(f"step at {step:g} s has the sign of the step before it")
        sizes.append(size)
        errors.append(abs(first - settled) / abs(size) * 100)

    return np.array(sizes), np.array(errors)


def feedthrough(time, vhold, vout, opens, closes, steps, before, after):
    ratios = []

    for step in steps:
        earlier = opens[opens < step]
        later = closes[closes > step]
        if earlier.size == 0 or later.size == 0:
            raise MeasureError(f"no whole hold phase around the step at {step:g} s")
        start = earlier[-1] + after
        stop = later[0] - before
        if not start < step < stop:
            raise MeasureError(f"step at {step:g} s lies outside its hold window")

        moved = np.interp([start, stop], time, vout)
        leaked = np.interp([start, stop], time, vhold)
        swing = moved[1] - moved[0]
        if abs(swing) < 0.02:
            raise MeasureError(f"vout moves only {swing * 1e3:.1f} mV in the hold phase "
                               f"of the step at {step:g} s")
        ratios.append(abs(leaked[1] - leaked[0]) / abs(swing) * 100)

    return np.array(ratios)


def measure(arguments):
    parser = Parser(prog="measure.settle")
    parser.add_argument("--steps", type=number_list, required=True)
    parser.add_argument("--before", type=float, default=0.5e-9)
    parser.add_argument("--after", type=float, default=1e-9)
    parser.add_argument("--threshold", type=float)
    parser.add_argument("--vout")
    parser.add_argument("--opening", choices=["phi_t", "phi_h"], default="phi_t")
    parser.add_argument("file")
    options = parser.parse_args(arguments)
    if np.any(np.diff(options.steps) <= 0):
        raise MeasureError("--steps must be in increasing order")
    threshold = clock_threshold(options.threshold)

    time, vhold, phi_t, _ = read_record(options.file)
    sizes, errors = step_errors(time, vhold, phi_t, options.steps, threshold, options.before)
    _, error_pct = worst(errors)

    for step, size, error in zip(options.steps, sizes, errors):
        print(f"step at {step:.4e} s  {size * 1e3:+8.2f} mV  error {error:.4f} %", file=sys.stderr)
    figures = {"error_pct": error_pct}

    # vout comes from a second wrdata file of the same run
    if options.vout is not None:
        out_time, vout, out_clock, _ = read_record(options.vout)
        if out_time.size != time.size or np.any(out_time != time):
            raise MeasureError(f"{options.vout} is not a record of the same run")

        # The switches open on phi_t's fall, or where a pseudo-differential
        # record's own clock, phi_h, rises after the bottom plates have opened.
        if options.opening == "phi_t":
            if np.any(out_clock != phi_t):
                raise MeasureError(f"{options.vout} is not a record of the same run")
            opens = falling_edges(time, phi_t, threshold)
        else:
            opens = rising_edges(time, out_clock, threshold)
        closes = rising_edges(time, phi_t, threshold)

        ratios = feedthrough(time, vhold, vout, opens, closes, options.steps,
                             options.before, options.after)
        for step, ratio in zip(options.steps, ratios):
            print(f"step at {step:.4e} s  feedthrough {ratio:.4f} %", file=sys.stderr)
        figures["feedthrough_pct"] = worst(ratios)[1]
    return figures


if __name__ == "__main__":
    run("measure.settle", measure)
