"""Model measurement tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from ocabmeas import ac, io, model, tones  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"


def biquad(freq, f0, q, gain):
    s = 1j * freq / f0
    return gain * (s / q) / (s * s + s / q + 1)


def stepped_record(f0, q, gain, freqs, rate=400e3, periods=12):
    """A stepped-tone record of an exact bandpass, as the model testbench writes it."""
    columns = {"tone": [], "freq": [], "time": [], "vin": [], "vbp": []}
    start = 0.0
    for index, freq in enumerate(freqs):
        t = start + np.arange(int(periods / freq * rate)) / rate
        h = biquad(freq, f0, q, gain)
        columns["tone"].append(np.full(t.size, index))
        columns["freq"].append(np.full(t.size, freq))
        columns["time"].append(t)
        columns["vin"].append(0.01 * np.sin(2 * np.pi * freq * t))
        columns["vbp"].append(0.01 * abs(h) * np.sin(2 * np.pi * freq * t + np.angle(h)))
        start = t[-1] + 1 / rate
    return {name: np.concatenate(parts) for name, parts in columns.items()}


def test_tone_gain_known_phasor():
    t = np.arange(2000) / 200e3
    x = 0.3 * np.sin(2 * np.pi * 1e3 * t) + 0.1
    y = 0.15 * np.sin(2 * np.pi * 1e3 * t + 0.4) - 0.2
    gain = tones.tone_gain(t, x, y, 1e3)
    print(f"gain {abs(gain):.6f} at {np.angle(gain):.6f} rad")
    assert abs(gain) == pytest.approx(0.5, rel=1e-9)
    assert np.angle(gain) == pytest.approx(0.4, abs=1e-9)


def test_tone_gain_sign_and_lag():
    t = np.arange(2000) / 200e3
    x = np.sin(2 * np.pi * 1e3 * t)
    gain = tones.tone_gain(t, x, -np.sin(2 * np.pi * 1e3 * t - 0.3), 1e3)
    assert np.angle(gain) == pytest.approx(-0.3 + np.pi, abs=1e-9)


def test_tone_gain_needs_a_whole_period_and_samples():
    t = np.arange(100) / 200e3
    x = np.sin(2 * np.pi * 1e3 * t)
    with pytest.raises(ValueError, match="periods"):
        tones.tone_gain(t, x, x, 1e3)
    t = np.arange(12) / 5e3
    with pytest.raises(ValueError, match="a period"):
        tones.tone_gain(t, np.sin(t), np.sin(t), 1e3)


@pytest.mark.parametrize("f0, q, gain", [(12.3e3, 9.0, -0.95), (11.2e3, 11.0, 1.2)])
def test_stepped_response_gives_bandpass(f0, q, gain):
    freqs = [f0 * 0.98 * 10 ** (step / 400) for step in range(-15, 16)]
    freq, response = tones.stepped_response(stepped_record(f0, q, gain, freqs), "vbp")
    result = ac.bandpass(freq, response)
    print(f"f0 {result.f0:.2f} Hz, Q {result.q:.3f}, peak {result.peak_db:.3f} dB")
    assert result.f0 == pytest.approx(f0, rel=2e-4)
    assert result.q == pytest.approx(q, rel=0.02)
    assert result.peak_db == pytest.approx(20 * math.log10(abs(gain)), abs=0.01)


def test_stepped_response_missing_column():
    data = stepped_record(12e3, 10, 1, [12e3])
    del data["vbp"]
    with pytest.raises(ValueError, match="no column vbp"):
        tones.stepped_response(data, "vbp")


def test_record_garbled_fails():
    with pytest.raises(ValueError):
        io.read_wrdata(CASES / "tones_garbled.txt")
    with pytest.raises(ValueError, match="cannot be read"):
        io.read_wrdata(CASES / "no_such_record.txt")
    data = io.read_wrdata(CASES / "tones_record.txt")
    assert list(data) == ["tone", "freq", "time", "vin", "vbp", "vlp"]


def test_output_limit_takes_nearer_rail():
    vin = np.linspace(-0.4, 0.4, 81)
    vout = np.clip(10 * vin, -0.9, 1.2)
    assert model.output_limit(vin, vout) == pytest.approx(0.9)
    assert model.output_limit(vin, np.clip(10 * vin, -1.2, 0.9)) == pytest.approx(0.9)


def test_output_limit_unsaturated_end_fails():
    vin = np.linspace(-0.4, 0.4, 81)
    with pytest.raises(ValueError, match="high end"):
        model.output_limit(vin, np.clip(10 * vin, -0.9, 5.0))
    with pytest.raises(ValueError, match="low end"):
        model.output_limit(vin, np.clip(10 * vin, -5.0, 0.9))
    with pytest.raises(ValueError, match="increasing"):
        model.output_limit(vin[::-1], np.clip(10 * vin, -0.9, 0.9))


SWEEP = np.logspace(0, 9, 361)


def single_pole(a0, gbw, freq=SWEEP):
    """Open-loop sweep of a single-pole amplifier, lagging as ngspice's phasors do."""
    return freq, a0 / (1 + 1j * freq * a0 / gbw)


