# ----------------------------------------------------------------------------
# sfdr.py    coherent FFT figures of held samples
# ----------------------------------------------------------------------------

import numpy as np

from measure.cli import MeasureError, Parser, clock_threshold, run
from measure.held import last_held
from measure.waveform import resolve


def fold(frequency_bin, samples):
    folded = frequency_bin % samples
    return min(folded, samples - folded)


def bin_power(held):
    samples = held.size
    power = np.abs(np.fft.rfft(held) / samples) ** 2
    power[1:] *= 2
    if samples % 2 == 0:
        power[-1] /= 2
    return power


def spectrum_figures(held, cycles, amplitude):
    samples = held.size
    if not 0 < cycles < samples / 2:
        raise MeasureError(f"--cycles {cycles} is not between 0 and {samples // 2}")
    power = bin_power(held)
    fundamental = power[cycles]
    if fundamental <= 0:
        raise MeasureError("no signal in the fundamental bin")

    # spurs
    others = power.copy()
    others[0] = 0
    others[cycles] = 0
    noise = np.sum(others)
    if noise <= 0:
        raise MeasureError("no power outside the fundamental, SNDR undefined")

    # harmonics
    harmonic_db = {}
    for order in (2, 3):
        position = fold(order * cycles, samples)
        if position in (0, cycles):
            raise MeasureError(f"harmonic {order} folds onto bin {position}")
        if power[position] <= 0:
            raise MeasureError(f"harmonic {order} bin holds no power")
        harmonic_db[order] = 10 * np.log10(power[position] / fundamental)

    return {
        "sfdr_db": 10 * np.log10(fundamental / np.max(others)),
        "sndr_db": 10 * np.log10(fundamental / noise),
        "hd2_dbc": harmonic_db[2],
        "hd3_dbc": harmonic_db[3],
        "gain":    np.sqrt(2 * fundamental) / amplitude,
    }


def slice_figures(positive, negative, cycles, amplitude):
    # Each slice is judged against its own fundamental. A pair that is not in
    # antiphase would leave only a residue in the difference.
    phase = [np.angle(np.fft.rfft(held)[cycles]) for held in (positive, negative)]
    if np.cos(phase[0] - phase[1]) > -0.5:
        raise MeasureError("the two slices' fundamentals are not in antiphase")
    figures = {}
    for name, held in (("p", positive), ("n", negative)):
        own = spectrum_figures(held, cycles, amplitude / 2)
        figures[f"hd2{name}_dbc"] = own["hd2_dbc"]
        figures[f"hd3{name}_dbc"] = own["hd3_dbc"]
    figures["vcm_held_v"] = float(np.mean((positive + negative) / 2))
    return figures


def plot_spectrum(path, held, amplitude, sample_rate, cycles, title=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = bin_power(held)
    level = 10 * np.log10(np.maximum(power, 1e-30) / (amplitude ** 2 / 2))
    frequency = np.arange(power.size) * sample_rate / held.size / 1e6

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.vlines(frequency[1:], -200, level[1:], linewidth=1.5)
    axes.plot(frequency[cycles], level[cycles], "o", markersize=4)
    axes.set_ylim(max(np.min(level[1:]) - 10, -160), 10)
    axes.set_xlim(0, frequency[-1])
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_title(title or f"held samples, {held.size} points")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def measure(arguments):
    parser = Parser(prog="measure.sfdr")
    parser.add_argument("--samples", type=int, default=128)
    parser.add_argument("--cycles", type=int, default=59)
    parser.add_argument("--amplitude", type=float, default=0.1)
    parser.add_argument("--before", type=float, default=0.5e-9)
    parser.add_argument("--threshold", type=float)
    parser.add_argument("--plot")
    parser.add_argument("file")
    options = parser.parse_args(arguments)
    if options.samples < 8:
        raise MeasureError("--samples must be at least 8")
    if not options.amplitude > 0:
        raise MeasureError("--amplitude must be positive")
    threshold = clock_threshold(options.threshold)

    # held samples, of the difference for a pseudo-differential record
    time, edges, held, pair, period = last_held(options.file, options.samples, threshold,
                                                options.before)

    figures = spectrum_figures(held, options.cycles, options.amplitude)
    if pair is not None:
        positive, negative = (np.interp(edges - options.before, time, vector) for vector in pair)
        figures.update(slice_figures(positive, negative, options.cycles, options.amplitude))
    if options.plot:
        plot_spectrum(resolve(options.plot), held, options.amplitude, 1 / period, options.cycles)
    return figures


if __name__ == "__main__":
    run("measure.sfdr", measure)
