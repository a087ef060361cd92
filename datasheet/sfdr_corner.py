#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sfdr_corner.py    held SFDR against corner from signoff values
# ----------------------------------------------------------------------------

import argparse
import sys

from values import ValuesError, read_values


def plot(path, points, row, limit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    places = [point[0] for point in points]
    values = [point[1] for point in points]
    units = sorted({point[2] for point in points})

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(range(len(points)), values, "o", markersize=7)
    for index, value in enumerate(values):
        axes.annotate(f"{value:.2f}", (index, value), textcoords="offset points",
                      xytext=(0, 8), ha="center")
    if limit is not None:
        axes.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xticks(range(len(points)), places, rotation=20 if len(points) > 6 else 0)
    axes.set_xlim(-0.5, len(points) - 0.5)
    low = min(values + ([limit] if limit is not None else []))
    axes.set_ylim(low - 3, max(values) + 3)
    axes.set_xlabel("corner")
    axes.set_ylabel(f"{row} ({', '.join(units)})")
    axes.set_title("held samples, extracted layout of the top cell")
    axes.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(prog="sfdr_corner.py")
    parser.add_argument("--row", default="sfdr")
    parser.add_argument("--limit", type=float, help="draw the row's limit at this value")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("plot", help="PNG to write")
    options = parser.parse_args(arguments)
    try:
        points = [point[1:] for point in read_values(options.values, options.row)]
    except ValuesError as error:
        print(f"sfdr_corner.py: error: {error}", file=sys.stderr)
        return 1
    plot(options.plot, points, options.row, options.limit)
    for where, value, unit, _ in points:
        print(f"{options.row} {where} = {value:g} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
