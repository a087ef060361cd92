#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sfdr_corner.py    held SFDR against corner from signoff values
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import sys

HEADER = ["row", "where", "value", "unit", "netlist"]


class ValuesError(Exception):
    pass


def read_values(path, row):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise ValuesError(f"cannot read {path}: {error.strerror}")

    if not lines or lines[0] != HEADER:
        raise ValuesError(f"{path}: header is not {','.join(HEADER)}")
    points = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise ValuesError(f"{path} line {number}: {len(fields)} fields, {len(HEADER)} expected")
        name, where, value, unit, netlist = fields
        if name != row:
            continue
        try:
            reading = float(value)
        except ValueError:
            reading = math.nan
        if not math.isfinite(reading) or not where:
            raise ValuesError(f"{path} line {number}: unreadable value {value!r} at {where!r}")
        points.append((where, reading, unit, netlist))
    if not points:
        raise ValuesError(f"{path}: no {row} row")
    return points


def plot(path, points, row, limit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    places = [point[0] for point in points]
    values = [point[1] for point in points]
    units = sorted({point[2] for point in points})
    netlists = sorted({point[3] for point in points})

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
    axes.set_title(f"held samples, {', '.join(netlists)} netlist")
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
        points = read_values(options.values, options.row)
    except ValuesError as error:
        print(f"sfdr_corner.py: error: {error}", file=sys.stderr)
        return 1
    plot(options.plot, points, options.row, options.limit)
    for where, value, unit, _ in points:
        print(f"{options.row} {where} = {value:g} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
