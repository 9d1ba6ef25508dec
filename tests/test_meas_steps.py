"""Tests of the gain-step figures"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from ocabmeas import steps  # noqa: E402


def test_step_errors_known_answer():
    errors = steps.step_errors([-0.3, 5.72, 11.9, 17.5], 6.0)
    assert errors == pytest.approx([0.02, 0.2, -0.2])


def test_step_errors_catch_a_missing_branch():
    # a branch held off leaves step 1 at the 0 dB step's gain
    errors = steps.step_errors([-0.3, -0.3, 11.7, 17.7], 6.0)
    assert errors[0] == pytest.approx(-6.0)


def test_step_errors_catch_a_factor_of_two():
    # steps of 12 dB read as 6 dB too large per step
    errors = steps.step_errors([0.0, 12.0, 24.0, 36.0], 6.0)
    assert errors == pytest.approx([6.0, 12.0, 18.0])


def test_step_errors_need_two_steps():
    with pytest.raises(ValueError):
        steps.step_errors([0.0], 6.0)


def test_step_errors_refuse_garbled_input():
    with pytest.raises(ValueError):
        steps.step_errors([0.0, math.nan, 12.0], 6.0)
    with pytest.raises(ValueError):
        steps.step_errors(["0", "six"], 6.0)


@pytest.mark.parametrize("values", [[0.1, -0.4, 0.3], [0.3, -0.4, 0.1], [-0.4, 0.3, 0.1]])
def test_largest_keeps_sign_in_any_order(values):
    assert steps.largest(values) == -0.4


def test_largest_positive():
    assert steps.largest([0.1, 0.45, -0.2]) == 0.45


@pytest.mark.parametrize("values", [[9.5, 8.9, 10.4], [10.4, 8.9, 9.5], [8.9, 10.4, 9.5]])
def test_nearest_limit_low_side_any_order(values):
    assert steps.nearest_limit(values, 8.5, 11.5) == 8.9


@pytest.mark.parametrize("values", [[9.5, 11.2, 9.0], [9.0, 11.2, 9.5]])
def test_nearest_limit_high_side_any_order(values):
    assert steps.nearest_limit(values, 8.5, 11.5) == 11.2


def test_nearest_limit_outside_band():
    assert steps.nearest_limit([10.0, 12.5, 8.0], 8.5, 11.5) == 12.5


def test_nearest_limit_refuses_bad_input():
    with pytest.raises(ValueError):
        steps.nearest_limit([], 8.5, 11.5)
    with pytest.raises(ValueError):
        steps.nearest_limit([9.0], 11.5, 8.5)
    with pytest.raises(ValueError):
        steps.nearest_limit([9.0, math.inf], 8.5, 11.5)


LEVELS = [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]


def test_common_mode_range_known_answer():
    values = [17.0, 17.8, 17.85, 17.87, 17.88, 17.86, 17.7, 16.0]
    assert steps.common_mode_range(LEVELS, values, 0.6, 0.1) == (0.3, 0.7, True, True)


def test_common_mode_range_any_order():
    values = [17.0, 17.8, 17.85, 17.87, 17.88, 17.86, 17.7, 16.0]
    pairs = list(zip(LEVELS, values))[::-1]
    levels, shuffled = zip(*pairs)
    assert steps.common_mode_range(levels, shuffled, 0.6, 0.1) == (0.3, 0.7, True, True)


def test_common_mode_range_open_ends():
    values = [5.7] * len(LEVELS)
    assert steps.common_mode_range(LEVELS, values, 0.6, 0.1) == (0.2, 0.9, False, False)


def test_common_mode_range_stops_at_first_break():
    # a level that comes back inside past a break does not widen the range
    values = [5.7, 5.7, 4.0, 5.7, 5.7, 5.7, 5.7, 5.7]
    assert steps.common_mode_range(LEVELS, values, 0.6, 0.1)[:2] == (0.5, 0.9)


def test_common_mode_range_refuses_bad_input():
    with pytest.raises(ValueError):
        steps.common_mode_range(LEVELS, [1.0] * len(LEVELS), 0.65, 0.1)
    with pytest.raises(ValueError):
        steps.common_mode_range(LEVELS, [1.0] * 3, 0.6, 0.1)
    with pytest.raises(ValueError):
        steps.common_mode_range([0.6, 0.6], [1.0, 1.0], 0.6, 0.1)
    with pytest.raises(ValueError):
        steps.common_mode_range(LEVELS, [1.0, math.nan] + [1.0] * 6, 0.6, 0.1)
