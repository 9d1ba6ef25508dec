"""Supply rejection measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from ocabmeas.ac import rejection_db  # noqa: E402

FREQ = np.linspace(11e3, 13e3, 21)


def bandpass_leak(freq, f0, q, leak):
    s = 1j * freq / f0
    return leak * (s / q) / (s**2 + s / q + 1)


# Known answers

def test_flat_leak():
    supply = np.ones(FREQ.size, dtype=complex)
    output = np.full(FREQ.size, 1e-4 + 0j)
    assert rejection_db(FREQ, supply, output, 12e3) == pytest.approx(80.0, abs=1e-9)


def test_peak_of_a_bandpass_leak():
    supply = np.full(FREQ.size, 0.5 + 0j)
    output = bandpass_leak(FREQ, 12e3, 10, 1e-3)
    value = rejection_db(FREQ, supply, output, 12e3)
    print(f"rejection at the peak {value:.3f} dB")
    assert value == pytest.approx(20 * np.log10(0.5 / 1e-3), abs=0.01)


def test_twice_the_leak_reads_6_db_less():
    supply = np.ones(FREQ.size, dtype=complex)
    once = rejection_db(FREQ, supply, np.full(FREQ.size, 1e-3 + 0j), 12e3)
    twice = rejection_db(FREQ, supply, np.full(FREQ.size, 2e-3 + 0j), 12e3)
    assert once - twice == pytest.approx(20 * np.log10(2), abs=1e-9)


def test_swapped_responses_change_sign():
    supply = np.ones(FREQ.size, dtype=complex)
    output = np.full(FREQ.size, 1e-3j)
    assert rejection_db(FREQ, supply, output, 12e3) == pytest.approx(60.0)
    assert rejection_db(FREQ, output, supply, 12e3) == pytest.approx(-60.0)


def test_read_between_points():
    supply = np.ones(FREQ.size, dtype=complex)
    output = 10 ** (-(50 + (FREQ - 11e3) / 100) / 20) + 0j
    assert rejection_db(FREQ, supply, output, 12.05e3) == pytest.approx(60.5, abs=1e-6)


# Bad inputs

def test_frequency_outside_the_sweep_fails():
    with pytest.raises(ValueError, match="outside the sweep"):
        rejection_db(FREQ, np.ones(FREQ.size), np.ones(FREQ.size), 14e3)


def test_silent_output_fails():
    with pytest.raises(ValueError, match="zero"):
        rejection_db(FREQ, np.ones(FREQ.size), np.zeros(FREQ.size), 12e3)


def test_unequal_lengths_fail():
    with pytest.raises(ValueError, match="lengths differ"):
        rejection_db(FREQ, np.ones(FREQ.size), np.ones(FREQ.size - 1), 12e3)


def test_non_finite_value_fails():
    output = np.ones(FREQ.size, dtype=complex)
    output[3] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        rejection_db(FREQ, np.ones(FREQ.size), output, 12e3)


def test_garbled_values_fail():
    with pytest.raises(ValueError, match="numeric"):
        rejection_db(FREQ, ["a"] * FREQ.size, np.ones(FREQ.size), 12e3)
