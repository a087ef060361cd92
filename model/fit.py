# ----------------------------------------------------------------------------
# fit.py    model parameters from held samples of the transistors
# ----------------------------------------------------------------------------

import numpy as np

from measure.edges import falling_edges, rising_edges
from measure.held import read_held
from model.parameters import ModelError


def held_record(time, vhold, input_level, phi_t, threshold, before=0.5e-9):
    """Sample instants tn (phi_t falling), input x(tn) and held value y[n].

    The held value is read just before the next track phase starts, so each
    instant is paired with the first rising edge after it.
    """
    falls = falling_edges(time, phi_t, threshold)
    rises, values = read_held(time, vhold, phi_t, threshold, before)
    instants, inputs, held = [], [], []
    for fall in falls:
        index = np.searchsorted(rises, fall, side="right")
        if index == rises.size or rises[index] - before <= fall:
            continue
        instants.append(fall)
        inputs.append(np.interp(fall, time, input_level))
        held.append(values[index])
    if len(instants) < 2:
        raise ModelError("phi_t gives fewer than two held samples")
    return np.array(instants), np.array(inputs), np.array(held)


def window(instants, start, stop):
    chosen = (instants >= start) & (instants < stop)
    if not np.any(chosen):
        raise ModelError(f"no held sample between {start:g} s and {stop:g} s")
    return chosen


# ----------------------------------------------------------------------------
# Gain, offset and P(x)
# ----------------------------------------------------------------------------

def transfer(inputs, held, order):
    """c0 ... c_order of y = c0 + c1 x + c2 x^2 + ... by least squares."""
    if inputs.size < 2 * (order + 1):
        raise ModelError(f"{inputs.size} held samples are too few for order {order}")
    if np.ptp(inputs) <= 0:
        raise ModelError("the sweep does not move the input")
    return list(np.polynomial.polynomial.polyfit(inputs, held, order))


# ----------------------------------------------------------------------------
# tau(x)
# ----------------------------------------------------------------------------

def tone_phase(instants, values, frequency):
    """phi of values = m + A sin(w tn + phi), by least squares at known w."""
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.ones_like(instants), np.sin(omega * instants),
                             np.cos(omega * instants)])
    (_, in_phase, quadrature), *_ = np.linalg.lstsq(basis, values, rcond=None)
    if np.hypot(in_phase, quadrature) <= 0:
        raise ModelError("no tone in the held samples")
    return np.arctan2(quadrature, in_phase)


def tone_delay(instants, inputs, held, frequency):
    """tau = (phi_x - phi_y) / w, wrapped into half a tone period."""
    shift = tone_phase(instants, inputs, frequency) - tone_phase(instants, held, frequency)
    shift = (shift + np.pi) % (2 * np.pi) - np.pi
    return shift / (2 * np.pi * frequency)


def delay_curve(levels, delays):
    """d0, d1, d2 of the parabola through the delays at three levels."""
    if len(levels) != 3 or len(delays) != 3:
        raise ModelError("tau(x) needs delays at exactly three levels")
    if min(np.diff(np.sort(levels))) <= 1e-3:
        raise ModelError("the three tone levels are not distinct")
    return list(np.polyfit(levels, delays, 2)[::-1])


# ----------------------------------------------------------------------------
# Settling time constant, reported apart
# ----------------------------------------------------------------------------

def settling_constant(time, vhold, start, stop, period, size, upper=0.1, lower=3e-3):
    """(t2 - t1) / ln(upper / lower), where the error envelope falls through
    upper and lower times the step.

    The error is v(t) - v(t + 3 T), the track phase after the step against
    the same phase three periods on, so the switch's kicks and pedestal cancel.
    The envelope is the largest error still to come, so the figure holds for a
    ringing response as for a plain exponential.
    """
    chosen = (time >= start) & (time <= stop)
    moment = time[chosen]
    if moment.size < 10:
        raise ModelError("too few points in the track phase after the step")
    if moment[-1] + 3 * period > time[-1]:
        raise ModelError("the record ends before three periods after the step")
    error = vhold[chosen] - np.interp(moment + 3 * period, time, vhold)
    envelope = np.maximum.accumulate(np.abs(error)[::-1])[::-1] / abs(size)

    crossings = []
    for level in (upper, lower):
        below = np.nonzero(envelope < level)[0]
        if below.size == 0 or below[0] == 0:
            raise ModelError(f"the error after the step never falls through {level:g} of it")
        index = below[0]
        fraction = (envelope[index - 1] - level) / (envelope[index - 1] - envelope[index])
        crossings.append(moment[index - 1] + fraction * (moment[index] - moment[index - 1]))
    return (crossings[1] - crossings[0]) / np.log(upper / lower)
