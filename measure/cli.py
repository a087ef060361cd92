# ----------------------------------------------------------------------------
# cli.py    argument parsing, figure printing and failure exit
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys


class MeasureError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # Argument errors must end in the same one-line failure as a bad waveform,
    # so they are raised instead of printing the usage text.
    def error(self, message):
        raise MeasureError(message)


def number_list(text):
    try:
        values = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text!r}")
    if not values:
        raise argparse.ArgumentTypeError("empty list")
    return values


def clock_threshold(threshold):
    if threshold is not None:
        return threshold
    supply = os.environ.get("SIGNOFF_VDD", "").strip()
    if not supply:
        raise MeasureError("no --threshold given and SIGNOFF_VDD is not set")
    try:
        vdd = float(supply)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {supply!r}")
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"SIGNOFF_VDD is not a positive supply: {supply!r}")
    return vdd / 2


def run(name, measure):
    try:
        figures = measure(sys.argv[1:])
        for key, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{key} is not finite")
    except (MeasureError, OSError, ImportError) as error:
        message = " ".join(str(error).split())
        print(f"{name}: error: {message}", file=sys.stderr)
        sys.exit(1)

    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
