"""Bandpass measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from ocabmeas.ac import bandpass  # noqa: E402


def response(freq, f0, q, gain):
    s = 1j * freq / f0
    return gain * (s / q) / (s**2 + s / q + 1)


def sweep(start, stop, per_decade):
    # Offset the grid so that no sample lands on the peak
    return np.logspace(np.log10(start) + 0.0037, np.log10(stop), int(per_decade * np.log10(stop / start)))


@pytest.mark.parametrize(
    "f0, q, gain, per_decade",
    [(12e3, 10, 1.0, 150), (12e3, 10, 1.0, 400), (9.5e3, 4, 2.0, 100), (14e3, 25, 1.0, 400)],
)
def test_known_bandpass(f0, q, gain, per_decade):
    freq = sweep(1e3, 100e3, per_decade)
    result = bandpass(freq, response(freq, f0, q, gain))
    print(f"f0 {result.f0:.2f} Hz, Q {result.q:.4f}, peak {result.peak_db:.4f} dB at {per_decade} points a decade")
    assert result.f0 == pytest.approx(f0, rel=1e-3)
    assert result.q == pytest.approx(q, rel=1e-2)
    assert result.peak_db == pytest.approx(20 * np.log10(gain), abs=0.05)


def test_linear_sweep():
    freq = np.linspace(8e3, 16e3, 401)
    result = bandpass(freq, response(freq, 11.7e3, 10, 1.0))
    print(f"linear sweep: f0 {result.f0:.2f} Hz, Q {result.q:.4f}, peak {result.peak_db:.4f} dB")
    assert result.f0 == pytest.approx(11.7e3, rel=1e-4)
    assert result.q == pytest.approx(10, rel=1e-3)
    assert result.peak_db == pytest.approx(0, abs=0.01)


def test_half_gain_reads_minus_6_dB():
    freq = sweep(1e3, 100e3, 150)
    f0, q, peak_db = bandpass(freq, response(freq, 12e3, 10, 0.5))
    print(f"half gain: {peak_db:.4f} dB")
    assert peak_db == pytest.approx(-6.02, abs=0.02)
    assert f0 == pytest.approx(12e3, rel=1e-3)
    assert q == pytest.approx(10, rel=1e-2)


def test_coarse_sweep_is_refused():
    freq = sweep(1e3, 100e3, 40)
    with pytest.raises(ValueError, match="sweep finer"):
        bandpass(freq, response(freq, 12e3, 10, 1.0))


@pytest.mark.parametrize(
    "start, stop, message",
    [
        (12.5e3, 50e3, "end of the sweep"),
        (1e3, 11.5e3, "end of the sweep"),
        (11.7e3, 50e3, "lower"),
        (1e3, 12.3e3, "upper"),
    ],
)
def test_sweep_without_peak_or_edge(start, stop, message):
    freq = np.linspace(start, stop, 400)
    with pytest.raises(ValueError, match=message):
        bandpass(freq, response(freq, 12e3, 10, 1.0))


def test_nan_short_and_mismatched_inputs():
    freq = sweep(1e3, 100e3, 150)
    h = response(freq, 12e3, 10, 1.0)
    with pytest.raises(ValueError, match="lengths differ"):
        bandpass(freq, h[:-1])
    with pytest.raises(ValueError, match="increasing"):
        bandpass(freq[::-1], h[::-1])
    with pytest.raises(ValueError, match="at least 5"):
        bandpass(freq[:4], h[:4])
    h[50] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        bandpass(freq, h)
