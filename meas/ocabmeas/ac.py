"""Bandpass response from an AC sweep"""

from typing import NamedTuple

import numpy as np

from ._checks import complex_array, increasing, positive, real_array, same_length

HALF_POWER_DB = 10 * np.log10(2)
MINIMUM_POINTS_IN_BAND = 5


class Bandpass(NamedTuple):
    f0: float
    q: float
    peak_db: float


def bandpass(freq, h):
    """Centre frequency, Q and peak gain of a complex bandpass response.

    f0 is the vertex of a parabola through the three highest points of |H| in dB
    against log frequency. Q is f0 over the distance between the half-power points.
    The sweep must hold at least five points above the half-power level (about 120
    points a decade at Q 10, or a linear sweep around f0), because a coarser one
    reads the peak low.
    """
    freq = real_array("freq", freq, minimum_length=5)
    h = complex_array("h", h, minimum_length=5)
    same_length(freq=freq, h=h)
    increasing("freq", freq)
    positive("freq", freq)
    positive("|h|", np.abs(h))

    x = np.log10(freq)
    gain_db = 20 * np.log10(np.abs(h))

    # Locate peak sample
    peak = int(np.argmax(gain_db))
    if peak == 0 or peak == len(freq) - 1:
        raise ValueError(f"peak at the end of the sweep ({freq[peak]:.6g} Hz)")

    # Refine peak
    x_peak, peak_db = _vertex(x[peak - 1:peak + 2], gain_db[peak - 1:peak + 2])
    f0 = 10 ** x_peak

    # Find half-power edges
    level = peak_db - HALF_POWER_DB
    in_band = int(np.count_nonzero(gain_db > level))
    if in_band < MINIMUM_POINTS_IN_BAND:
        raise ValueError(f"only {in_band} points above the -3 dB level, at least {MINIMUM_POINTS_IN_BAND} needed (sweep finer)")
    f_lower = 10 ** _crossing(x, gain_db, level, peak, step=-1)
    f_upper = 10 ** _crossing(x, gain_db, level, peak, step=+1)

    return Bandpass(f0=float(f0), q=float(f0 / (f_upper - f_lower)), peak_db=float(peak_db))


def _vertex(x, y):
    curvature, slope, offset = np.polyfit(x - x[1], y, 2)
    if curvature >= 0:
        raise ValueError("flat peak, no vertex")
    x_vertex = -slope / (2 * curvature)
    return x[1] + x_vertex, offset - slope**2 / (4 * curvature)


def _crossing(x, y, level, start, step):
    side = "lower" if step < 0 else "upper"
    index = start
    while 0 <= index + step < len(y):
        inner, outer = index, index + step
        if y[outer] < level:
            fraction = (y[inner] - level) / (y[inner] - y[outer])
            return x[inner] + fraction * (x[outer] - x[inner])
        index = outer
    raise ValueError(f"no {side} -3 dB point inside the sweep")


def rejection_db(freq, supply, output, at):
    """Rejection in dB of a supply tone at one frequency: |supply| over |output|.

    Both responses come from one sweep, which must span the frequency asked for.
    The magnitude ratio is interpolated in dB between the two nearest points.
    """
    freq = real_array("freq", freq, minimum_length=2)
    supply = complex_array("supply", supply, minimum_length=2)
    output = complex_array("output", output, minimum_length=2)
    same_length(freq=freq, supply=supply, output=output)
    increasing("freq", freq)
    positive("|supply|", np.abs(supply))
    positive("|output|", np.abs(output))
    at = float(at)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:.6g} Hz lies outside the sweep ({freq[0]:.6g} to {freq[-1]:.6g} Hz)")
    ratio_db = 20 * np.log10(np.abs(supply) / np.abs(output))
    return float(np.interp(at, freq, ratio_db))
