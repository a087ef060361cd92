# ----------------------------------------------------------------------------
# predict.py    held-sample spectra of the model
# ----------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

from measure.cli import MeasureError
from measure.sfdr import plot_spectrum, spectrum_figures
from model.equation import held_samples
from model.parameters import ModelError, load

RATE      = 80e6
AMPLITUDE = 0.1

# the transistor sfdr bench's record, and a long one that only the model affords
SHORT = {"samples": 128, "cycles": 59}
LONG  = {"samples": 4096, "cycles": 1889}


def sine(amplitude, frequency):
    return lambda time: amplitude * np.sin(2 * np.pi * frequency * time)


def record(parameters, samples, cycles, generator=None, amplitude=AMPLITUDE, rate=RATE):
    instants = np.arange(samples) / rate
    signal = sine(amplitude, cycles * rate / samples)
    return held_samples(signal, instants, parameters, generator)


def spectrum(held, cycles, amplitude=AMPLITUDE):
    try:
        return spectrum_figures(held, cycles, amplitude)
    except MeasureError as error:
        raise ModelError(str(error))


def figures(parameters, seed):
    """Model SFDR of the transistor bench's noise-free record, and long-record figures with e[n]."""
    short = spectrum(record(parameters, **SHORT), SHORT["cycles"])
    generator = np.random.default_rng(seed)
    long = spectrum(record(parameters, generator=generator, **LONG), LONG["cycles"])
    return {
        "model_sfdr_db":  short["sfdr_db"],
        "model_hd2_dbc":  short["hd2_dbc"],
        "model_hd3_dbc":  short["hd3_dbc"],
        "sndr_long_db":   long["sndr_db"],
        "sfdr_long_db":   long["sfdr_db"],
    }


def main(arguments):
    parser = argparse.ArgumentParser(prog="model.predict")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--plot", help="long-record spectrum, PNG")
    parser.add_argument("parameters")
    options = parser.parse_args(arguments)
    try:
        parameters = load(options.parameters)
        results = figures(parameters, options.seed)
        if options.plot:
            held = record(parameters, generator=np.random.default_rng(options.seed), **LONG)
            plot_spectrum(options.plot, held, AMPLITUDE, RATE, LONG["cycles"],
                          f"model, {LONG['samples']} held samples with noise")
        for key, value in results.items():
            if not math.isfinite(value):
                raise ModelError(f"{key} is not finite")
    except ModelError as error:
        print(f"model.predict: error: {error}", file=sys.stderr)
        return 1
    for key, value in results.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
