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


def common_mode_range(levels, values, reference, tolerance):
    """The span of levels around the reference over which values stay within tolerance of the reference's value.

    Returns (low, high, closed_low, closed_high); a side is closed where a level past it
    broke the tolerance, and open where the sweep ended first.
    """
    levels = real_array("levels", levels, minimum_length=2)
    values = real_array("values", values, minimum_length=2)
    if len(levels) != len(values):
        raise ValueError(f"{len(levels)} levels but {len(values)} values")
    order = np.argsort(levels)
    levels, values = levels[order], values[order]
    if np.any(np.diff(levels) == 0):
        raise ValueError("a level appears twice")
    matches = np.flatnonzero(np.isclose(levels, reference, rtol=0, atol=1e-9))
    if matches.size != 1:
        raise ValueError(f"the reference {reference} is not one of the levels")
    centre = int(matches[0])
    inside = np.abs(values - values[centre]) <= tolerance

    # walk out from the reference on each side
    low = centre
    while low > 0 and inside[low - 1]:
        low -= 1
    high = centre
    while high < len(levels) - 1 and inside[high + 1]:
        high += 1
    return float(levels[low]), float(levels[high]), low > 0, high < len(levels) - 1
