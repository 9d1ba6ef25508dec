"""Tian probe and phase margin tests"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from ocabmeas.io import read_wrdata, require  # noqa: E402
from ocabmeas.loop import common_mode, differential, phase_margin, tian  # noqa: E402

F_SECOND_POLE = 1e6
R_OUT, R_LOAD = 2e3, 8e3
DIVIDER = R_LOAD / (R_OUT + R_LOAD)


def two_pole_loop(margin_deg):
    """Poles and DC gain that give a two-pole return ratio exactly margin_deg of phase margin.

    At the unity-gain frequency fc the first pole lags 89 degrees and the second the
    rest, so fc = f2 tan(91 - margin) and T0 = 1 / (cos 89 cos(91 - margin)).
    """
    lag1, lag2 = math.radians(89), math.radians(91 - margin_deg)
    f_unity = F_SECOND_POLE * math.tan(lag2)
    return {
        "t0": 1 / (math.cos(lag1) * math.cos(lag2)),
        "f1": f_unity / math.tan(lag1),
        "f2": F_SECOND_POLE,
        "f_unity": f_unity,
    }


def return_ratio(freq, loop):
    return loop["t0"] / ((1 + 1j * freq / loop["f1"]) * (1 + 1j * freq / loop["f2"]))


def sweep(loop):
    return np.logspace(np.log10(loop["f1"] / 100), np.log10(loop["f_unity"] * 100), 500)


# Phase margin on sampled return ratios

@pytest.mark.parametrize("margin", [60, 45, 75])
def test_known_margin(margin):
    loop = two_pole_loop(margin)
    freq = sweep(loop)
    pm_deg, f_unity_hz = phase_margin(freq, return_ratio(freq, loop))
    print(f"{margin} degree loop: PM {pm_deg:.3f} deg at {f_unity_hz:.1f} Hz")
    assert pm_deg == pytest.approx(margin, abs=0.05)
    assert f_unity_hz == pytest.approx(loop["f_unity"], rel=1e-3)


def test_first_falling_crossing():
    # An AC-coupled loop rises through 1 near 10 mHz and falls through it near 1 MHz
    freq = np.logspace(-3, 9, 1201)
    f_high_pass, f_pole1, f_pole2 = 10.0, 1e3, 1e7

    def loop(f):
        return 1e3 * (1j * f / f_high_pass) / (1 + 1j * f / f_high_pass) / ((1 + 1j * f / f_pole1) * (1 + 1j * f / f_pole2))

    pm_deg, f_unity_hz = phase_margin(freq, loop(freq))
    expected = 180 + math.degrees(math.atan(f_high_pass / f_unity_hz) - math.atan(f_unity_hz / f_pole1) - math.atan(f_unity_hz / f_pole2))
    print(f"AC-coupled loop: PM {pm_deg:.3f} deg at {f_unity_hz:.4g} Hz")
    assert 1e5 < f_unity_hz < 1e7
    assert abs(loop(f_unity_hz)) == pytest.approx(1, abs=1e-3)
    assert pm_deg == pytest.approx(expected, abs=0.05)


def test_positive_feedback_is_refused():
    loop = two_pole_loop(60)
    freq = sweep(loop)
    with pytest.raises(ValueError, match="negative-feedback"):
        phase_margin(freq, -return_ratio(freq, loop))


def test_integrating_loop():
    # A loop that starts at -90 degrees, as the filter's op-amp loops do above f0
    freq = np.logspace(4, 9, 501)
    f_unity_ideal, f_pole2 = 5e6, 10e6
    t = f_unity_ideal / (1j * freq) / (1 + 1j * freq / f_pole2)
    pm_deg, f_unity_hz = phase_margin(freq, t)
    expected_unity = f_pole2 * math.sqrt((math.sqrt(1 + 4 * (f_unity_ideal / f_pole2) ** 2) - 1) / 2)
    assert f_unity_hz == pytest.approx(expected_unity, rel=1e-3)
    assert pm_deg == pytest.approx(90 - math.degrees(math.atan(expected_unity / f_pole2)), abs=0.05)
    with pytest.raises(ValueError, match="negative-feedback"):
        phase_margin(freq, -t)


def test_no_falling_crossing():
    freq = np.logspace(0, 6, 61)
    with pytest.raises(ValueError, match="never crosses"):
        phase_margin(freq, 0.5 / (1 + 1j * freq / 1e3))
    with pytest.raises(ValueError, match="never crosses"):
        phase_margin(freq, 5 / (1 + 1j * freq / 1e9))
    with pytest.raises(ValueError, match="only upward"):
        phase_margin(freq, 0.5 * (1 + 1j * freq / 1e3))


def test_garbled_input():
    loop = two_pole_loop(60)
    freq = sweep(loop)
    t = return_ratio(freq, loop)
    with pytest.raises(ValueError, match="increasing"):
        phase_margin(freq[::-1], t)
    with pytest.raises(ValueError, match="lengths differ"):
        phase_margin(freq, t[:-1])
    t[100] = complex(math.nan, 0)
    with pytest.raises(ValueError, match="non-finite"):
        phase_margin(freq, t)
    with pytest.raises(ValueError, match="non-finite"):
        tian(t, t, t, t)


# Tian formula on a probe solved by hand

def test_tian_on_resistive_loop():
    # Inverting gain a behind R_OUT, probe, then R_LOAD to ground; the return ratio is a R_LOAD / (R_OUT + R_LOAD)
    a, k = 40.0, R_OUT / R_LOAD
    d = a + 1 + k
    v1, i1 = (a + k) / d, -1 / (R_LOAD * d)
    v2, i2 = R_OUT / d, k / d
    t = tian([v1], [i1], [v2], [i2])
    assert t[0] == pytest.approx(a * DIVIDER, rel=1e-12)


# Tian probe in ngspice

DECK = """\
Tian probe on linear two-pole loops
* Single-ended loop: inverting gain, two poles, output resistance, probe, load
Ese a 0 y 0 {se_gain}
Rse1 a a1 1k
Cse1 a1 0 {se_c1}
Ese2 a2 0 a1 0 1
Rse2 a2 a3 1k
Cse2 a3 0 {se_c2}
Ese3 a4 0 a3 0 1
Rse_out a4 x {r_out}
Vprobe x y dc 0 ac 0
Iprobe 0 x dc 0 ac 0
Rse_load y 0 {r_load}
* Differential loop: differential and common-mode paths with their own poles
Edm d 0 yp yn {dm_gain}
Rdm1 d d1 1k
Cdm1 d1 0 {dm_c1}
Edm2 d2 0 d1 0 1
Rdm2 d2 d3 1k
Cdm2 d3 0 {dm_c2}
Ehalf half 0 yp 0 0.5
Ecm_in ycm half yn 0 0.5
Ecm c 0 ycm 0 {cm_gain}
Rcm1 c c1 1k
Ccm1 c1 0 {cm_c1}
Ecm2 c2 0 c1 0 1
Rcm2 c2 c3 1k
Ccm2 c3 0 {cm_c2}
Ecm3 c4 0 c3 0 1
Eoutp outp c4 d3 0 0.5
Eoutn outn c4 d3 0 -0.5
Rout_p outp xp {r_out}
Rout_n outn xn {r_out}
Vprobe_p xp yp dc 0 ac 0
Vprobe_n xn yn dc 0 ac 0
Iprobe_p 0 xp dc 0 ac 0
Iprobe_n 0 xn dc 0 ac 0
Rload_p yp 0 {r_load}
Rload_n yn 0 {r_load}
.control
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""

