#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# iin_table.py    input and substrate current against corner
# ----------------------------------------------------------------------------

import argparse
import sys

from runs import RunError, only_case, read_record, report_failures, rst_table, write_output

POINTS   = ["bottom", "middle", "top"]
CURRENTS = [f"iin_{point}_na" for point in POINTS] + [f"isub_{point}_na" for point in POINTS]
LEVEL    = ["vcm_v", "vhold_v", "shift_mv", "offset_mv"]


def collect(paths):
    currents = {}
    levels = {}
    for path in paths:
        record = read_record(path)
        corner = record.option("--corner")
        if record.bench == "iin":
            currents[corner] = only_case(record, CURRENTS)
        elif record.bench == "offset":
            levels[corner] = only_case(record, LEVEL)
        else:
            raise RunError(f"{path}: bench {record.bench} is neither iin nor offset")
    if not currents:
        raise RunError("no iin run given")
    return currents, levels


def render(currents, levels):
    rows = []
    failures = []
    for corner, case in currents.items():
        level = levels.get(corner)
        if level is None:
            held = ["no run"] * len(LEVEL)
        elif level.failure:
            held = ["failed"] * len(LEVEL)
            failures.append((f"offset {corner}", level.failure))
        else:
            held = [f"{level.figures['vcm_v']:.4f}", f"{level.figures['vhold_v']:.4f}",
                    f"{level.figures['shift_mv']:.2f}", f"{level.figures['offset_mv']:.3f}"]
        if case.failure:
            values = ["failed"] * len(CURRENTS)
            failures.append((f"iin {corner}", case.failure))
        else:
            values = [f"{case.figures[name]:.4g}" for name in CURRENTS]
        rows.append([corner, *held, *values])

    text = rst_table(["corner", *LEVEL, *CURRENTS], rows)
    if failures:
        text += "\n" + "".join(f"``{where}``: {failure}\n" for where, failure in failures)
    return text, failures


def main(arguments):
    parser = argparse.ArgumentParser(prog="iin_table.py")
    parser.add_argument("--output", required=True)
    parser.add_argument("records", nargs="+", help="run records of the iin and offset benches")
    options = parser.parse_args(arguments)
    try:
        currents, levels = collect(options.records)
    except RunError as error:
        print(f"iin_table.py: error: {error}", file=sys.stderr)
        return 1
    text, failures = render(currents, levels)
    write_output(options.output, text)
    return report_failures("iin_table.py", failures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
