"""Noise integration tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from ocabmeas.noise import integrate_uvrms  # noqa: E402

FREQ = np.logspace(0, 6, 121)


def test_white_density():
    uvrms = integrate_uvrms(FREQ, np.full(FREQ.size, 10e-9), 10e3, 14e3)
    print(f"10 nV/sqrt(Hz) over 4 kHz: {uvrms:.4f} uV rms")
    assert uvrms == pytest.approx(0.632456, rel=1e-5)


def test_sloped_density_with_edges_between_points():
    # Density squared rises as a f, so the variance is a (f_hi^2 - f_lo^2) / 2
    slope = 1e-20
    uvrms = integrate_uvrms(FREQ, np.sqrt(slope * FREQ), 10.3e3, 13.7e3)
    expected = 1e6 * np.sqrt(slope * (13.7e3**2 - 10.3e3**2) / 2)
    print(f"sloped density: {uvrms:.5f} uV rms against {expected:.5f}")
    assert uvrms == pytest.approx(expected, rel=1e-9)


def test_band_edges_not_swapped():
    density = np.where(FREQ < 12e3, 10e-9, 20e-9)
    low = integrate_uvrms(FREQ, density, 1e3, 5e3)
    high = integrate_uvrms(FREQ, density, 50e3, 54e3)
    assert low == pytest.approx(0.632456, rel=1e-5)
    assert high == pytest.approx(1.264911, rel=1e-5)


@pytest.mark.parametrize("f_lo, f_hi", [(0.5, 4e3), (10e3, 2e6), (14e3, 10e3), (12e3, 12e3)])
def test_band_outside_data(f_lo, f_hi):
    with pytest.raises(ValueError, match="not inside"):
        integrate_uvrms(FREQ, np.full(FREQ.size, 10e-9), f_lo, f_hi)


def test_garbled_density():
    density = np.full(FREQ.size, 10e-9)
    density[60] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        integrate_uvrms(FREQ, density, 10e3, 14e3)
    with pytest.raises(ValueError, match="negative"):
        integrate_uvrms(FREQ, -np.abs(np.nan_to_num(density)), 10e3, 14e3)
    with pytest.raises(ValueError, match="increasing"):
        integrate_uvrms(FREQ[::-1], np.full(FREQ.size, 10e-9), 10e3, 14e3)
    with pytest.raises(ValueError, match="lengths differ"):
        integrate_uvrms(FREQ, np.full(FREQ.size - 1, 10e-9), 10e3, 14e3)
