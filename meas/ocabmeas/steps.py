"""Gain-step figures"""

import numpy as np

from ._checks import real_array


def step_errors(peaks_db, step_db):
    """Each step's peak gain above the first step's, less its nominal multiple of step_db.

    peaks_db lists the peak gain of steps 0, 1, 2 and so on, in dB.
    """
    peaks = real_array("peaks_db", peaks_db, minimum_length=2)
    nominal = step_db * np.arange(len(peaks))
    return [float(error) for error in (peaks - peaks[0] - nominal)[1:]]


def largest(values):
    """The value of largest size, keeping its sign."""
    values = real_array("values", values)
    return float(values[int(np.argmax(np.abs(values)))])


def nearest_limit(values, low, high):
    """The value with the least margin to the band from low to high (negative once outside)."""
    values = real_array("values", values)
    if not low < high:
        raise ValueError(f"empty band {low} to {high}")
    margins = np.minimum(values - low, high - values)
    return float(values[int(np.argmin(margins))])
