# ----------------------------------------------------------------------------
# waveform.py    reader for ngspice wrdata files
# ----------------------------------------------------------------------------

import os

import numpy as np

from measure.cli import MeasureError


def resolve(path):
    folder = os.environ.get("SIGNOFF_DIR", "")
    if folder and not os.path.isabs(path):
        return os.path.join(folder, path)
    return path


def read_vectors(path, minimum_rows=2):
    path = resolve(path)
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    # parse rows
    rows = []
    width = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if width is None:
            if len(fields) < 4 or len(fields) % 2:
                raise MeasureError(f"{path} line {number}: {len(fields)} columns, "
                                   "pairs of time and value expected")
            width = len(fields)
            if fields[0].lower() == "time" and fields[2].lower() == "time":
                continue
        if len(fields) != width:
            raise MeasureError(f"{path} line {number}: {len(fields)} columns, {width} expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number")
        if not all(np.isfinite(row)):
            raise MeasureError(f"{path} line {number}: NaN or infinite value")
        rows.append(row)

    if len(rows) < minimum_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, too short")
    data = np.array(rows)

    # time columns
    time = data[:, 0]
    scale = max(np.max(np.abs(time)), 1e-30)
    for column in range(2, width, 2):
        mismatch = np.nonzero(np.abs(data[:, column] - time) > 1e-12 * scale)[0]
        if mismatch.size:
            raise MeasureError(f"{path}: time columns disagree at data row {mismatch[0] + 1}")

    # Repeated times are allowed because ngspice prints time to 9 digits and
    # two close points can print alike.
    backwards = np.nonzero(np.diff(time) < 0)[0]
    if backwards.size:
        raise MeasureError(f"{path}: time runs backwards at data row {backwards[0] + 2}")
    if time[-1] <= time[0]:
        raise MeasureError(f"{path}: record spans no time")

    return time, [data[:, column] for column in range(1, width, 2)]


def read_wrdata(path, minimum_rows=2, vectors=2):
    time, values = read_vectors(path, minimum_rows)
    if len(values) != vectors:
        raise MeasureError(f"{resolve(path)}: {2 * len(values)} columns, {2 * vectors} expected")
    return (time, *values)
