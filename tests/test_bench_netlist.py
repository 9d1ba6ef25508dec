"""Bench netlist reading tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import benchlib  # noqa: E402
import loop  # noqa: E402
import startup  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "netlists"


# Output PMOS fingers by their gate

def test_fingers_found_by_battery_node():
    fingers = startup.output_fingers(CASES / "opamp_extracted.spice")
    assert fingers == {"ya": ["x17", "x79"], "yb": ["x27", "x65"]}


def test_finger_currents_are_summed_as_magnitudes():
    text = startup.pmos_current("xdut", "xop1", ["x17", "x79"])
    assert text == ("abs(@n.xdut.xop1.x17.nsg13_lv_pmos[ids]) + abs(@n.xdut.xop1.x79.nsg13_lv_pmos[ids])")


def test_one_sided_output_stage_fails():
    with pytest.raises(benchlib.BenchError):
        startup.output_fingers(CASES / "opamp_one_side.spice")


def test_missing_netlist_fails():
    with pytest.raises(FileNotFoundError):
        startup.output_fingers(CASES / "no_such_netlist.spice")


# CMFB probe split

def test_probe_moves_cmfb_side_only():
    text = loop.cm_probe_opamp(CASES / "opamp_extracted.spice")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line and line[0] in "XC"}
    assert lines["X3"][1:5] == ["vss", "cmc", "xa", "vss"]
    assert lines["X7"][1:5] == ["xb", "cmc", "vss", "vss"]
    assert lines["X9"][1:4] == ["cmcx", "cmcx", "vss"]
    assert lines["X12"][1] == "cmcx"
    assert lines["C0"][1] == "cmcx"
    assert text.splitlines()[0].startswith(".subckt ocab_opamp_cmprobe cmcx cmc vdd vss")


def test_probe_needs_both_loads():
    with pytest.raises(benchlib.BenchError):
        loop.cm_probe_opamp(CASES / "opamp_one_load.spice")


def test_probe_keeps_every_load_finger():
    text = loop.cm_probe_opamp(CASES / "opamp_load_fingers.spice")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line and line[0] == "X"}
    for name in ("X1", "X2", "X3", "X4"):
        assert lines[name][2] == "cmc"
    assert lines["X5"][1:3] == ["cmcx", "cmcx"]


def test_probe_needs_as_many_fingers_on_each_side():
    with pytest.raises(benchlib.BenchError):
        loop.cm_probe_opamp(CASES / "opamp_uneven_loads.spice")


# Reset switch split

def test_reset_probe_moves_output_ends_only():
    text = loop.reset_probe_opamp(CASES / "opamp_reset.spice")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line and line[0] in "XC"}
    assert lines["X18"][1:5] == ["routn", "init", "inp", "vss"]
    assert lines["X37"][1:5] == ["inn", "init", "routp", "vss"]
    assert lines["X40"][1] == "outp"
    assert lines["X41"][1:3] == ["outn", "xb"]
    assert lines["C0"][1] == "outp"
    assert text.splitlines()[0].startswith(".subckt ocab_opamp_rprobe routp routn vdd vss")


def test_reset_probe_needs_both_switches():
    with pytest.raises(benchlib.BenchError):
        loop.reset_probe_opamp(CASES / "opamp_reset_one_side.spice")


def test_reset_probe_needs_as_many_fingers_on_each_side():
    with pytest.raises(benchlib.BenchError):
        loop.reset_probe_opamp(CASES / "opamp_reset_uneven.spice")


def test_reset_probe_refuses_an_opamp_without_switches():
    with pytest.raises(benchlib.BenchError):
        loop.reset_probe_opamp(CASES / "opamp_extracted.spice")


def test_reset_probe_reconnects_the_filter_instance():
    text = loop.probed_filter(1, "dm", "", reset=True)
    assert "xop1 bpp bpn vdd vss s1p s1n vcm vbp opamp_init prbx_p prbx_n ocab_opamp_rprobe" in text
    assert "xop2 vdd vss s2p s2n vcm vbp opamp_init lpp lpn ocab_opamp\n" in text


def test_device_nodes_by_kind():
    assert list(benchlib.device_nodes("C1 a b 1f".split())) == [1, 2]
    assert list(benchlib.device_nodes("X1 d g s b sg13_lv_nmos w=1u l=1u".split())) == [1, 2, 3, 4]
    assert list(benchlib.device_nodes("X1 a b c ocab_cmfb".split())) == [1, 2, 3]


def test_gain_nodesets_follow_each_hierarchy():
    core = benchlib.filter_core(benchlib.NORMAL)
    chip = benchlib.chip_instance()
    for arm in benchlib.GAIN_ARMS:
        assert f".nodeset v(xdut.xgain.{arm})=0.6" in core
        assert f".nodeset v(xdut.xcore.xgain.{arm})=0.6" in chip
    assert "xdut.xgain" not in chip


def test_gain_nodesets_follow_the_input_level(monkeypatch):
    monkeypatch.setenv("OCAB_INPUT_CM", "0.45")
    assert benchlib.gain_nodesets("xdut")[0] == ".nodeset v(xdut.xgain.arm_ap)=0.45"


def test_gain_step_refuses_an_unknown_step(monkeypatch):
    monkeypatch.setenv("OCAB_GAIN_STEP", "4")
    with pytest.raises(benchlib.BenchError):
        benchlib.gain_step()
    monkeypatch.setenv("OCAB_GAIN_STEP", "2")
    assert benchlib.gain_params(benchlib.gain_step()) == {"gain_b0": 0, "gain_b1": 1}
