# ----------------------------------------------------------------------------
# equation.py    held sample y[n] = Av x(tn - tau(x)) + P(x) + e[n]
# ----------------------------------------------------------------------------

import numpy as np


def polynomial(x, coefficients):
    """P(x) = c0 + c2 x^2 + c3 x^3 + ...

    The static error of a held sample, with offset and pedestal in c0 and
    bending in the higher terms. The fit's linear term c1 is the gain Av, so
    it is skipped here.
    """
    x = np.asarray(x, dtype=float)
    total = np.zeros_like(x)
    for order, coefficient in enumerate(coefficients):
        if order != 1:
            total += coefficient * x ** order
    return total


def delay(x, coefficients):
    """tau(x) = d0 + d1 x + d2 x^2

    The delay of a held sample behind its clock edge, as a function of the
    input level. Only its change with x bends the held sine.
    """
    x = np.asarray(x, dtype=float)
    return sum(coefficient * x ** order for order, coefficient in enumerate(coefficients))


def noise(count, sigma, generator):
    """e[n] ~ N(0, sigma^2), one draw a held sample."""
    return generator.normal(0.0, sigma, count)


def held_samples(signal, instants, parameters, generator=None):
    """y[n] = Av x + P(x) + e[n], with x = x(tn - tau(x(tn)))

    signal is x(t) as a function of time, instants are the clock edges tn.
    The static error acts on the same late input as the gain, as it does in
    the circuit. With no generator the record is noise-free.
    """
    late = signal(instants - delay(signal(instants), parameters.delay))
    held = parameters.gain * late + polynomial(late, parameters.polynomial)
    if generator is not None:
        held = held + noise(instants.size, parameters.noise, generator)
    return held