def linear_inverse(a0, slope_real, slope_imag, freq=SWEEP):
    """A sweep whose 1/A is 1/a0 + (slope_real + j slope_imag) f, so its loss grows with f."""
    return freq, 1 / (1 / a0 + (slope_real + 1j * slope_imag) * freq)


IDEAL = single_pole(1e12, 1e21)


def test_inverse_gain_single_pole():
    freq, gain = single_pole(420, 5.5e6)
    inverse = model.inverse_gain(freq, gain, 11.94e3)
    print(f"1/A at 11.94 kHz: {inverse:.6g}")
    assert inverse.real == pytest.approx(1 / 420, rel=1e-9)
    assert inverse.imag == pytest.approx(11.94e3 / 5.5e6, rel=1e-9)


def test_inverse_gain_between_points_and_at_the_ends():
    freq, gain = linear_inverse(400, 3e-8, 1.5e-7)
    for f in (1.0, 12345.6, 1e9):
        inverse = model.inverse_gain(freq, gain, f)
        assert inverse.real == pytest.approx(1 / 400 + 3e-8 * f, rel=1e-9)
        assert inverse.imag == pytest.approx(1.5e-7 * f, rel=1e-9)


def test_inverse_gain_garbled_fails():
    freq, gain = single_pole(420, 5.5e6)
    with pytest.raises(ValueError, match="outside the sweep"):
        model.inverse_gain(freq[:100], gain[:100], 12e3)
    with pytest.raises(ValueError, match="not positive"):
        model.inverse_gain(freq, -gain, 12e3)
    with pytest.raises(ValueError, match="increasing"):
        model.inverse_gain(freq[::-1], gain, 12e3)
    with pytest.raises(ValueError, match="lengths differ"):
        model.inverse_gain(freq, gain[1:], 12e3)
    broken = gain.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        model.inverse_gain(freq, broken, 12e3)
    broken[10] = 0
    with pytest.raises(ValueError, match="zero"):
        model.inverse_gain(freq, broken, 12e3)
    with pytest.raises(ValueError, match="not a numeric"):
        model.inverse_gain(freq, ["gain"] * len(freq), 12e3)


def steps(r1):
    """R1 at the four gain steps, the input conductance 1, 2, 4 and 8 times step 0's."""
    return (r1, r1 / 2, r1 / 4, r1 / 8)


R1 = steps(8.84e6)


def test_biquad_parameters_ideal():
    r, c = 884e3, 15e-12
    parameters = model.biquad_parameters(R1, 8.84e6, r, r, c, c, IDEAL, IDEAL, 1.0)
    print(parameters)
    assert parameters["F0_HZ"] == pytest.approx(1 / (2 * math.pi * r * c), rel=1e-9)
    assert parameters["Q"] == pytest.approx(10.0, rel=1e-6)
    assert parameters["PEAK_GAIN"] == pytest.approx(-1.0, rel=1e-6)
    assert parameters["LP_GAIN"] == pytest.approx(0.1, rel=1e-9)
    for step, ratio in ((1, 2.0), (2, 4.0), (3, 8.0)):
        assert parameters[f"INPUT_STEP{step}"] == pytest.approx(ratio, rel=1e-12)
    assert abs(parameters["LOSS1"]) < 1e-11


def test_biquad_parameters_unequal_capacitors():
    parameters = model.biquad_parameters(steps(8e6), 8e6, 1e6, 1e6, 20e-12, 5e-12, IDEAL, IDEAL, 1.0)
    assert parameters["F0_HZ"] == pytest.approx(1 / (2 * math.pi * 1e6 * 10e-12), rel=1e-9)
    assert parameters["Q"] == pytest.approx(16.0, rel=1e-6)


def test_biquad_parameters_single_pole():
    # Op-amp 1's loss counts 1.2 times here (G1 and G2 a tenth of w0 C each, G3 equal to it)
    # and op-amp 2's once, while each lag counts once.
    r, c = 884e3, 15e-12
    f0 = 1 / (2 * math.pi * r * c)
    for a0, gbw in ((400, 1e15), (1e12, 500 * f0), (420, 5.5e6), (60, 3e6)):
        opamp = single_pole(a0, gbw)
        q = model.biquad_parameters(R1, 8.84e6, r, r, c, c, opamp, opamp, 1.0)["Q"]
        print(f"A0 {a0:g}, GBW {gbw:.4g} Hz: Q {q:.6f}")
        assert q == pytest.approx(1 / (0.1 + 2.2 / a0 - 2 * f0 / gbw), rel=1e-6)


