# ----------------------------------------------------------------------------
# trackbw.py    track-mode -3 dB bandwidth from a multi-tone record
# ----------------------------------------------------------------------------

import sys

import numpy as np

from measure.cli import MeasureError, Parser, number_list, run
from measure.waveform import read_wrdata, resolve


def tone_phasors(time, signal, tones, start, window, points):
    grid = start + np.arange(points) * (window / points)
    uniform = np.interp(grid, time, signal)
    return np.array([2 * np.mean(uniform * np.exp(-2j * np.pi * tone * grid)) for tone in tones])


def bandwidth(tones, gain_db):
    below = np.nonzero(gain_db <= -3)[0]
    if below.size == 0:
        raise MeasureError(f"gain falls only {-np.min(gain_db):.2f} dB up to {tones[-1]:g} Hz")
    upper = below[0]
    lower = upper - 1
    fraction = (-3 - gain_db[lower]) / (gain_db[upper] - gain_db[lower])
    span = np.log10(tones[upper]) - np.log10(tones[lower])
    return 10 ** (np.log10(tones[lower]) + fraction * span)


def plot_response(path, tones, gain_db, bw_hz):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import FixedLocator, NullFormatter, ScalarFormatter

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(tones / 1e6, gain_db, "o-", markersize=4)
    marks = [mark * decade for decade in (1, 10, 100, 1000, 10000) for mark in (1, 2, 5)]
    axes.xaxis.set_major_locator(FixedLocator(marks))
    axes.xaxis.set_major_formatter(ScalarFormatter())
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.axhline(-3, color="tab:red", linewidth=0.8, linestyle="--")
    axes.axvline(bw_hz / 1e6, color="tab:red", linewidth=0.8, linestyle="--")
    axes.annotate(f"-3 dB at {bw_hz / 1e6:.1f} MHz", (bw_hz / 1e6, -3),
                  textcoords="offset points", xytext=(-8, 8), ha="right")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("vhold / vsrc (dB)")
    axes.set_title(f"track mode, gain relative to {tones[0] / 1e6:g} MHz")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def check_tones(tones, window):
    if tones.size < 2 or np.any(tones <= 0) or np.any(np.diff(tones) == 0):
        raise MeasureError("--tones needs at least two distinct positive frequencies")
    if not window > 0:
        raise MeasureError("--window must be positive")
    cycles = tones * window
    whole = np.round(cycles)
    if np.any(whole < 1) or np.any(np.abs(cycles - whole) > 1e-6 * np.maximum(cycles, 1)):
        odd = tones[np.argmax(np.abs(cycles - whole) + (whole < 1))]
        raise MeasureError(f"--window {window:g} s holds no whole number of cycles of {odd:g} Hz")


def relative_gain(time, vsrc, vhold, tones, window):
    cycles = tones * window
    start = time[-1] - window
    if start < time[0]:
        raise MeasureError(f"record of {time[-1] - time[0]:g} s is shorter than the window")
    inside = np.count_nonzero(time >= start)
    if inside < 4 * cycles[-1]:
        raise MeasureError(f"only {inside} points in the window for {cycles[-1]:.0f} cycles")
    points = int(max(inside, 16 * np.round(cycles[-1])))

    # gain per tone
    source = tone_phasors(time, vsrc, tones, start, window, points)
    hold = tone_phasors(time, vhold, tones, start, window, points)

    # A tone missing from vsrc would give a ratio of noise over noise.
    missing = np.abs(source) < 1e-3 * np.max(np.abs(source))
    if np.any(missing):
        raise MeasureError(f"tone {tones[np.argmax(missing)]:g} Hz is missing from vsrc")
    gain = np.abs(hold / source)
    if gain[0] == 0:
        raise MeasureError(f"no vhold response at {tones[0]:g} Hz")
    return 20 * np.log10(np.maximum(gain / gain[0], 1e-12))


def measure(arguments):
    parser = Parser(prog="measure.trackbw")
    parser.add_argument("--tones", type=number_list, required=True)
    parser.add_argument("--window", type=float, required=True)
    parser.add_argument("--plot")
    parser.add_argument("file")
    options = parser.parse_args(arguments)
    tones = np.sort(np.array(options.tones))
    check_tones(tones, options.window)

    time, vsrc, vhold = read_wrdata(options.file)
    gain_db = relative_gain(time, vsrc, vhold, tones, options.window)
    bw_hz = bandwidth(tones, gain_db)
    if options.plot:
        plot_response(resolve(options.plot), tones, gain_db, bw_hz)

    for tone, level in zip(tones, gain_db):
        print(f"{tone / 1e6:10.3f} MHz  {level:8.3f} dB", file=sys.stderr)
    return {"bw_mhz": bw_hz / 1e6}

if __name__ == "__main__":
    run("measure.trackbw", measure)
