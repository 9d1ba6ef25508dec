"""Supply-step bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import benchlib  # noqa: E402
import supply_step  # noqa: E402

WINDOW = (1e-3, 2e-3)
T = np.linspace(0, 3e-3, 3001)


def ramp(percent_per_ms, start=1e-6):
    return start * (1 + percent_per_ms / 100 * T / 1e-3)


# Drift between the halves of a window

def test_drift_of_a_known_ramp():
    pct, mv = supply_step.drift(T, WINDOW, [ramp(0.2)], [0.001 * T / 1e-3])
    assert pct == pytest.approx(0.2 / 1.0025, rel=1e-3)
    assert mv == pytest.approx(1.0, rel=1e-3)


def test_drift_keeps_its_sign():
    pct, mv = supply_step.drift(T, WINDOW, [ramp(-0.5)], [-0.002 * T / 1e-3])
    assert pct < 0 and mv == pytest.approx(-2.0, rel=1e-3)


@pytest.mark.parametrize("order", [(0.1, -0.4), (-0.4, 0.1)])
def test_drift_takes_the_worst_in_either_order(order):
    pct, _ = supply_step.drift(T, WINDOW, [ramp(order[0]), ramp(order[1])], [])
    assert pct == pytest.approx(-0.4 / 0.995, rel=1e-2)


def test_drift_of_a_flat_record_is_zero():
    pct, mv = supply_step.drift(T, WINDOW, [ramp(0.0)], [np.full_like(T, 0.02)])
    assert pct == pytest.approx(0.0, abs=1e-12) and mv == pytest.approx(0.0, abs=1e-9)


def test_drift_refuses_a_window_outside_the_record():
    with pytest.raises(benchlib.BenchError):
        supply_step.drift(T, (4e-3, 5e-3), [ramp(0.1)], [])


def test_drift_refuses_a_current_that_is_not_positive():
    with pytest.raises(benchlib.BenchError):
        supply_step.drift(T, WINDOW, [-ramp(0.1)], [])


# Supply and reset schedules

def test_release_at_0v97_of_the_ramp():
    release, points = supply_step.supply_points(1.08)
    assert supply_step.level_at(points, release) == pytest.approx(0.97)


@pytest.mark.parametrize("time, level", [(0.5e-3, 1.08), (1.5e-3, 1.20), (2.5e-3, 1.20), (3.5e-3, 1.22),
                                         (4.5e-3, 1.18), (5.5e-3, 1.08)])
def test_supply_levels_of_each_case(time, level):
    _, points = supply_step.supply_points(1.08)
    assert supply_step.level_at(points, time) == pytest.approx(level)


def test_reset_follows_the_supply_and_pulses_once():
    release, points = supply_step.supply_points(1.08)
    reset = supply_step.reset_points(points, release)
    times = [time for time, _ in reset]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert supply_step.level_at(reset, release / 2) == 0.0
    assert supply_step.level_at(reset, 1.5e-3) == pytest.approx(1.20)
    assert supply_step.level_at(reset, sum(supply_step.PULSE) / 2) == 0.0
    assert supply_step.level_at(reset, 4.5e-3) == pytest.approx(1.18)
    lows = [time for time, level in reset if time > release + 1e-6 and level == 0.0]
    assert lows and min(lows) >= supply_step.PULSE[0] and max(lows) <= supply_step.PULSE[1]
