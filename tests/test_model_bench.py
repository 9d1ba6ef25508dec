"""Model bench operating-point check tests"""

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import benchlib  # noqa: E402
import model as model_bench  # noqa: E402

FILTER = {"cm_s1": 0.4153, "cm_s2": 0.3987, "cm_bp": 0.3987, "cm_lp": 0.3986}


def printed(**changes):
    values = dict(FILTER, cm_ol1_in=0.4153, cm_ol1_out=0.3987, cm_ol2_in=0.3987, cm_ol2_out=0.3986)
    values.update(changes)
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"{name} = {value!r}" for name, value in values.items() if value is not None]
    return "\n".join(lines) + "\n"


def test_matching_operating_points_pass():
    model_bench.check_operating_points(printed(cm_ol1_in=0.4153 + 0.0009, cm_ol2_out=0.3986 - 0.0009))


@pytest.mark.parametrize("name, value", [("cm_ol1_in", 0.4153 + 0.002), ("cm_ol1_out", 0.3987 - 0.002),
                                         ("cm_ol2_in", 0.3987 - 0.002), ("cm_ol2_out", 0.3986 + 0.002)])
def test_each_common_mode_off_by_2_mv_fails(name, value):
    with pytest.raises(benchlib.BenchError, match="mV from the filter's"):
        model_bench.check_operating_points(printed(**{name: value}))


def test_filter_level_moved_fails_too():
    with pytest.raises(benchlib.BenchError, match="op-amp 1 input"):
        model_bench.check_operating_points(printed(cm_s1=0.3987))


def test_missing_or_garbled_line_fails():
    with pytest.raises(benchlib.BenchError, match="printed no cm_ol2_out"):
        model_bench.check_operating_points(printed(cm_ol2_out=None))
    with pytest.raises(ValueError):
        model_bench.check_operating_points(printed().replace("cm_lp = 0.3986", "cm_lp = nan?"))
    with pytest.raises(benchlib.BenchError, match="printed cm_lp = nan"):
        model_bench.check_operating_points(printed().replace("cm_lp = 0.3986", "cm_lp = nan"))


# Gain blocks in the passives run

PORTS_GAIN = ("vdd", "vss", "finp", "finn", "s1p", "s1n", "gain0", "gain1")


def test_gain_lines_set_the_pins_for_each_step():
    for step, pins in enumerate((("vss", "vss"), ("vdd", "vss"), ("vss", "vdd"), ("vdd", "vdd"))):
        fields = model_bench.gain_lines("rfin", step)[0].split()
        nets = dict(zip(PORTS_GAIN, fields[1:-1]))
        assert fields[-1] == "ocab_gain"
        assert (nets["gain0"], nets["gain1"]) == pins


def test_gain_block_shares_the_input_block_nodes():
    resistors = model_bench.resistor_lines("rfin2", "fin")[-1].split()
    gain = dict(zip(PORTS_GAIN, model_bench.gain_lines("rfin2", 2)[0].split()[1:-1]))
    assert [gain[port] for port in ("finp", "finn", "s1p", "s1n")] == resistors[1:5]
    assert resistors[1:3] == ["rfin2_dp", "rfin2_dn"]


def test_gain_lines_refuse_a_fifth_step():
    with pytest.raises(benchlib.BenchError, match="gain step 4"):
        model_bench.gain_lines("rfin", 4)


def fake_passives(tmp_path, monkeypatch, conductances):
    """Run passives() against a recorded wrdata file, returning its result and the deck it wrote."""
    decks = []

    def run_ngspice(folder, name, text):
        decks.append(text)
        names = [*conductances, "i(vb_bank3)", "i(vb_bank4)"]
        values = [*conductances.values(), 1.1e-6j, 1.2e-6j]
        header = "frequency " + " ".join(f"{vector} {vector}" for vector in names)
        row = "1.2e4 " + " ".join(f"{value.real:.10e} {value.imag:.10e}" for value in map(complex, values))
        (Path(folder) / "passives.txt").write_text(header + "\n" + row + "\n")
        return ""

    monkeypatch.setattr(benchlib, "run_ngspice", run_ngspice)
    monkeypatch.setattr(benchlib, "schematic_includes", lambda netlist: [])
    corner = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "netlist.spice")
    return model_bench.passives(corner, tmp_path, (4, 3)), decks[0]


