#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sfdr_frequency.py    held SFDR against input frequency
# ----------------------------------------------------------------------------

import argparse
import sys

from runs import RunError, only_case, read_record, report_failures, rst_table, write_output

CLOCK   = 80e6
SAMPLES = 128
FIGURES = ["sfdr_db", "sndr_db", "hd2_dbc", "hd3_dbc", "gain"]


def tone_of(record):
    # The bench takes the frequency and the post its bin, so the two must
    # name the same tone.
    try:
        cycles = int(record.option("-D").removeprefix("cycles="))
        fin = float(record.option("--at").removeprefix("fin="))
    except ValueError:
        raise RunError(f"{record.path}: no cycles=K and fin=F in the command")
    if abs(fin - cycles * CLOCK / SAMPLES) > 1e-6 * fin:
        raise RunError(f"{record.path}: fin={fin:g} is not bin {cycles} of {SAMPLES} at {CLOCK:g} Hz")
    return cycles, fin


def collect(paths):
    runs = []
    for path in paths:
        record = read_record(path)
        if record.bench != "sfdr":
            raise RunError(f"{path}: bench {record.bench}, not sfdr")
        cycles, fin = tone_of(record)
        runs.append((cycles, fin, record.option("--corner"), only_case(record, FIGURES)))
    return sorted(runs, key=lambda run: run[0])


def render(runs):
    rows = []
    failures = []
    for cycles, fin, corner, case in runs:
        if case.failure:
            values = ["failed"] * len(FIGURES)
            failures.append((f"sfdr at {fin / 1e6:g} MHz", case.failure))
        else:
            values = [f"{case.figures[name]:.2f}" for name in FIGURES[:-1]]
            values.append(f"{case.figures['gain']:.4f}")
        rows.append([corner, cycles, f"{fin / 1e6:.3f}", *values])
    text = rst_table(["corner", "bin", "fin_mhz", *FIGURES], rows)
    if failures:
        text += "\n" + "".join(f"``{where}``: {failure}\n" for where, failure in failures)
    return text, failures


def plot(path, runs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    measured = [(fin / 1e6, case.figures) for _, fin, _, case in runs if not case.failure]
    corners = sorted({corner for _, _, corner, _ in runs})
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    if measured:
        frequency = [point[0] for point in measured]
        axes.plot(frequency, [point[1]["sfdr_db"] for point in measured], "o-", label="SFDR")
        axes.plot(frequency, [point[1]["sndr_db"] for point in measured], "s--", label="SNDR")
    failed = [fin / 1e6 for _, fin, _, case in runs if case.failure]
    for number, frequency in enumerate(failed):
        axes.axvline(frequency, color="tab:red", linewidth=0.8, linestyle=":",
                     label="failed run" if number == 0 else None)
    axes.set_xlim(0, CLOCK / 2e6)
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("dB")
    axes.set_title(f"held samples, 0.2 Vpp, {CLOCK / 1e6:g} MS/s, {', '.join(corners)}")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(prog="sfdr_frequency.py")
    parser.add_argument("--output", required=True)
    parser.add_argument("--plot")
    parser.add_argument("records", nargs="+", help="run records of the sfdr bench")
    options = parser.parse_args(arguments)
    try:
        runs = collect(options.records)
    except RunError as error:
        print(f"sfdr_frequency.py: error: {error}", file=sys.stderr)
        return 1
    text, failures = render(runs)
    write_output(options.output, text)
    if options.plot:
        plot(options.plot, runs)
    return report_failures("sfdr_frequency.py", failures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