RUNS = [
    ("se_voltage", {"vprobe": 1}, "v(x) i(vprobe)"),
    ("se_current", {"iprobe": 1}, "v(x) i(vprobe)"),
    ("dm_voltage", {"vprobe_p": 0.5, "vprobe_n": -0.5}, "v(xp) v(xn) i(vprobe_p) i(vprobe_n)"),
    ("dm_current", {"iprobe_p": 0.5, "iprobe_n": -0.5}, "v(xp) v(xn) i(vprobe_p) i(vprobe_n)"),
    ("cm_voltage", {"vprobe_p": 0.5, "vprobe_n": 0.5}, "v(xp) v(xn) i(vprobe_p) i(vprobe_n)"),
    ("cm_current", {"iprobe_p": 0.5, "iprobe_n": 0.5}, "v(xp) v(xn) i(vprobe_p) i(vprobe_n)"),
]
SOURCES = ["vprobe", "iprobe", "vprobe_p", "vprobe_n", "iprobe_p", "iprobe_n"]


def capacitance(pole_hz):
    return repr(1 / (2 * math.pi * 1e3 * pole_hz))


def control_lines():
    lines = []
    for name, magnitudes, vectors in RUNS:
        for source in SOURCES:
            lines.append(f"alter @{source}[acmag]={magnitudes.get(source, 0)}")
        lines.append("ac dec 100 10 1g")
        lines.append(f"wrdata {name}.txt {vectors}")
    return "\n".join(lines)


