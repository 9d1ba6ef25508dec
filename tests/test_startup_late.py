"""Late-bias start-up tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import benchlib  # noqa: E402
import startup  # noqa: E402

VDD = 1.2
WINDOW = (1.0e-3, 1.2e-3)
HELD = [4e-6, 4e-6, 4e-6, 4e-6]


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

def test_release_delay_after_the_bias():
    t, hold = record(fall=229.5e-6)
    assert startup.hold_release(t, hold, VDD, 120e-6, 200e-6, WINDOW) == pytest.approx(30e-6, abs=1e-9)


def test_release_before_the_bias_fails():
    t, hold = record(fall=150e-6)
    with pytest.raises(benchlib.BenchError, match="before the bias"):
        startup.hold_release(t, hold, VDD, 120e-6, 200e-6, WINDOW)


def test_hold_never_released_fails():
    t, hold = record()
    with pytest.raises(benchlib.BenchError, match="not released"):
        startup.hold_release(t, hold, VDD, 120e-6, 200e-6, WINDOW)


def test_init_high_again_in_the_window_fails():
    t, hold = record(fall=230e-6, rise=1.1e-3)
    with pytest.raises(benchlib.BenchError, match="not released"):
        startup.hold_release(t, hold, VDD, 120e-6, 200e-6, WINDOW)


@pytest.mark.parametrize("t, hold", [([], []), ([0.0, 1e-3], [VDD]), ([0.0, 1e-3], [VDD, float("nan")])])
def test_missing_or_garbled_record_fails(t, hold):
    with pytest.raises(benchlib.BenchError):
        startup.hold_release(t, hold, VDD, 120e-6, 200e-6, WINDOW)


# Output PMOS against the held values

def flat(levels):
    t = np.arange(0.9e-3, 1.2e-3 + 1e-9, 1e-6)
    return t, [np.full_like(t, level) for level in levels]


def test_ratio_of_a_starved_branch():
    t, pmos = flat([4e-6, 4e-6, 3.6e-6, 4e-6])
    ratio, settle = startup.late_ratio(t, pmos, HELD, WINDOW)
    assert ratio == pytest.approx(0.9)
    assert settle == pytest.approx(0.0)


@pytest.mark.parametrize("levels", [[3.4e-6, 4.4e-6, 4e-6, 4e-6], [4.4e-6, 3.4e-6, 4e-6, 4e-6]])
def test_worst_branch_in_both_orders(levels):
    t, pmos = flat(levels)
    assert startup.late_ratio(t, pmos, HELD, WINDOW)[0] == pytest.approx(0.85)


def test_drifting_record_fails():
    t, pmos = flat([4e-6] * 4)
    pmos[1] = 4e-6 * (1 + 0.2 * (t - WINDOW[0]) / 1e-3)
    with pytest.raises(benchlib.BenchError, match="still move"):
        startup.late_ratio(t, pmos, HELD, WINDOW)


def test_record_outside_the_window_fails():
    t = np.arange(0, 0.5e-3, 1e-6)
    with pytest.raises(benchlib.BenchError):
        startup.late_ratio(t, [np.full_like(t, 4e-6)] * 4, HELD, WINDOW)


def test_dead_branch_fails():
    t, pmos = flat([4e-6, 0.0, 4e-6, 4e-6])
    with pytest.raises(ValueError):
        startup.late_ratio(t, pmos, HELD, WINDOW)