CONDUCTANCES = {"g1_0": 1.13e-7, "g1_1": 2.26e-7, "g1_2": 4.52e-7, "g1_3": 9.04e-7,
                "g2": 1.19e-7, "g3": 1.13e-6, "g4": 1.13e-6}


def test_passives_reads_r1_at_each_step(tmp_path, monkeypatch):
    (resistance, capacitance), deck = fake_passives(tmp_path, monkeypatch, CONDUCTANCES)
    print(resistance)
    assert resistance[1] == pytest.approx([1 / CONDUCTANCES[f"g1_{step}"] for step in range(4)])
    assert (resistance[2], resistance[3], resistance[4]) == pytest.approx((1 / 1.19e-7, 1 / 1.13e-6, 1 / 1.13e-6))
    assert capacitance[3] == pytest.approx(1.1e-6 / (2 * math.pi * 12e3))

    # one input block and one gain block at each step, each step probed on its own nodes
    lines = deck.splitlines()
    for step in range(4):
        assert sum(line.startswith(f"xrfin{step} ") for line in lines) == 1
        assert sum(line.startswith(f"xrfin{step}_gain ") for line in lines) == 1
        assert f"let g1_{step} = i(vp_rfin{step}_s1n) - i(vp_rfin{step}_s1p)" in lines


def test_passives_refuses_a_step_without_conductance(tmp_path, monkeypatch):
    with pytest.raises(benchlib.BenchError, match="R1 at step 2 reads"):
        fake_passives(tmp_path, monkeypatch, {**CONDUCTANCES, "g1_2": -1e-9})
    with pytest.raises(ValueError, match="missing vector"):
        fake_passives(tmp_path, monkeypatch, {name: value for name, value in CONDUCTANCES.items() if name != "g1_3"})


# Gain-step figures

def test_step_figures_keep_the_sign_of_the_largest_error():
    figures = model_bench.step_figures([-0.35, 5.66, 11.66, 17.64], [-0.28, 5.73, 11.71, 17.74])
    print(figures)
    assert figures["gain_error_step0_db"] == pytest.approx(-0.07)
    assert figures["gain_error_step3_db"] == pytest.approx(-0.10)
    assert figures["gain_error_db"] == pytest.approx(-0.10)
    assert figures["model_peak_step1_db"] == 5.66
    assert figures["transistor_peak_step2_db"] == 11.71
    assert model_bench.step_figures([0.0, 6.3, 12.0, 18.0], [0.0, 6.0, 12.1, 18.0])["gain_error_db"] == pytest.approx(0.3)


def test_step_figures_swapped_arguments_flip_the_sign():
    model_peaks, transistor_peaks = [-0.35, 5.66, 11.66, 17.64], [-0.28, 5.73, 11.71, 17.74]
    right = model_bench.step_figures(model_peaks, transistor_peaks)["gain_error_db"]
    wrong = model_bench.step_figures(transistor_peaks, model_peaks)["gain_error_db"]
    assert wrong == pytest.approx(-right)


def test_step_figures_garbled_fail():
    with pytest.raises(benchlib.BenchError, match="3 model peak gains"):
        model_bench.step_figures([0.0, 6.0, 12.0], [0.0, 6.0, 12.0, 18.0])
    with pytest.raises(benchlib.BenchError, match="5 transistor peak gains"):
        model_bench.step_figures([0.0, 6.0, 12.0, 18.0], [0.0, 6.0, 12.0, 18.0, 24.0])
    with pytest.raises(ValueError, match="non-finite"):
        model_bench.step_figures([0.0, math.nan, 12.0, 18.0], [0.0, 6.0, 12.0, 18.0])
