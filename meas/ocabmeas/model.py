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


GAIN_STEPS = 4


def biquad_parameters(r1, r2, r3, r4, c1, c2, opamp1, opamp2, limit_v):
    """f0, Q, peak gain, lowpass gain, output limits and gain steps of the filter from its blocks.

    The composition puts R1 (input), R2 (damping) and R3 (crossed lowpass feedback)
    on the first integrator's summing node and R4 between the integrators, so the
    bandpass inverts at f0 and the lowpass follows the input at DC. r1 lists R1 at
    gain steps 0 to 3, each read with its switches, so it falls from step to step.
    opamp1 and opamp2 are the open-loop sweeps (freq, gain) of the op-amp at each
    integrator's operating point.

    An op-amp leaves its summing node at -v_out/A. With 1/A(j w0) = a + j b, the
    node's KCL adds a (G1 + G2 + G3)/(w0 C1) - b to 1/Q for op-amp 1 and
    a G4/(w0 C2) - b for op-amp 2 (G = 1/R), so the loss a lowers Q in proportion to
    the conductance on the node and the lag b raises it. Q, PEAK_GAIN and LP_GAIN are
    those of step 0. The reactive parts of the same terms move f0 by a few parts in
    ten thousand, and f0 is taken as unchanged by them.

    PEAK_GAIN/Q is -G1/(w0 C1), the input coefficient of the bandpass state. Step k
    multiplies it by INPUT_STEPk (R1 of step 0 over R1 of step k) and adds
    (INPUT_STEPk - 1) |PEAK_GAIN|/Q LOSS1 to 1/Q, where LOSS1 is a1.
    """
    r1 = real_array("r1", r1)
    if r1.size != GAIN_STEPS:
        raise ValueError(f"r1: {r1.size} values, expected one for each of the {GAIN_STEPS} gain steps")
    positive("r1", r1)
    if np.any(np.diff(r1) >= 0):
        raise ValueError("r1: does not fall from each gain step to the next (steps out of order)")
    names = ("r2", "r3", "r4", "c1", "c2", "limit_v")
    r2, r3, r4, c1, c2, limit_v = [positive_number(name, value)
                                   for name, value in zip(names, (r2, r3, r4, c1, c2, limit_v))]

    f0 = 1 / (2 * math.pi * math.sqrt(r3 * r4 * c1 * c2))
    omega = 2 * math.pi * f0
    q_ideal = omega * r2 * c1

    # Conductance on each summing node over its capacitor's at f0
    factors = ((1 / r1[0] + 1 / r2 + 1 / r3) / (omega * c1), 1 / (r4 * omega * c2))

    # Add each integrator's loss and lag at f0
    inverse_q = 1 / q_ideal
    losses = []
    for (name, sweep), factor in zip((("opamp1", opamp1), ("opamp2", opamp2)), factors):
        try:
            freq, gain = sweep
        except (TypeError, ValueError):
            raise ValueError(f"{name}: expected a sweep (freq, gain)") from None
        inverse = inverse_gain(freq, gain, f0)
        inverse_q += factor * inverse.real - inverse.imag
        losses.append(inverse.real)
    if inverse_q <= 0:
        raise ValueError(f"the op-amps' phase lag cancels the damping (1/Q {inverse_q:.4g})")

    q = 1 / inverse_q
    parameters = {"F0_HZ": f0,
                  "Q": q,
                  "PEAK_GAIN": -(r2 / r1[0]) * q / q_ideal,
                  "LP_GAIN": r3 / r1[0],
                  "BP_LIMIT_V": limit_v,
                  "LP_LIMIT_V": limit_v}
    for step in range(1, GAIN_STEPS):
        parameters[f"INPUT_STEP{step}"] = float(r1[0] / r1[step])
    parameters["LOSS1"] = losses[0]
    return parameters


def error_pct(model, reference):
    """Size of the model's error against the reference, in percent of the reference."""
    model = positive_number("model", model)
    reference = positive_number("reference", reference)
    return abs(model - reference) / reference * 100
