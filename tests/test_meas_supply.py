"""Supply ratio tests"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from ocabmeas.supply import branch_ratios, idd_ratio  # noqa: E402

I_REF = 6e-6


@pytest.mark.parametrize(
    "first, second, expected",
    [(0.7, 1.3, 0.7), (1.3, 0.7, 0.7), (0.8, 1.3, 1.3), (1.3, 0.8, 1.3)],
)
def test_idd_ratio_furthest_on_log_scale(first, second, expected):
    ratio = idd_ratio(I_REF, first * I_REF, second * I_REF)
    print(f"idd ratios {first} and {second}: {ratio:.4f}")
    assert ratio == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize(
    "reference, test, expected",
    [
        ([2e-6, 5e-6, 8e-6], [2.2e-6, 3.5e-6, 10.4e-6], 0.7),
        ([8e-6, 5e-6, 2e-6], [10.4e-6, 3.5e-6, 2.2e-6], 0.7),
        ([2e-6, 5e-6, 8e-6], [2.2e-6, 4.0e-6, 10.4e-6], 1.3),
        ([8e-6, 5e-6, 2e-6], [10.4e-6, 4.0e-6, 2.2e-6], 1.3),
    ],
)
def test_branch_ratios_furthest_on_log_scale(reference, test, expected):
    ratio = branch_ratios(reference, test)
    print(f"branch ratio: {ratio:.4f}")
    assert ratio == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("bad", [0.0, -1e-6, math.nan, math.inf, "6u", None])
def test_bad_current(bad):
    with pytest.raises(ValueError):
        idd_ratio(bad, I_REF, I_REF)
    with pytest.raises(ValueError):
        idd_ratio(I_REF, bad, I_REF)
    with pytest.raises(ValueError):
        idd_ratio(I_REF, I_REF, bad)
    with pytest.raises(ValueError):
        branch_ratios([I_REF, bad], [I_REF, I_REF])
    with pytest.raises(ValueError):
        branch_ratios([I_REF, I_REF], [bad, I_REF])


def test_branch_lists_must_match():
    with pytest.raises(ValueError, match="no branches"):
        branch_ratios([], [])
    with pytest.raises(ValueError, match="2 reference branches against 3"):
        branch_ratios([1e-6, 2e-6], [1e-6, 2e-6, 3e-6])
