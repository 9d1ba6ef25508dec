"""Recovery bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import benchlib  # noqa: E402
import recover  # noqa: E402

VDD = 1.2
T = np.concatenate(([0.0], np.logspace(-10, -3, 7001)))


def record(offset_v=0.0147, start_v=VDD, init_until=20e-6, tau=2e-9):
    """Output common modes falling from start_v to 0.32 vdd plus an offset, with init high until init_until."""
    settled = 0.32 * VDD + offset_v
    cm = settled + (start_v - settled) * np.exp(-T / tau)
    init = np.where(T < init_until, VDD, 0.0)
    return cm, cm.copy(), init


def test_recovery_figures_of_a_known_record():
    cm1, cm2, init = record()
    batteries = [np.full(T.size, value) for value in (0.001, -0.004, 0.002, 0.0)]
    result = recover.figures(T, cm1, cm2, init, batteries, VDD, hold=False)
    print(result)
    assert result["recover_cm_error_mv"] == pytest.approx(14.7, rel=1e-6)
    assert result["latched_cm_v"] == pytest.approx(VDD)
    assert result["recover_battery_mv"] == pytest.approx(-4.0)
    assert result["recover_settle_mv"] == pytest.approx(0.0, abs=1e-9)
    assert "hold_latch_ns" not in result


@pytest.mark.parametrize("order", [(0.003, -0.28), (-0.28, 0.003)])
def test_battery_furthest_from_vbp_in_either_order(order):
    cm1, cm2, init = record()
    batteries = [np.full(T.size, value) for value in order]
    result = recover.figures(T, cm1, cm2, init, batteries, VDD, hold=False)
    assert result["recover_battery_mv"] == pytest.approx(-280.0)


@pytest.mark.parametrize("which", [0, 1])
def test_either_output_not_latched_fails(which):
    cm1, cm2, init = record()
    low = record(start_v=VDD - 0.06)[0]
    outputs = [cm1, cm2]
    outputs[which] = low
    with pytest.raises(benchlib.BenchError, match="nothing latched"):
        recover.figures(T, *outputs, init, [np.zeros(T.size)], VDD, hold=False)
    result = recover.figures(T, *[record(start_v=VDD - 0.04)[0]] * 2, init, [np.zeros(T.size)], VDD, hold=False)
    assert result["latched_cm_v"] == pytest.approx(VDD - 0.04)


def test_init_must_meet_the_latch_and_stay_low_without_a_pulse():
    cm1, cm2, _ = record()
    late = np.where((T > 1e-6) & (T < 20e-6), VDD, 0.0)
    with pytest.raises(benchlib.BenchError, match="rst_n was not low"):
        recover.figures(T, cm1, cm2, late, [np.zeros(T.size)], VDD, hold=False)
    with pytest.raises(benchlib.BenchError, match="init rose"):
        recover.figures(T, cm1, cm2, late, [np.zeros(T.size)], VDD, hold=True)


def test_record_must_start_at_the_operating_point():
    cm1, cm2, init = record()
    with pytest.raises(benchlib.BenchError, match="not at the operating point"):
        recover.figures(T[1:], cm1[1:], cm2[1:], init[1:], [np.zeros(T.size - 1)], VDD, hold=False)


def test_moving_common_mode_fails():
    cm1, cm2, init = record()
    drift = cm1 + 0.02 * T / 1e-3
    with pytest.raises(benchlib.BenchError, match="still moves"):
        recover.figures(T, drift, cm2, init, [np.zeros(T.size)], VDD, hold=False)


def test_hold_figures_of_a_known_record():
    # A linear fall from vdd at 1 V/ns crosses vdd - 50 mV at 0.05 ns.
    cm = np.maximum(VDD - T * 1e9, 0.32 * VDD + 0.0197)
    init = np.zeros(T.size)
    result = recover.figures(T, cm, cm - 0.001, init, [np.full(T.size, -0.28)], VDD, hold=True)
    print(result)
    assert result["hold_latch_ns"] == pytest.approx(0.05, rel=1e-3)
    assert result["hold_cm_error_mv"] == pytest.approx(19.7, rel=1e-6)
    assert result["hold_battery_mv"] == pytest.approx(-280.0)
    assert "recover_cm_error_mv" not in result


def test_latch_that_never_falls():
    assert recover.latch_lasts(T, np.full(T.size, VDD), VDD - 0.05) is None
    init = np.zeros(T.size)
    with pytest.raises(benchlib.BenchError, match="stayed latched"):
        recover.figures(T, np.full(T.size, VDD), np.full(T.size, VDD), init, [np.zeros(T.size)], VDD, hold=True)


def test_hold_mode_variable(monkeypatch):
    monkeypatch.delenv("OCAB_RECOVER_HOLD", raising=False)
    assert recover.hold_mode() is False
    monkeypatch.setenv("OCAB_RECOVER_HOLD", "1")
    assert recover.hold_mode() is True
    monkeypatch.setenv("OCAB_RECOVER_HOLD", "yes")
    with pytest.raises(benchlib.BenchError, match="0 or 1"):
        recover.hold_mode()