def run_ngspice(folder, loops):
    netlist = DECK.format(
        se_gain=repr(-loops["se"]["t0"] / DIVIDER),
        dm_gain=repr(-loops["dm"]["t0"] / DIVIDER),
        cm_gain=repr(-loops["cm"]["t0"] / DIVIDER),
        se_c1=capacitance(loops["se"]["f1"]),
        se_c2=capacitance(loops["se"]["f2"]),
        dm_c1=capacitance(loops["dm"]["f1"]),
        dm_c2=capacitance(loops["dm"]["f2"]),
        cm_c1=capacitance(loops["cm"]["f1"]),
        cm_c2=capacitance(loops["cm"]["f2"]),
        r_out=repr(R_OUT),
        r_load=repr(R_LOAD),
        runs=control_lines(),
    )
    (folder / "tian.cir").write_text(netlist)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on PATH, so the Tian probe cannot be checked"
    result = subprocess.run(
        [ngspice, "-b", "tian.cir"], cwd=folder, capture_output=True, text=True, timeout=20
    )
    (folder / "tian.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice failed, see {folder / 'tian.log'}"
    return {name: read_wrdata(folder / f"{name}.txt") for name, _, _ in RUNS}


def check_loop(label, freq, t, loop):
    expected = return_ratio(freq, loop)
    in_band = np.abs(expected) > 1e-2
    error = np.max(np.abs(t[in_band] / expected[in_band] - 1))
    pm_deg, f_unity_hz = phase_margin(freq, t)
    print(f"{label}: largest T error {error:.2e}, PM {pm_deg:.3f} deg at {f_unity_hz / 1e3:.2f} kHz")
    assert error < 1e-5
    assert pm_deg == pytest.approx(loop["margin"], abs=0.05)
    assert f_unity_hz == pytest.approx(loop["f_unity"], rel=1e-3)


def test_tian_probe_in_ngspice(tmp_path):
    loops = {"se": two_pole_loop(60), "dm": two_pole_loop(55), "cm": two_pole_loop(45)}
    for name, margin in (("se", 60), ("dm", 55), ("cm", 45)):
        loops[name]["margin"] = margin
    runs = run_ngspice(tmp_path, loops)

    # Check single-ended probe
    freq, v1, i1 = require(runs["se_voltage"], "frequency", "v(x)", "i(vprobe)")
    v2, i2 = require(runs["se_current"], "v(x)", "i(vprobe)")
    check_loop("single-ended", freq, tian(v1, i1, v2, i2), loops["se"])

    # Check differential and common-mode probes
    for mode, combine in (("dm", differential), ("cm", common_mode)):
        quantities = []
        for run in (f"{mode}_voltage", f"{mode}_current"):
            vp, vn, ip, i_n = require(runs[run], "v(xp)", "v(xn)", "i(vprobe_p)", "i(vprobe_n)")
            quantities += [combine(vp, vn), combine(ip, i_n)]
        check_loop(mode, freq, tian(*quantities), loops[mode])
