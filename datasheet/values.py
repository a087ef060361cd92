# ----------------------------------------------------------------------------
# values.py    reader of a signoff run's values.csv
# ----------------------------------------------------------------------------

import csv
import math

HEADER = ["row", "where", "value", "unit", "netlist"]


class ValuesError(Exception):
    pass


def read_values(path, row=None):
    """(row, where, value, unit, netlist) of every line, or of one row's."""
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
        try:
            reading = float(value)
        except ValueError:
            reading = math.nan
        if not math.isfinite(reading) or not where or not name:
            raise ValuesError(f"{path} line {number}: unreadable value {value!r} at {where!r}")
        if row is None or name == row:
            points.append((name, where, reading, unit, netlist))
    if not points:
        raise ValuesError(f"{path}: no {row} row" if row else f"{path}: no values")
    return points