def test_biquad_parameters_take_the_gain_at_f0():
    # The real part of 1/A at f0 is twice its DC value here, and Q must follow it.
    r, c = 884e3, 15e-12
    f0 = 1 / (2 * math.pi * r * c)
    a, b = 0.005, 0.003
    opamp = linear_inverse(400, (a - 1 / 400) / f0, b / f0)
    parameters = model.biquad_parameters(R1, 8.84e6, r, r, c, c, opamp, opamp, 1.0)
    print(parameters)
    assert parameters["Q"] == pytest.approx(1 / (0.1 + 2.2 * a - 2 * b), rel=1e-6)
    assert parameters["PEAK_GAIN"] == pytest.approx(-parameters["Q"] / 10, rel=1e-6)
    assert parameters["LOSS1"] == pytest.approx(a, rel=1e-6)
    for wrong in (1 / (0.1 + 2 * a - 2 * b), 1 / (0.1 + 4 * a - 2 * b), 1 / (0.1 + 2.2 * a + 2 * b),
                  1 / (0.1 + 2.2 * a - 4 * b), 1 / (0.1 + 2.2 / 400 - 2 * b)):
        assert abs(parameters["Q"] / wrong - 1) > 0.005


def test_biquad_parameters_conductance_factors_known_answer():
    # f0 is 1/(2 pi 1 MOhm 10 pF), so w0 C1 is 2 uS and w0 C2 0.5 uS. Op-amp 1's node carries
    # 1/8 + 1/8 + 1 uS, a factor of 0.625, and op-amp 2's 1 uS, a factor of 2.
    lossy = linear_inverse(1e12, 0.004 / (1e5 / (2 * math.pi)), 0)
    parameters = model.biquad_parameters(steps(8e6), 8e6, 1e6, 1e6, 20e-12, 5e-12, lossy, IDEAL, 1.0)
    assert parameters["Q"] == pytest.approx(1 / (1 / 16 + 0.625 * 0.004), rel=1e-6)
    assert parameters["LOSS1"] == pytest.approx(0.004, rel=1e-6)

    # the same op-amps in the other order
    swapped = model.biquad_parameters(steps(8e6), 8e6, 1e6, 1e6, 20e-12, 5e-12, IDEAL, lossy, 1.0)
    assert swapped["Q"] == pytest.approx(1 / (1 / 16 + 2.0 * 0.004), rel=1e-6)
    assert swapped["LOSS1"] == pytest.approx(0, abs=1e-11)


def test_biquad_parameters_step_loss_follows_the_conductance():
    # At step 3 op-amp 1's node carries 8 G1 + G2 + G3, a factor of 1.9, and the step's
    # added damping (r - 1) |PEAK_GAIN|/Q LOSS1 must bring 1/Q from 1.2 a to exactly that.
    r, c = 884e3, 15e-12
    f0 = 1 / (2 * math.pi * r * c)
    a = 0.002
    lossy = linear_inverse(1e12, a / f0, 0)
    parameters = model.biquad_parameters(R1, 8.84e6, r, r, c, c, lossy, IDEAL, 1.0)
    coefficient = abs(parameters["PEAK_GAIN"]) / parameters["Q"]
    assert coefficient == pytest.approx(0.1, rel=1e-6)
    assert 1 / parameters["Q"] == pytest.approx(0.1 + 1.2 * a, rel=1e-9)
    for step, factor in ((1, 1.3), (2, 1.5), (3, 1.9)):
        ratio = parameters[f"INPUT_STEP{step}"]
        damping = 1 / parameters["Q"] + (ratio - 1) * coefficient * parameters["LOSS1"]
        assert damping == pytest.approx(0.1 + factor * a, rel=1e-9)


def test_biquad_parameters_switched_steps():
    # Switches in series with the branches leave each ratio short of 2, 4 and 8.
    r, c = 884e3, 15e-12
    r1 = (8.84e6, 4.43e6, 2.225e6, 1.12e6)
    parameters = model.biquad_parameters(r1, 8.84e6, r, r, c, c, IDEAL, IDEAL, 1.0)
    for step in (1, 2, 3):
        assert parameters[f"INPUT_STEP{step}"] == pytest.approx(r1[0] / r1[step], rel=1e-12)


