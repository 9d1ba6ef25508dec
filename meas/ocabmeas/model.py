"""Model parameters from block runs"""

import math

import numpy as np

from ._checks import complex_array, increasing, positive, positive_number, real_array, same_length

SATURATED_SLOPE = 0.1


def output_limit(vin, vout):
    """Differential output limit of an amplifier from a DC sweep through both rails.

    The limit is the smaller of the two saturated levels. Each end of the sweep must be
    saturated, with a slope under a tenth of the steepest one, or the sweep is too short.
    """
    vin = real_array("vin", vin, minimum_length=5)
    vout = real_array("vout", vout, minimum_length=5)
    same_length(vin=vin, vout=vout)
    increasing("vin", vin)

    # Check both ends saturate
    slope = np.abs(np.diff(vout) / np.diff(vin))
    steepest = float(np.max(slope))
    if steepest == 0:
        raise ValueError("flat sweep, the amplifier does not respond")
    for name, end in (("low", slope[0]), ("high", slope[-1])):
        if end > SATURATED_SLOPE * steepest:
            raise ValueError(f"the {name} end of the sweep is not saturated "
                             f"(slope {end:.3g} against {steepest:.3g} at the steepest)")

    # Take the nearer rail
    high, low = float(np.max(vout)), float(np.min(vout))
    if high <= 0 or low >= 0:
        raise ValueError(f"the output does not swing both ways ({low:.4g} to {high:.4g} V)")
    return min(high, -low)


def inverse_gain(freq, gain, f):
    """1/A of an open-loop sweep at f, each part interpolated linearly in frequency.

    The phasors follow ngspice, so an amplifier that lags has a positive imaginary part,
    and a single-pole amplifier gives exactly 1/A0 + j f/GBW.
    """
    freq = real_array("freq", freq, minimum_length=2)
    gain = complex_array("gain", gain, minimum_length=2)
    same_length(freq=freq, gain=gain)
    increasing("freq", freq)
    positive("freq", freq)
    positive("|gain|", np.abs(gain))
    f = positive_number("f", f)
    if not freq[0] <= f <= freq[-1]:
        raise ValueError(f"{f:.6g} Hz lies outside the sweep ({freq[0]:.6g} to {freq[-1]:.6g} Hz)")

    # Refuse an inverted sweep, which would flip both terms
    if gain[0].real <= 0:
        raise ValueError(f"gain at {freq[0]:.6g} Hz is {gain[0]:.4g}, not positive (outputs or inputs swapped)")

    inverse = 1 / gain
    return complex(np.interp(f, freq, inverse.real), np.interp(f, freq, inverse.imag))


def biquad_parameters(r1, r2, r3, r4, c1, c2, opamp1, opamp2, limit_v):
    """f0, Q, peak gain, lowpass gain and output limits of the filter from its blocks.

    The composition puts R1 (input), R2 (damping) and R3 (crossed lowpass feedback)
    on the first integrator's summing node and R4 between the integrators, so the
    bandpass inverts at f0 and the lowpass follows the input at DC. opamp1 and opamp2
    are the open-loop sweeps (freq, gain) of the op-amp at each integrator's operating
    point. With 1/A(j w0) = a + j b, an op-amp's loss a lowers Q and its lag b raises
    it, 1/Q = 1/Q0 + (a1 - b1) + (a2 - b2). Two single-pole op-amps give the familiar
    1/Q0 + 2/A0 - 2 f0/GBW. f0 is taken as unchanged by them.
    """
    names = ("r1", "r2", "r3", "r4", "c1", "c2", "limit_v")
    values = [positive_number(name, value) for name, value in zip(names, (r1, r2, r3, r4, c1, c2, limit_v))]
    r1, r2, r3, r4, c1, c2, limit_v = values

    f0 = 1 / (2 * math.pi * math.sqrt(r3 * r4 * c1 * c2))
    q_ideal = 2 * math.pi * f0 * r2 * c1

    # Add each integrator's loss and lag at f0
    inverse_q = 1 / q_ideal
    for name, sweep in (("opamp1", opamp1), ("opamp2", opamp2)):
        try:
            freq, gain = sweep
        except (TypeError, ValueError):
            raise ValueError(f"{name}: expected a sweep (freq, gain)") from None
        inverse = inverse_gain(freq, gain, f0)
        inverse_q += inverse.real - inverse.imag
    if inverse_q <= 0:
        raise ValueError(f"the op-amps' phase lag cancels the damping (1/Q {inverse_q:.4g})")

    q = 1 / inverse_q
    return {"F0_HZ": f0,
            "Q": q,
            "PEAK_GAIN": -(r2 / r1) * q / q_ideal,
            "LP_GAIN": r3 / r1,
            "BP_LIMIT_V": limit_v,
            "LP_LIMIT_V": limit_v}


def error_pct(model, reference):
    """Size of the model's error against the reference, in percent of the reference."""
    model = positive_number("model", model)
    reference = positive_number("reference", reference)
    return abs(model - reference) / reference * 100
