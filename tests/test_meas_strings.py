"""Resistor string ratio tests"""

import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from ocabmeas import strings  # noqa: E402

R2 = 8.40e6
R3 = 884e3


def lagging(resistance, degrees):
    return cmath.rect(1 / resistance, -math.radians(degrees))


# Known answers

def test_admittance_takes_the_sign_of_the_drive():
    assert strings.admittance(1.2e-9, 0.01) == pytest.approx(1.2e-7)
    assert strings.admittance(-1.2e-9, -0.01) == pytest.approx(1.2e-7)
    assert strings.admittance(2e-7 - 1e-9j, -1) == pytest.approx(-2e-7 + 1e-9j)


def test_ratio_of_known_strings():
    ratio = strings.string_ratio(1 / R2, 1 / R3)
    print(f"R2/R3 {ratio.real:.5f}")
    assert ratio.real == pytest.approx(R2 / R3, rel=1e-12)
    assert ratio.imag == 0


def test_half_reads_error_and_phase():
    result = strings.half("P", 1 / (9.5 * 1.004 * R3), 1 / R3, lagging(R2, 1.6), lagging(R3, 0.1))
    print(result)
    assert result.ratio == pytest.approx(9.5 * 1.004, rel=1e-12)
    assert result.error_pct == pytest.approx(0.4, rel=1e-9)
    # the long string lags more, so its transfer impedance over the short one's leads
    assert result.phase_deg == pytest.approx(1.5, rel=1e-9)


def test_error_is_the_same_above_and_below_the_design():
    low = strings.half("P", 1 / (9.5 * 0.997 * R3), 1 / R3, 1 / R2, 1 / R3)
    high = strings.half("N", 1 / (9.5 * 1.003 * R3), 1 / R3, 1 / R2, 1 / R3)
    assert low.error_pct == pytest.approx(0.3, rel=1e-9)
    assert high.error_pct == pytest.approx(0.3, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    first = strings.Half("P", 9.53, 0.316, 1.2)
    second = strings.Half("N", 9.49, 0.105, -1.7)
    ratio, phase = strings.worst([first, second][::order])
    assert ratio.name == "P"
    assert phase.name == "N"


def test_printed_values():
    text = "Circuit: OCAB\nr2_s1n = 1.190476e-09\nnoise = here\nr2_s1p = -1.190476e-09\n"
    assert strings.printed(text, "r2_s1p", "r2_s1n") == pytest.approx((-1.190476e-09, 1.190476e-09))


# Bad inputs

def test_missing_value_fails():
    with pytest.raises(ValueError, match="no line for r2_s1p"):
        strings.printed("r2_s1n = 1e-9\n", "r2_s1n", "r2_s1p")


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="not a number"):
        strings.printed("r2_s1n = 1.19e-9x\n", "r2_s1n")


def test_repeated_value_fails():
    with pytest.raises(ValueError, match="printed twice"):
        strings.printed("r2_s1n = 1e-9\nr2_s1n = 2e-9\n", "r2_s1n")


def test_nan_value_fails():
    with pytest.raises(ValueError, match="non-finite"):
        strings.printed("r2_s1n = nan\n", "r2_s1n")


@pytest.mark.parametrize("long, short", [(0, 1 / R3), (1 / R2, float("nan")), (-1 / R2, 1 / R3), (1 / R2, -1 / R3)])
def test_dead_or_reversed_string_fails(long, short):
    with pytest.raises(ValueError):
        strings.string_ratio(long, short)


def test_zero_drive_fails():
    with pytest.raises(ValueError, match="zero drive"):
        strings.admittance(1e-9, 0)


def test_complex_dc_ratio_fails():
    with pytest.raises(ValueError, match="not real"):
        strings.half("P", lagging(R2, 1.0), 1 / R3, 1 / R2, 1 / R3)


def test_no_halves_fails():
    with pytest.raises(ValueError, match="no halves"):
        strings.worst([])
