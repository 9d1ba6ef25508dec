"""Loop gain from a Tian probe"""

from typing import NamedTuple

import numpy as np

from ._checks import complex_array, increasing, positive, real_array, same_length


class Margin(NamedTuple):
    pm_deg: float
    f_unity_hz: float


def tian(v1, i1, v2, i2):
    """Return ratio T(f) from the two AC runs of a Tian probe.

    The probe is a series source Vprobe from x (amplifier output side) to y (load
    side) and a current source Iprobe into x, both dc 0. Run 1 has Vprobe ac 1 and
    Iprobe ac 0, run 2 has Vprobe ac 0 and Iprobe ac 1. v is v(x) and i is
    i(vprobe), which flows from x to y. T is positive at low frequency for negative
    feedback, and the loop is unstable where T passes through -1.
    """
    v1 = complex_array("v1", v1)
    i1 = complex_array("i1", i1)
    v2 = complex_array("v2", v2)
    i2 = complex_array("i2", i2)
    same_length(v1=v1, i1=i1, v2=v2, i2=i2)

    d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(d == 1):
        raise ValueError("probe runs give an infinite loop gain")
    return d / (1 - d)


def differential(p, n):
    # Inject +1/2 on the p probe and -1/2 on the n probe in both runs, then give tian() the differences
    return np.asarray(p) - np.asarray(n)


def common_mode(p, n):
    # Inject +1/2 on both probes in both runs, then give tian() the sums
    return np.asarray(p) + np.asarray(n)


def phase_margin(freq, t):
    """Phase margin and unity-gain frequency of a return ratio T(f).

    The margin is 180 degrees plus the phase of T where |T| first falls through 1,
    with the phase unwrapped from its value at the lowest frequency. That value must
    lie between -180 and +135 degrees, so a sweep of an integrating loop may start
    where its phase is near -90 degrees, and the margin must not pass 180 degrees.
    """
    freq = real_array("freq", freq, minimum_length=2)
    t = complex_array("t", t, minimum_length=2)
    same_length(freq=freq, t=t)
    increasing("freq", freq)
    positive("freq", freq)
    positive("|t|", np.abs(t))

    # Refuse a start near +180 degrees, where the branch of the unwrapped phase is ambiguous
    start_deg = float(np.degrees(np.angle(t[0])))
    if start_deg > 135:
        raise ValueError(f"T at {freq[0]:.6g} Hz is {t[0]:.4g}, not on the negative-feedback side (probe reversed, or sweep starts where the phase is ambiguous)")

    x = np.log10(freq)
    gain_db = 20 * np.log10(np.abs(t))
    phase_deg = np.degrees(np.unwrap(np.angle(t)))

    # Find first fall through 0 dB
    falling = np.flatnonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))
    if falling.size == 0:
        rising = np.any((gain_db[:-1] < 0) & (gain_db[1:] >= 0))
        raise ValueError("|T| crosses 1 only upward" if rising else "|T| never crosses 1")
    k = falling[0]

    # Interpolate on log frequency
    fraction = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    x_unity = x[k] + fraction * (x[k + 1] - x[k])
    phase_unity = phase_deg[k] + fraction * (phase_deg[k + 1] - phase_deg[k])

    # A margin past 180 degrees means a phase that started on the wrong side
    pm_deg = float(180 + phase_unity)
    if pm_deg > 180:
        raise ValueError(f"margin of {pm_deg:.1f} deg: not on the negative-feedback side (positive feedback or probe reversed)")
    return Margin(pm_deg=pm_deg, f_unity_hz=float(10 ** x_unity))
