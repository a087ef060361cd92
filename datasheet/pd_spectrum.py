#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pd_spectrum.py    pseudo-differential spectrum against the single-ended one
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.cli import MeasureError  # noqa: E402
from measure.held import last_held  # noqa: E402
from measure.sfdr import bin_power, spectrum_figures  # noqa: E402


# every bin in dB against the fundamental
def relative_levels(held, cycles):
    power = bin_power(held)
    return 10 * np.log10(np.maximum(power, 1e-30) / power[cycles])


def plot(path, traces, cycles, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for (label, held, rate), offset, colour in zip(traces, (-0.08, 0.08), ("tab:blue", "tab:red")):
        level = relative_levels(held, cycles)
        frequency = np.arange(level.size) * rate / held.size / 1e6 + offset
        axes.vlines(frequency[1:], -200, level[1:], linewidth=1.2, colors=colour, label=label)
    axes.set_ylim(-130, 5)
    axes.set_xlim(0, traces[0][2] / 2e6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(prog="pd_spectrum.py")
    parser.add_argument("--samples", type=int, default=128)
    parser.add_argument("--cycles", type=int, default=59)
    parser.add_argument("--before", type=float, default=0.5e-9)
    parser.add_argument("--single-threshold", type=float, required=True,
                        help="clock threshold of the single-ended record (V)")
    parser.add_argument("--pd-threshold", type=float, required=True,
                        help="clock threshold of the pseudo-differential record (V)")
    parser.add_argument("--title", default="held samples")
    parser.add_argument("single", type=Path, help="single-ended sfdr record")
    parser.add_argument("pd", type=Path, help="pseudo-differential sfdr record")
    parser.add_argument("png", type=Path)
    options = parser.parse_args(arguments)
    try:
        traces = []
        for label, path, threshold in (("single-ended", options.single, options.single_threshold),
                                       ("pseudo-differential", options.pd, options.pd_threshold)):
            try:
                _, _, held, _, period = last_held(path, options.samples, threshold, options.before)
            except MeasureError as error:
                raise MeasureError(f"{path}: {error}") from None
            rate = 1 / period
            figures = spectrum_figures(held, options.cycles, 1.0)
            print(f"{label}: sfdr_db = {figures['sfdr_db']:.2f}, hd2_dbc = {figures['hd2_dbc']:.2f}, "
                  f"hd3_dbc = {figures['hd3_dbc']:.2f}")
            traces.append((label, held, rate))
        plot(options.png, traces, options.cycles, options.title)
    except (MeasureError, OSError, ValueError) as error:
        print(f"pd_spectrum.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
