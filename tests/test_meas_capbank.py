"""Capacitor bank step tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from ocabmeas import capbank, io  # noqa: E402

FREQ = 12e3
C0 = 8.85e-12
CU = 1.38e-12


def ideal():
    return C0 + CU * np.arange(capbank.CODES)


# Known answers

def test_capacitance_from_the_admittance():
    values = np.array([1e-12, 20e-12])
    current = 1j * 2 * math.pi * FREQ * values * 0.5
    found = capbank.capacitance(current, np.full(2, 0.5), FREQ)
    print(f"capacitance read back: {found}")
    assert found == pytest.approx(values, rel=1e-12)


def test_capacitance_ignores_the_loss():
    current = (2e-9 + 1j * 2 * math.pi * FREQ * 5e-12) * np.ones(1)
    assert capbank.capacitance(current, np.ones(1), FREQ)[0] == pytest.approx(5e-12, rel=1e-12)


def test_swapped_current_fails():
    current = -1j * 2 * math.pi * FREQ * 5e-12 * np.ones(1)
    with pytest.raises(ValueError, match="not positive"):
        capbank.capacitance(current, np.ones(1), FREQ)


def test_ideal_bank_has_no_error():
    assert capbank.dnl(ideal()) == pytest.approx(np.zeros(15), abs=1e-12)


def test_one_wide_step():
    # code 8 and above carry 0.1 pF more, so step 7 is wide and the mean grows by 0.1/15 pF
    values = ideal() + np.where(np.arange(16) >= 8, 0.1e-12, 0.0)
    mean = (15 * CU + 0.1e-12) / 15
    errors = capbank.dnl(values)
    print(f"step 7 error {errors[7]:.5f} Cu, others {errors[0]:.5f} Cu")
    assert errors[7] == pytest.approx((CU + 0.1e-12) / mean - 1, rel=1e-9)
    assert errors[0] == pytest.approx(CU / mean - 1, rel=1e-9)
    assert errors[7] == pytest.approx(0.06731, abs=1e-4)


def test_half_sized_bit_is_caught():
    # bit 3 at half its size gives steps of -3 Cu and +5 Cu against a mean of 11 Cu / 15
    codes = np.arange(16)
    values = C0 + CU * ((codes & 7) + 4 * (codes >> 3))
    errors = capbank.dnl(values)
    assert errors[7] == pytest.approx(-3 / (11 / 15) - 1, rel=1e-9)
    assert capbank.worst(errors)[0] == 7


def test_worst_in_both_orders():
    assert capbank.worst([0.1, -0.2]) == (1, pytest.approx(-0.2))
    assert capbank.worst([-0.2, 0.1]) == (0, pytest.approx(-0.2))
    assert capbank.worst([0.05, 0.3, -0.1]) == (1, pytest.approx(0.3))
    assert capbank.worst([-0.1, 0.3, 0.05]) == (1, pytest.approx(0.3))


def test_codes_in_order(tmp_path):
    path = tmp_path / "bank.txt"
    names = " ".join(f"i_code{code} i_code{code}" for code in range(16))
    row = " ".join(f"0 {code + 1}" for code in range(16))
    path.write_text(f"frequency {names}\n12000 {row}\n")
    vectors = capbank.codes(io.read_wrdata(path))
    assert [vector[0].imag for vector in vectors] == list(range(1, 17))


# Bad inputs

def test_fifteen_codes_fail():
    with pytest.raises(ValueError, match="15 codes"):
        capbank.dnl(ideal()[:15])


def test_falling_bank_fails():
    with pytest.raises(ValueError, match="not above"):
        capbank.dnl(ideal()[::-1])


def test_nan_fails():
    values = ideal()
    values[4] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        capbank.dnl(values)


def test_garbled_values_fail():
    with pytest.raises(ValueError, match="not a numeric array"):
        capbank.dnl(["9p"] * 16)


def test_zero_drive_fails():
    with pytest.raises(ValueError, match="zero drive"):
        capbank.capacitance(np.ones(1) * 1j, np.zeros(1), FREQ)


def test_missing_frequency_fails():
    with pytest.raises(ValueError, match="frequency"):
        capbank.capacitance(np.ones(1) * 1j, np.ones(1), 0)


def test_missing_code_fails(tmp_path):
    path = tmp_path / "bank.txt"
    names = " ".join(f"i_code{code} i_code{code}" for code in range(15))
    row = " ".join("0 1" for _ in range(15))
    path.write_text(f"frequency {names}\n12000 {row}\n")
    with pytest.raises(ValueError, match="i_code15"):
        capbank.codes(io.read_wrdata(path))
