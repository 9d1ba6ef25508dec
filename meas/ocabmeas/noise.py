"""Integrated output noise"""

import numpy as np

from ._checks import increasing, real_array, same_length


def integrate_uvrms(freq, density, f_lo, f_hi):
    """RMS noise in uV of a density in V/sqrt(Hz) between f_lo and f_hi.

    The trapezoid rule is applied to the density squared, with the band edges
    linearly interpolated.
    """
    freq = real_array("freq", freq, minimum_length=2)
    density = real_array("density", density, minimum_length=2)
    same_length(freq=freq, density=density)
    increasing("freq", freq)
    if np.any(density < 0):
        raise ValueError("density: negative value")
    f_lo, f_hi = float(f_lo), float(f_hi)
    if not freq[0] <= f_lo < f_hi <= freq[-1]:
        raise ValueError(f"band {f_lo:.6g} to {f_hi:.6g} Hz is not inside the data ({freq[0]:.6g} to {freq[-1]:.6g} Hz)")

    # Clip to band
    power = density**2
    inside = (freq > f_lo) & (freq < f_hi)
    f = np.concatenate(([f_lo], freq[inside], [f_hi]))
    p = np.concatenate(([np.interp(f_lo, freq, power)], power[inside], [np.interp(f_hi, freq, power)]))

    # Integrate power
    variance = np.sum((p[1:] + p[:-1]) / 2 * np.diff(f))
    return float(1e6 * np.sqrt(variance))
