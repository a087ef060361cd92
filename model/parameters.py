# ----------------------------------------------------------------------------
# parameters.py    model parameter file, read and written as JSON
# ----------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass, field

from measure.cli import MeasureError


class ModelError(MeasureError):
    pass


@dataclass
class Parameters:
    polynomial: list             # c0, c1 = Av, c2, ... of held samples against x (V)
    delay:      list             # d0 (s), d1 (s/V), d2 (s/V^2)
    noise:      float            # sigma of e[n] (V), a .noise estimate
    reported:   dict = field(default_factory=dict)

    @property
    def gain(self):
        return self.polynomial[1]

    @property
    def offset(self):
        return self.polynomial[0]


# figures carried for the record, which the equation does not use
REPORTED = ("corner", "settling_tau_s", "pedestal_v", "chold_f", "ktc_v", "noise_gain", "delay_levels_v",
            "delay_at_levels_s")


def finite_number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} is not a finite number: {value!r}")
    return float(value)


def number_list(value, name, least, most=None):
    if not isinstance(value, list):
        raise ModelError(f"{name} is not a list")
    if len(value) < least or (most is not None and len(value) > most):
        size = f"{least}" if most == least else f"{least} or more"
        raise ModelError(f"{name} holds {len(value)} numbers, {size} expected")
    return [finite_number(item, f"{name}[{index}]") for index, item in enumerate(value)]


def from_dict(data):
    if not isinstance(data, dict):
        raise ModelError("the parameter file does not hold an object")
    for key in ("polynomial", "delay_s", "noise_v"):
        if key not in data:
            raise ModelError(f"parameter {key} is missing")
    unknown = sorted(set(data) - {"polynomial", "delay_s", "noise_v"} - set(REPORTED))
    if unknown:
        raise ModelError(f"unknown parameter {unknown[0]}")

    polynomial = number_list(data["polynomial"], "polynomial", 2)
    if not polynomial[1] > 0:
        raise ModelError(f"gain {polynomial[1]:g} is not positive")
    delay = number_list(data["delay_s"], "delay_s", 3, 3)
    noise = finite_number(data["noise_v"], "noise_v")
    if noise < 0:
        raise ModelError(f"noise_v {noise:g} is negative")
    reported = {key: data[key] for key in REPORTED if key in data}
    return Parameters(polynomial, delay, noise, reported)


def to_dict(parameters):
    data = {"polynomial": list(parameters.polynomial), "delay_s": list(parameters.delay),
            "noise_v": parameters.noise}
    data.update(parameters.reported)
    return data


def load(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error.msg} at line {error.lineno}")
    return from_dict(data)


def save(parameters, path):
    with open(path, "w") as handle:
        json.dump(to_dict(parameters), handle, indent=2)
        handle.write("\n")
