#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cases.py    figures of every case of one run, with statistics
# ----------------------------------------------------------------------------

import argparse
import statistics
import sys

from runs import RunError, read_cases, read_record, report_failures, rst_table, write_output


def collect(path, figures, samples=None):
    record = read_record(path)
    names = None
    if samples is not None:
        corner = record.option("--corner")
        if record.option("--samples") != str(samples):
            raise RunError(f"{path}: the run has --samples {record.option('--samples')}, not {samples}")
        names = [f"{corner}_sample_{number}" for number in range(1, samples + 1)]
    return record, read_cases(record, figures, names)


def summary(values, unit):
    rows = [["cases run", f"{len(values)}"]]
    if len(values) >= 2:
        rows += [["mean", f"{statistics.mean(values):.4f} {unit}".rstrip()],
                 ["sigma (n-1)", f"{statistics.stdev(values):.4f} {unit}".rstrip()]]
    if values:
        rows += [["least", f"{min(values):.4f} {unit}".rstrip()],
                 ["greatest", f"{max(values):.4f} {unit}".rstrip()]]
    return rows


def render(record, figures, units, cases):
    rows = []
    failures = []
    for case in cases:
        seed = case.seed if case.seed is not None else "none"
        if case.failure:
            rows.append([case.name, seed] + ["failed"] * len(figures))
            failures.append((case.name, case.failure))
        else:
            rows.append([case.name, seed] + [f"{case.figures[name]:.4f}" for name in figures])

    text = f"Run: {record.command}\n\n"
    text += f"Cases read: {len(cases) - len(failures)} of {len(cases)}.\n\n"
    for name, unit in zip(figures, units):
        values = [case.figures[name] for case in cases if not case.failure]
        text += f"{name}\n\n" + rst_table(["statistic", "value"], summary(values, unit)) + "\n"
    text += rst_table(["case", "seed", *figures], rows)
    if failures:
        text += "\n" + "".join(f"``{where}``: {failure}\n" for where, failure in failures)
    return text, failures


def main(arguments):
    parser = argparse.ArgumentParser(prog="cases.py")
    parser.add_argument("--figure", action="append", required=True,
                        help="NAME or NAME:UNIT of a printed figure, once for each")
    parser.add_argument("--samples", type=int, help="the record must hold exactly this many seeds")
    parser.add_argument("--output", required=True)
    parser.add_argument("record", help="run record NAME.log of one signoff sim command")
    options = parser.parse_args(arguments)
    figures = [item.split(":", 1)[0] for item in options.figure]
    units = [item.split(":", 1)[1] if ":" in item else "" for item in options.figure]
    try:
        record, cases = collect(options.record, figures, options.samples)
    except RunError as error:
        print(f"cases.py: error: {error}", file=sys.stderr)
        return 1
    text, failures = render(record, figures, units, cases)
    write_output(options.output, text)
    return report_failures("cases.py", failures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
