"""Capacitor bank steps"""

import numpy as np

from ._checks import complex_array, positive_number, real_array, same_length

CODES = 16


def capacitance(current, voltage, freq):
    """Capacitance in farads between a driven plate and a plate held at AC ground.

    current flows into the held plate's source, so a capacitor gives a positive imaginary part.
    """
    freq = positive_number("frequency", freq)
    current = complex_array("current", current)
    voltage = complex_array("voltage", voltage)
    same_length(current=current, voltage=voltage)
    if np.any(voltage == 0):
        raise ValueError("voltage: zero drive, no admittance")
    values = (current / voltage).imag / (2 * np.pi * freq)
    bad = np.flatnonzero(values <= 0)
    if bad.size:
        raise ValueError(f"capacitance: not positive at index {bad[0]} ({values[bad[0]]:.4g} F), "
                         "so the current is not into the held plate")
    return values


def codes(data, prefix="i_code"):
    """The vectors prefix0 to prefix15 of a read_wrdata() dict, in code order."""
    names = [f"{prefix}{code}" for code in range(CODES)]
    missing = [name for name in names if name not in data]
    if missing:
        raise ValueError(f"missing vector(s) {', '.join(missing)}")
    return [data[name] for name in names]


def dnl(values):
    """Each step C(k+1) - C(k) over the mean step (C(15) - C(0)) / 15, less one."""
    values = real_array("capacitance", values)
    if values.size != CODES:
        raise ValueError(f"capacitance: {values.size} codes where {CODES} are expected")
    mean = (values[-1] - values[0]) / (CODES - 1)
    if mean <= 0:
        raise ValueError("capacitance: code 15 is not above code 0")
    return np.diff(values) / mean - 1


def worst(errors):
    """(index, value) of the error furthest from zero, the first of equal ones."""
    errors = real_array("dnl", errors)
    index = int(np.argmax(np.abs(errors)))
    return index, float(errors[index])
