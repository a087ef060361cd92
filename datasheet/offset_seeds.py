#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# offset_seeds.py    held offset over fixed mismatch seeds
# ----------------------------------------------------------------------------

import argparse
import statistics
import sys

from runs import RunError, read_cases, read_record, report_failures, rst_table, write_output


def collect(path, samples):
    record = read_record(path)
    if record.bench != "offset":
        raise RunError(f"{path}: bench {record.bench}, not offset")
    corner = record.option("--corner")
    if record.option("--samples") != str(samples):
        raise RunError(f"{path}: the run has --samples {record.option('--samples')}, not {samples}")
    names = [f"{corner}_sample_{number}" for number in range(1, samples + 1)]
    return corner, read_cases(record, ["offset_mv"], names)


def render(corner, cases):
    rows = []
    values = []
    failures = []
    for number, case in enumerate(cases, start=1):
        seed = case.seed if case.seed is not None else "unknown"
        if case.failure:
            rows.append([number, seed, "failed"])
            failures.append((f"sample {number}", case.failure))
        else:
            value = case.figures["offset_mv"]
            values.append(value)
            rows.append([number, seed, f"{value:.4f}"])

    # statistics
    summary = [["samples run", f"{len(values)} of {len(cases)}"]]
    if len(values) >= 2:
        summary += [["mean", f"{statistics.mean(values):.4f} mV"],
                    ["sigma (n-1)", f"{statistics.stdev(values):.4f} mV"],
                    ["least", f"{min(values):.4f} mV"],
                    ["greatest", f"{max(values):.4f} mV"]]
    else:
        summary += [["mean", "none"], ["sigma (n-1)", "none"]]

    text = f"Held offset (offset_mv) at {corner}, one fixed mismatch seed a sample.\n\n"
    text += rst_table(["figure", "value"], summary)
    text += "\n" + rst_table(["sample", "seed", "offset_mv"], rows)
    if failures:
        text += "\n" + "".join(f"``{where}``: {failure}\n" for where, failure in failures)
    return text, failures


def main(arguments):
    parser = argparse.ArgumentParser(prog="offset_seeds.py")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("record", help="run record of the offset bench with --samples")
    options = parser.parse_args(arguments)
    try:
        corner, cases = collect(options.record, options.samples)
    except RunError as error:
        print(f"offset_seeds.py: error: {error}", file=sys.stderr)
        return 1
    text, failures = render(corner, cases)
    write_output(options.output, text)
    return report_failures("offset_seeds.py", failures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
