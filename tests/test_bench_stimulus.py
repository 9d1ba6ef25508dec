"""Bench stimulus tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import benchlib  # noqa: E402


def levels(pwl_text):
    numbers = [float(field) for field in pwl_text[len("pwl("):-1].split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def level_at(points, time):
    value = points[0][1]
    for when, level in points:
        if when <= time:
            value = level
    return value


# Serial writes, bit 2 first

@pytest.mark.parametrize("code, expected", [(0b001, (0, 0, 1)), (0b100, (1, 0, 0)), (0b010, (0, 1, 0))])
def test_serial_shifts_bit_2_first(code, expected):
    serial = benchlib.Serial(1.2)
    serial.write(10e-6, code)
    clk, data, cs_n = (levels(benchlib.pwl(points)) for points in (serial.clk, serial.data, serial.cs_n))
    rising = [time for (time, level), (_, before) in zip(clk[1:], clk) if level == 1.2 and before == 0.0]
    assert len(rising) == 3
    assert [round(level_at(data, time) / 1.2) for time in rising] == list(expected)
    assert all(level_at(cs_n, time) == 0.0 for time in rising)
    assert level_at(cs_n, rising[-1] + 2e-6) == 1.2


def test_pwl_edges_and_ramp():
    assert benchlib.pwl([(0.0, 0.0), (5e-6, 1.2)]) == "pwl(0 0 4.999e-06 0 5e-06 1.2)"
    assert benchlib.pwl([(0.0, 1.2), (20e-6, 0.0)], ramp=(10e-6, 1.2)) == "pwl(0 0 1e-05 1.2 1.9999e-05 1.2 2e-05 0)"


# Input common mode from the environment

def test_input_cm_defaults_to_0v6(monkeypatch):
    monkeypatch.delenv("OCAB_INPUT_CM", raising=False)
    assert benchlib.input_cm() == 0.6


def test_input_cm_takes_the_variable(monkeypatch):
    monkeypatch.setenv("OCAB_INPUT_CM", "0.7")
    assert benchlib.input_cm() == 0.7


@pytest.mark.parametrize("text", ["", "0,7", "high", "0.9", "0.2"])
def test_input_cm_refuses_garbage_and_out_of_range(monkeypatch, text):
    monkeypatch.setenv("OCAB_INPUT_CM", text)
    with pytest.raises(benchlib.BenchError):
        benchlib.input_cm()


# Steady-record check

@pytest.mark.parametrize("moved", [0.05, -0.05, 0.1, -0.1])
def test_steady_record_passes(moved):
    benchlib.require_steady(moved, 0.1)


@pytest.mark.parametrize("moved", [0.2, -0.2])
def test_moving_record_fails_either_way(moved):
    with pytest.raises(benchlib.BenchError, match="not steady"):
        benchlib.require_steady(moved, 0.1)


# Input drive of the whole-chip decks

def test_tone_and_dc_drivers_count_as_driven():
    stimulus = [benchlib.tone("vdrvp1", "drvp", 0.6, 0.1, 12e3, ref="drvp2"), "vdrvn drvn vss 0.6"]
    assert benchlib.undriven_inputs(stimulus) == []


@pytest.mark.parametrize("stimulus, missing", [
    (["vdrvp drvp vss 0.6"], ["drvn"]),
    (["vdrvn drvn vss 0.6"], ["drvp"]),
    (["rsrc drvp drvn 1k", "vrst s_rst vss 0"], ["drvp", "drvn"]),
    ([], ["drvp", "drvn"]),
])
def test_missing_driver_is_named(stimulus, missing):
    assert benchlib.undriven_inputs(stimulus) == missing


# Output common mode over a window

def test_common_mode_error_and_movement():
    t = np.arange(1.0e-3, 1.2e-3, 1e-6)
    drifting = 0.390 + 0.004 * (t - 1.0e-3) / 0.2e-3
    error, moved = benchlib.common_mode(t, (1.0e-3, 1.2e-3), 1.2, np.full_like(t, 0.380), drifting)
    assert error == pytest.approx(0.008, abs=1e-4)
    assert moved == pytest.approx(0.002, abs=1e-4)


@pytest.mark.parametrize("levels", [(0.400, 0.370), (0.370, 0.400)])
def test_common_mode_worst_pair_in_both_orders(levels):
    t = np.arange(1.0e-3, 1.2e-3, 1e-6)
    error, moved = benchlib.common_mode(t, (1.0e-3, 1.2e-3), 1.2, *(np.full_like(t, level) for level in levels))
    assert error == pytest.approx(0.016)
    assert moved == pytest.approx(0.0, abs=1e-12)


def test_common_mode_outside_the_record_fails():
    t = np.arange(0, 0.5e-3, 1e-6)
    with pytest.raises(benchlib.BenchError):
        benchlib.common_mode(t, (1.0e-3, 1.2e-3), 1.2, np.full_like(t, 0.384))
