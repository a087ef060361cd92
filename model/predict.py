# ----------------------------------------------------------------------------
# predict.py    held-sample spectra of the model
# ----------------------------------------------------------------------------

import numpy as np

from measure.cli import Parser, run
from measure.sfdr import plot_spectrum, spectrum_figures
from model.equation import held_samples
from model.parameters import load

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


def figures(parameters, seed):
    """Model SFDR of the transistor bench's noise-free record, and long-record figures with e[n]."""
    short = spectrum_figures(record(parameters, **SHORT), SHORT["cycles"], AMPLITUDE)
    generator = np.random.default_rng(seed)
    long = spectrum_figures(record(parameters, generator=generator, **LONG), LONG["cycles"], AMPLITUDE)
    return {
        "model_sfdr_db":  short["sfdr_db"],
        "model_hd2_dbc":  short["hd2_dbc"],
        "model_hd3_dbc":  short["hd3_dbc"],
        "sndr_long_db":   long["sndr_db"],
        "sfdr_long_db":   long["sfdr_db"],
    }


def measure(arguments):
    parser = Parser(prog="model.predict")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--plot", help="long-record spectrum, PNG")
    parser.add_argument("parameters")
    options = parser.parse_args(arguments)
    parameters = load(options.parameters)
    if options.plot:
        held = record(parameters, generator=np.random.default_rng(options.seed), **LONG)
        plot_spectrum(options.plot, held, AMPLITUDE, RATE, LONG["cycles"],
                      f"model, {LONG['samples']} held samples with noise")
    return figures(parameters, options.seed)


if __name__ == "__main__":
    run("model.predict", measure)
