"""Power-up order bench tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import benchlib  # noqa: E402
import power_order  # noqa: E402

VDD = 1.2
WINDOW = (1.0e-3, 1.2e-3)
HELD = [4e-6, 4e-6, 4e-6, 4e-6]
SPAN = (120e-6, 200e-6)


def record(fall=None, rise=None):
    """init high from the start, low from fall, high again from rise, on a 1 us grid."""
    t = np.arange(1201) * 1e-6
    hold = np.full_like(t, VDD)
    if fall is not None:
        hold[t >= fall] = 0.0
    if rise is not None:
        hold[t >= rise] = VDD
    return t, hold


# Release of the hold

def test_release_delay_from_the_start_event():
    t, hold = record(fall=359.5e-6)
    assert power_order.hold_release(t, hold, VDD, SPAN, 200e-6, WINDOW) == pytest.approx(160e-6, abs=1e-9)


def test_release_before_the_last_event_fails():
    t, hold = record(fall=150e-6)
    with pytest.raises(benchlib.BenchError, match="before the case's last event"):
        power_order.hold_release(t, hold, VDD, SPAN, 200e-6, WINDOW)


def test_hold_never_released_fails():
    t, hold = record()
    with pytest.raises(benchlib.BenchError, match="not released"):
        power_order.hold_release(t, hold, VDD, SPAN, 200e-6, WINDOW)


def test_init_high_again_in_the_window_fails():
    t, hold = record(fall=230e-6, rise=1.1e-3)
    with pytest.raises(benchlib.BenchError, match="not released"):
        power_order.hold_release(t, hold, VDD, SPAN, 200e-6, WINDOW)


@pytest.mark.parametrize("t, hold", [([], []), ([0.0, 1e-3], [VDD]), ([0.0, 1e-3], [VDD, float("nan")])])
def test_missing_or_garbled_record_fails(t, hold):
    with pytest.raises(benchlib.BenchError):
        power_order.hold_release(t, hold, VDD, SPAN, 200e-6, WINDOW)


# Output PMOS against the held values

def flat(levels):
    t = np.arange(0.9e-3, 1.2e-3 + 1e-9, 1e-6)
    return t, [np.full_like(t, level) for level in levels]


def test_ratio_of_a_starved_branch():
    t, pmos = flat([4e-6, 4e-6, 3.6e-6, 4e-6])
    assert power_order.branch_ratio(t, pmos, HELD, WINDOW) == pytest.approx(0.9)


@pytest.mark.parametrize("levels", [[3.4e-6, 4.4e-6, 4e-6, 4e-6], [4.4e-6, 3.4e-6, 4e-6, 4e-6]])
def test_worst_branch_in_both_orders(levels):
    t, pmos = flat(levels)
    assert power_order.branch_ratio(t, pmos, HELD, WINDOW) == pytest.approx(0.85)


def test_drifting_record_fails():
    t, pmos = flat([4e-6] * 4)
    pmos[1] = 4e-6 * (1 + 0.2 * (t - WINDOW[0]) / 1e-3)
    with pytest.raises(benchlib.BenchError, match="still move"):
        power_order.branch_ratio(t, pmos, HELD, WINDOW)


def test_record_outside_the_window_fails():
    t = np.arange(0, 0.5e-3, 1e-6)
    with pytest.raises(benchlib.BenchError):
        power_order.branch_ratio(t, [np.full_like(t, 4e-6)] * 4, HELD, WINDOW)


def test_dead_branch_fails():
    t, pmos = flat([4e-6, 0.0, 4e-6, 4e-6])
    with pytest.raises(ValueError):
        power_order.branch_ratio(t, pmos, HELD, WINDOW)


# Power-down current and the wake

def test_power_down_current_is_the_window_mean():
    t = np.arange(0.7e-3, 1.0e-3, 1e-6)
    idd = np.where(t < 0.8e-3, 50e-6, 300e-9)
    assert power_order.steady_current(t, idd, (0.8e-3, 0.9e-3)) == pytest.approx(300e-9, rel=1e-3)


def test_falling_power_down_current_fails():
    t = np.arange(0.7e-3, 1.0e-3, 1e-6)
    idd = 300e-9 + 100e-9 * np.exp(-(t - 0.7e-3) / 200e-6)
    with pytest.raises(benchlib.BenchError, match="still moves"):
        power_order.steady_current(t, idd, (0.8e-3, 0.9e-3))


@pytest.mark.parametrize("levels", [(0.400, 0.384), (0.384, 0.400)])
def test_wake_error_is_the_worse_pair_in_both_orders(levels):
    t = np.arange(1.0e-3, 1.2e-3, 1e-6)
    cms = [np.full_like(t, level) for level in levels]
    assert power_order.cm_error(t, cms, VDD, WINDOW) == pytest.approx(0.016)


def test_wake_error_keeps_its_sign_free_reading():
    t = np.arange(1.0e-3, 1.2e-3, 1e-6)
    cms = [np.full_like(t, 0.354), np.full_like(t, 0.384)]
    assert power_order.cm_error(t, cms, VDD, WINDOW) == pytest.approx(0.030)


def test_moving_common_mode_fails():
    t = np.arange(1.0e-3, 1.2e-3, 1e-6)
    cms = [0.384 + 0.02 * (t - WINDOW[0]) / 0.2e-3, np.full_like(t, 0.384)]
    with pytest.raises(benchlib.BenchError, match="still moves"):
        power_order.cm_error(t, cms, VDD, WINDOW)


# Source text and the ramp search

def test_breakpoints_keep_straight_lines():
    assert power_order.breakpoints([(0, 0), (200e-6, 0), (400e-6, 5e-6)]) == "pwl(0 0 0.0002 0 0.0004 5e-06)"


@pytest.mark.parametrize("limit", [260e-6, 500e-6, 1.9e-3])
def test_bisection_brackets_the_limit(limit):
    calls = []

    def passes(length):
        calls.append(length)
        return length <= limit

    longest, failing, count = power_order.bisect_ramp(passes, (200e-6, 3.2e-3), 8)
    assert count == len(calls) <= 8
    assert longest <= limit < failing
    assert failing / longest < 1.2


def test_bisection_whole_span_passes():
    assert power_order.bisect_ramp(lambda length: True, (200e-6, 3.2e-3), 8) == (3.2e-3, None, 2)


def test_bisection_shortest_ramp_fails():
    assert power_order.bisect_ramp(lambda length: False, (200e-6, 3.2e-3), 8) == (None, 200e-6, 1)


def test_ramp_cases_hold_to_the_end_or_to_the_start():
    held = power_order.ramp_case(200e-6)
    free = power_order.ramp_case(2e-3, held_to_end=False)
    assert held.held_span == (power_order.SUPPLY_HIGH, 400e-6)
    assert free.held_span == (power_order.SUPPLY_HIGH, 201e-6)
    assert free.window == pytest.approx((3.0e-3, 3.2e-3))
    assert free.bias[-1] == (2.2e-3, power_order.BIAS_CURRENT)


def test_every_order_holds_past_its_last_event():
    for case in power_order.cases():
        assert case.held_span[0] < case.held_span[1] == case.last < case.window[0]