def test_biquad_parameters_each_integrator_counts_once():
    r, c = 884e3, 15e-12
    f0 = 1 / (2 * math.pi * r * c)
    lossy = linear_inverse(200, 0, 0.001 / f0)
    lagging = linear_inverse(1e12, 0, 0.004 / f0)
    expected = {"lossy first": 1 / (0.1 + (1.2 / 200 - 0.001) + (0 - 0.004)),
                "lagging first": 1 / (0.1 + (0 - 0.004) + (1 / 200 - 0.001))}
    for name, (first, second) in (("lossy first", (lossy, lagging)), ("lagging first", (lagging, lossy))):
        q = model.biquad_parameters(R1, 8.84e6, r, r, c, c, first, second, 1.0)["Q"]
        assert q == pytest.approx(expected[name], rel=1e-6)


def test_biquad_parameters_swapped_arguments():
    r, c = 884e3, 15e-12
    with pytest.raises(ValueError, match="r1: expected one dimension"):
        model.biquad_parameters(8.84e6, R1, r, r, c, c, IDEAL, IDEAL, 1.0)
    with pytest.raises(ValueError, match="does not fall"):
        model.biquad_parameters(R1[::-1], 8.84e6, r, r, c, c, IDEAL, IDEAL, 1.0)
    with pytest.raises(ValueError, match="does not fall"):
        model.biquad_parameters((R1[0], R1[2], R1[1], R1[3]), 8.84e6, r, r, c, c, IDEAL, IDEAL, 1.0)

    # R2 and R3 exchanged must not give the same Q
    f0 = 1 / (2 * math.pi * r * c)
    lossy = linear_inverse(1e12, 0.003 / f0, 0)
    right = model.biquad_parameters(R1, 8.84e6, r, r, c, c, lossy, IDEAL, 1.0)
    wrong = model.biquad_parameters(R1, r, 8.84e6, r, c, c, lossy, IDEAL, 1.0)
    assert abs(wrong["Q"] / right["Q"] - 1) > 0.01


def test_biquad_parameters_garbled_fails():
    r, c = 884e3, 15e-12
    f0 = 1 / (2 * math.pi * r * c)
    with pytest.raises(ValueError, match="phase lag"):
        model.biquad_parameters(R1, 8.84e6, r, r, c, c, single_pole(1e12, 10 * f0),
                                single_pole(1e12, 10 * f0), 1.0)
    with pytest.raises(ValueError, match="r2"):
        model.biquad_parameters(R1, -1, r, r, c, c, IDEAL, IDEAL, 1.0)
    with pytest.raises(ValueError, match="opamp2: expected a sweep"):
        model.biquad_parameters(R1, 8.84e6, r, r, c, c, IDEAL, 420, 1.0)
    with pytest.raises(ValueError, match="outside the sweep"):
        model.biquad_parameters(R1, 8.84e6, r, r, c, c, single_pole(420, 5.5e6, SWEEP[:100]), IDEAL, 1.0)
    freq, gain = single_pole(420, 5.5e6)
    with pytest.raises(ValueError, match="not positive"):
        model.biquad_parameters(R1, 8.84e6, r, r, c, c, IDEAL, (freq, -gain), 1.0)


@pytest.mark.parametrize("r1, message", [(R1[:3], "3 values"), ((*R1, R1[3] / 2), "5 values"),
                                         ((R1[0], math.nan, R1[2], R1[3]), "non-finite"),
                                         ((R1[0], -R1[1], R1[2], R1[3]), "zero or negative"),
                                         ((R1[0], "4.42 MOhm", R1[2], R1[3]), "not a numeric"),
                                         ((R1[0], R1[0], R1[2], R1[3]), "does not fall"),
                                         ([R1], "expected one dimension")])
def test_biquad_parameters_garbled_steps_fail(r1, message):
    r, c = 884e3, 15e-12
    with pytest.raises(ValueError, match=message):
        model.biquad_parameters(r1, 8.84e6, r, r, c, c, IDEAL, IDEAL, 1.0)


def test_error_pct_both_orders():
    assert model.error_pct(12.24e3, 12e3) == pytest.approx(2.0)
    assert model.error_pct(12e3, 12.24e3) == pytest.approx(100 * 0.24 / 12.24)
    with pytest.raises(ValueError):
        model.error_pct(0, 12e3)


def test_counts():
    text = "logic_tb: taps\nfailures = 3\nreset_unknowns = 0\n"
    assert io.counts(text, "failures", "reset_unknowns") == (3, 0)
    assert io.counts(text, "reset_unknowns", "failures") == (0, 3)
    with pytest.raises(ValueError, match="no line for reset_unknowns"):
        io.counts("failures = 0\n", "failures", "reset_unknowns")
    with pytest.raises(ValueError, match="not a count"):
        io.counts("failures = x\n", "failures")
    with pytest.raises(ValueError, match="twice"):
        io.counts("failures = 0\nfailures = 1\n", "failures")
