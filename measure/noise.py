# ----------------------------------------------------------------------------
# noise.py    integrated output noise grouped by contributor
# ----------------------------------------------------------------------------

import re
import sys

import numpy as np

from measure.cli import MeasureError, Parser, run
from measure.waveform import resolve

TOTAL    = "onoise_spectrum"
PREFIX   = "onoise_"
ELEMENT  = re.compile(r"^[a-z]\.(.+)$")

# ----------------------------------------------------------------------------
# ASCII raw file of the noise1 plot
# ----------------------------------------------------------------------------


def read_raw(path):
    path = resolve(path)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    # header
    header = {}
    number = 0
    while number < len(lines) and lines[number].strip() != "Variables:":
        key, _, value = lines[number].partition(":")
        header[key.strip().lower()] = value.strip()
        number += 1
    if number == len(lines):
        raise MeasureError(f"{path}: no Variables section")
    if "real" not in header.get("flags", ""):
        raise MeasureError(f"{path}: not a real-valued ASCII raw file")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: variable or point count missing")

    # variable names, in file order; repeated names are kept apart
    names = []
    for line in lines[number + 1:number + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise MeasureError(f"{path}: broken variable line {line!r}")
        names.append(fields[1])
    number += 1 + count
    if number >= len(lines) or lines[number].strip() != "Values:":
        raise MeasureError(f"{path}: no Values section after {count} variables")

    # each point is its index followed by one value per variable
    tokens = " ".join(lines[number + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} values, {points * (count + 1)} expected")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite value")
    return names, table


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------


def integrate(frequency, density):
    # Power-law segments, as ngspice integrates its own total, so that the
    # groups add up to onoise_total at 20 points a decade.
    start, stop = frequency[:-1], frequency[1:]
    low, high = density[:-1], density[1:]
    result = 0.5 * (low + high) * (stop - start)
    valid = (low > 0) & (high > 0)
    valid[valid] = np.abs(np.log(high[valid] / low[valid])) > 1e-9
    if np.any(valid):
        slope = np.log(high[valid] / low[valid]) / np.log(stop[valid] / start[valid])
        ratio = stop[valid] / start[valid]
        near = np.abs(slope + 1) < 1e-9
        power = np.where(near, low[valid] * start[valid] * np.log(ratio),
                         low[valid] * start[valid] / np.where(near, 1, slope + 1)
                         * (ratio ** (slope + 1) - 1))
        result[valid] = power
    return float(np.sum(result))


def device_totals(names):
    # A device's own total is the name that its generators extend with "_".
    totals = []
    for index, name in enumerate(names):
        if not name.startswith(PREFIX) or name == TOTAL:
            continue
        if any(other.startswith(name + "_") for other in names):
            totals.append(index)
    return totals


def instance_path(name):
    device = name[len(PREFIX):]
    match = ELEMENT.match(device)
    return match.group(1) if match else device


# ----------------------------------------------------------------------------
# Grouping
# ----------------------------------------------------------------------------


def group_spec(text):
    # a group holds every device whose instance path starts with one of its prefixes
    name, _, prefixes = text.partition("=")
    if not re.fullmatch(r"[a-z][a-z0-9_]*", name) or not prefixes.strip(","):
        raise MeasureError(f"group must read NAME=PREFIX[,PREFIX]: {text!r}")
    return name, [prefix for prefix in prefixes.split(",") if prefix]


def grouped_noise(names, table, groups, tolerance):
    if names[0] != "frequency":
        raise MeasureError("the first variable is not frequency")
    if TOTAL not in names:
        raise MeasureError(f"no {TOTAL} in the raw file")
    frequency = table[:, 0]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies do not rise")

    devices = device_totals(names)
    if not devices:
        raise MeasureError("no device contributions; run noise with a summary count of 1")

    # ngspice prints densities in V/sqrt(Hz) unless sqrnoise is set
    total = integrate(frequency, table[:, names.index(TOTAL)] ** 2)
    powers = {name: 0.0 for name, _ in groups}
    powers["other"] = 0.0
    for index in devices:
        path = instance_path(names[index])
        owners = [name for name, prefixes in groups
                  if any(path.startswith(prefix) for prefix in prefixes)]
        if len(owners) > 1:
            raise MeasureError(f"{path} falls in groups {', '.join(owners)}")
        powers[owners[0] if owners else "other"] += integrate(frequency, table[:, index] ** 2)

    summed = sum(powers.values())
    if total <= 0 or abs(summed - total) > tolerance * total:
        raise MeasureError(f"groups add to {np.sqrt(summed) * 1e6:.2f} uV against a total "
                           f"of {np.sqrt(max(total, 0)) * 1e6:.2f} uV")
    figures = {f"vn_{name}_uv": np.sqrt(power) * 1e6 for name, power in powers.items()}
    figures["vn_sum_uv"] = np.sqrt(total) * 1e6
    return figures


def measure(arguments):
    parser = Parser(prog="measure.noise")
    parser.add_argument("--group", action="append", default=[], type=str)
    parser.add_argument("--tolerance", type=float, default=0.01)
    parser.add_argument("--prefix", default="")
    parser.add_argument("file")
    options = parser.parse_args(arguments)
    groups = [group_spec(text) for text in options.group]
    labels = [name for name, _ in groups]
    if len(set(labels)) != len(labels) or "other" in labels or "sum" in labels:
        raise MeasureError("group names must differ and may not be other or sum")

    if options.prefix and not re.fullmatch(r"[a-z][a-z0-9_]*_", options.prefix):
        raise MeasureError(f"prefix must be lower case and end in _: {options.prefix!r}")

    names, table = read_raw(options.file)
    figures = grouped_noise(names, table, groups, options.tolerance)
    figures = {options.prefix + key: value for key, value in figures.items()}
    for key, value in sorted(figures.items(), key=lambda item: -item[1]):
        print(f"{key:24s} {value:9.3f} uV", file=sys.stderr)
    return figures


if __name__ == "__main__":
    run("measure.noise", measure)
