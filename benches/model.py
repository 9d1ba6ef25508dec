"""OCAB model bench"""

import math
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import benchlib
import gain
from ocabmeas import ac, io, loop, model, steps, tones

ROOT = benchlib.ROOT
MODEL_SOURCES = (ROOT / "rtl" / "ocab_model.sv", ROOT / "benches" / "model" / "model_tones_tb.sv")
BLOCK_FREQ = 12e3
TONES_PER_DECADE = 400
TONE_SPAN = 0.09
MAP_TONES_PER_DECADE = 200
MAP_TONE_SPAN = 0.08


def block_head(corner, title):
    return "\n".join([f"* {title}",
                      f".include {corner.header}",
                      f".include {corner.netlist}",
                      *benchlib.schematic_includes(corner.netlist),
                      "vgnd vss 0 0",
                      "vsup vdd vss {vdd}",
                      "vcm vcm vss {0.32*vdd}"]) + "\n"


def bank_lines(name, code):
    bits = " ".join("vdd" if code >> bit & 1 else "vss" for bit in range(4))
    return [f"va_{name} a_{name} vcm dc 0 ac 1",
            f"vb_{name} b_{name} vcm 0",
            f"x{name} a_{name} b_{name} {bits} vdd vss ocab_capbank"]


def resistor_lines(name, drive):
    """One resistor block with one pair of its ends driven differentially, the summing nodes probed."""
    ends = {"fin": ("vcm", "vcm"), "bp": ("vcm", "vcm"), "lp": ("vcm", "vcm")}
    ends[drive] = (f"{name}_dp", f"{name}_dn")
    lines = [f"vd_{name}p {name}_dp vcm dc 0 ac 0.5", f"vd_{name}n {name}_dn vcm dc 0 ac -0.5"]
    for node in ("s1p", "s1n", "s2p", "s2n"):
        lines.append(f"vp_{name}_{node} {name}_{node} vcm 0")
    lines.append(f"x{name} {ends['fin'][0]} {ends['fin'][1]} {name}_s1p {name}_s1n {name}_s2p {name}_s2n "
                 f"{ends['bp'][0]} {ends['bp'][1]} {ends['lp'][0]} {ends['lp'][1]} vss ocab_resistors")
    return lines


def gain_lines(name, step):
    """One gain-step block on the driven ends and summing nodes of resistor block name."""
    pins = " ".join("vdd" if value else "vss" for value in benchlib.gain_params(step).values())
    return [f"x{name}_gain vdd vss {name}_dp {name}_dn {name}_s1p {name}_s1n {pins} ocab_gain"]


def passives(corner, folder, codes):
    """Bank capacitance at each code, R1 at each gain step and R2 to R4, from AC runs of the blocks at 12 kHz.

    R1 of a step is the input resistor block in parallel with a gain block set to that step,
    so the branches' switches are included. resistance[1] lists it for steps 0 to 3.
    """
    codes = sorted(set(codes))
    lines = [block_head(corner, "OCAB model passives")]
    for code in codes:
        lines += bank_lines(f"bank{code}", code)
    for step in range(benchlib.GAIN_STEPS):
        lines += resistor_lines(f"rfin{step}", "fin") + gain_lines(f"rfin{step}", step)
    for drive in ("bp", "lp"):
        lines += resistor_lines(f"r{drive}", drive)
    probes = [f"i(vb_bank{code})" for code in codes]
    inputs = [f"g1_{step}" for step in range(benchlib.GAIN_STEPS)]
    lets = [f"let g1_{step} = i(vp_rfin{step}_s1n) - i(vp_rfin{step}_s1p)" for step in range(benchlib.GAIN_STEPS)]
    lets += ["let g2 = i(vp_rbp_s1n) - i(vp_rbp_s1p)",
             "let g3 = i(vp_rlp_s1p) - i(vp_rlp_s1n)",
             "let g4 = i(vp_rbp_s2n) - i(vp_rbp_s2p)"]
    lines += [".control", f"ac lin 1 {BLOCK_FREQ:g} {BLOCK_FREQ:g}", *lets,
              f"wrdata passives.txt {' '.join(inputs)} g2 g3 g4 " + " ".join(probes), ".endc", ".end"]
    benchlib.run_ngspice(folder, "passives", "\n".join(lines) + "\n")
    data = io.read_wrdata(Path(folder) / "passives.txt")

    omega = 2 * math.pi * BLOCK_FREQ
    names = [*(f"R1 at step {step}" for step in range(benchlib.GAIN_STEPS)), "R2", "R3", "R4"]
    values = []
    for name, conductance in zip(names, io.require(data, *inputs, "g2", "g3", "g4")):
        value = float(np.real(conductance[0]))
        if value <= 0:
            raise benchlib.BenchError(f"{name} reads a conductance of {value:.4g} S")
        values.append(1 / value)
    resistance = {1: values[:benchlib.GAIN_STEPS], 2: values[-3], 3: values[-2], 4: values[-1]}
    capacitance = {}
    for code, current in zip(codes, io.require(data, *probes)):
        capacitance[code] = abs(float(np.imag(current[0]))) / omega
    return resistance, capacitance


def open_loop_lines(index, summing, output):
    """One op-amp open at AC, its DC loop closed at the summing-node level of one integrator.

    A source in series with each feedback choke lifts the inputs above the outputs by as
    much as the filter's summing nodes sit above its outputs.
    """
    name = f"ol{index}"
    shift = f"(v(xdut.{summing}p) + v(xdut.{summing}n) - v({output}p) - v({output}n)) / 2"
    return [f"x{name} vdd vss {name}p {name}n ol_vcm ol_vbp vss {name}op {name}on ocab_opamp",
            f"c{name}p {name}op vss 2.2p", f"c{name}n {name}on vss 2.2p",
            f"r{name}p {name}op ol_vcm 420k", f"r{name}n {name}on ol_vcm 420k",
            f"l{name}p {name}op {name}fn 1e9", f"l{name}n {name}on {name}fp 1e9",
            f"b{name}p {name}p {name}fp v={shift}", f"b{name}n {name}n {name}fn v={shift}",
            f"v{name}acp {name}acp vss dc 0 ac 0.5", f"v{name}acn {name}acn vss dc 0 ac -0.5",
            f"c{name}inp {name}acp {name}p 1", f"c{name}inn {name}acn {name}n 1"]


OPERATING_POINTS = {1: ("s1", "bp"), 2: ("s2", "lp")}
OPERATING_POINT_TOLERANCE = 1e-3


def check_operating_points(output):
    """Each open-loop op-amp's input and output common mode against its integrator's in the filter."""
    values = {}
    for line in output.splitlines():
        name, _, number = line.partition(" = ")
        if name.startswith("cm_"):
            values[name] = float(number)
            if not math.isfinite(values[name]):
                raise benchlib.BenchError(f"operating point printed {line.strip()}")
    for index, (summing, node) in OPERATING_POINTS.items():
        pairs = {"input": (f"cm_ol{index}_in", f"cm_{summing}"), "output": (f"cm_ol{index}_out", f"cm_{node}")}
        for side, (bench, reference) in pairs.items():
            if bench not in values or reference not in values:
                raise benchlib.BenchError(f"operating point printed no {bench} or {reference}")
            benchlib.log(f"op-amp {index} {side} common mode {values[bench]:.4f} V, in the filter {values[reference]:.4f} V")
            if abs(values[bench] - values[reference]) > OPERATING_POINT_TOLERANCE:
                raise benchlib.BenchError(f"op-amp {index} {side} common mode is "
                                          f"{1e3 * (values[bench] - values[reference]):+.1f} mV from the filter's")


def opamp(corner, folder, codes):
    """Open-loop sweeps of the op-amp at both integrators' operating points, its unity-gain
    frequency and its differential output limit.

    The trimmed filter in the same deck sets each op-amp's operating point. Its bias lines
    reach the op-amps under test through controlled sources, so their loads can't pull vcm.
    """
    params = {"vdd": corner.vdd, **benchlib.trim_params(*codes)}
    lines = [benchlib.deck_head(corner, "OCAB model op-amp", params),
             benchlib.filter_core(benchlib.NORMAL),
             f"vdrvp drvp vss {benchlib.input_cm()}", f"vdrvn drvn vss {benchlib.input_cm()}",
             "evcm ol_vcm vss xdut.vcm vss 1", "evbp ol_vbp vss xdut.vbp vss 1"]
    for index, (summing, output) in OPERATING_POINTS.items():
        lines += open_loop_lines(index, summing, output)

    # inverting gain of ten, swept through both rails
    lines += ["vsd ldp ol_vcm dc 0",
              "esn ldn ol_vcm ldp ol_vcm -1",
              "xlim vdd vss lip lin ol_vcm ol_vbp vss lop lon ocab_opamp",
              "rinp ldp lin 100k", "rinn ldn lip 100k",
              "rfbp lop lin 1meg", "rfbn lon lip 1meg",
              "clop2 lop vss 2.2p", "clon2 lon vss 2.2p"]

    prints = {"cm_s1": "(v(xdut.s1p) + v(xdut.s1n)) / 2", "cm_s2": "(v(xdut.s2p) + v(xdut.s2n)) / 2",
              "cm_bp": "(v(bpp) + v(bpn)) / 2", "cm_lp": "(v(lpp) + v(lpn)) / 2"}
    for index in OPERATING_POINTS:
        prints[f"cm_ol{index}_in"] = f"(v(ol{index}p) + v(ol{index}n)) / 2"
        prints[f"cm_ol{index}_out"] = f"(v(ol{index}op) + v(ol{index}on)) / 2"
    lines += [".control", "op",
              *[f"let {name} = {expression}" for name, expression in prints.items()],
              *[f"echo \"{name} = $&{name}\"" for name in prints],
              "destroy all",
              "ac dec 40 1 1g",
              *[f"let gain{index} = (v(ol{index}op) - v(ol{index}on)) / (v(ol{index}acp) - v(ol{index}acn))"
                for index in OPERATING_POINTS],
              "wrdata openloop.txt " + " ".join(f"gain{index}" for index in OPERATING_POINTS),
              "destroy all",
              "dc vsd -0.2 0.2 0.005",
              "let vin = 2 * v(ldp, ol_vcm)",
              "let vout = v(lop) - v(lon)",
              "wrdata limit.txt vin vout",
              ".endc", ".end"]
    output = benchlib.run_ngspice(folder, "opamp", "\n".join(lines) + "\n")
    check_operating_points(output)

    data = io.read_wrdata(Path(folder) / "openloop.txt")
    freq, *gains = io.require(data, "frequency", *(f"gain{index}" for index in OPERATING_POINTS))
    sweeps = [(freq.real, response) for response in gains]
    gbw = min(loop.phase_margin(freq.real, response).f_unity_hz for response in gains)
    data = io.read_wrdata(Path(folder) / "limit.txt")
    vin, vout = io.require(data, "vin", "vout")
    # the inverting stage puts the swept input in falling order of output
    limit = model.output_limit(vin.real, -vout.real)
    return sweeps, gbw, limit


def tone_list(f0, span, per_decade):
    steps = int(math.ceil(math.log10(1 + span) * per_decade))
    return [f0 * 10 ** (step / per_decade) for step in range(-steps, steps + 1)]


def compile_model(folder, parameters):
    """Build the tone testbench around the model with its parameters."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise benchlib.BenchError("Icarus Verilog (iverilog, vvp) is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    overrides = [f"-Pmodel_tones_tb.{name}={value:.9g}" for name, value in parameters.items()]
    command = ["iverilog", "-g2012", "-o", "model.vvp", *overrides, *map(str, MODEL_SOURCES)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise benchlib.BenchError(f"iverilog exit {result.returncode}, see {folder / 'iverilog.log'}")


def model_response(folder, parameters, span=TONE_SPAN, per_decade=TONES_PER_DECADE, step=0):
    """f0, Q and peak gain of the model at one gain step, measured from its stepped-tone response in Icarus."""
    folder = Path(folder)
    compile_model(folder, {**parameters, "GAIN_STEP": step})

    # widen and thin the tones with the expected bandwidth
    # Unequal bank codes move Q from about 5 to 18, and the bandpass measure needs
    # both half-power points inside the tones and five or more tones between them.
    q = parameters["Q"]
    span = max(span, 0.9 / q)
    per_decade = max(per_decade, 8 / math.log10(1 + 1 / q))
    freqs = tone_list(parameters["F0_HZ"], span, per_decade)
    (folder / "tones.txt").write_text("".join(f"{freq:.9g}\n" for freq in freqs))
    result = subprocess.run(["vvp", "-n", "model.vvp", "+tones=tones.txt", "+out=record.txt"],
                            cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or f"{len(freqs)} tones recorded" not in result.stdout:
        raise benchlib.BenchError(f"model run failed (exit {result.returncode}), see {folder / 'vvp.log'}")
    data = io.read_wrdata(folder / "record.txt")
    freq, response = tones.stepped_response(data, "vbp")
    return ac.bandpass(freq, response)


def blocks(corner, folder, codes, trimmed):
    resistance, capacitance = passives(corner, folder, codes)
    sweeps, gbw, limit = opamp(corner, folder, trimmed)
    gains = ", ".join(f"{20 * math.log10(abs(response[0])):.1f}" for _, response in sweeps)
    inputs = ", ".join(f"{value / 1e6:.4f}" for value in resistance[1])
    benchlib.log(f"blocks at {corner.name}: R1 {inputs} M at steps 0 to {benchlib.GAIN_STEPS - 1}, "
                 f"R2 {resistance[2] / 1e6:.4f} M, "
                 f"R3 {resistance[3] / 1e3:.1f} k, R4 {resistance[4] / 1e3:.1f} k, op-amp gain at 1 Hz {gains} dB, "
                 f"GBW {gbw / 1e6:.3f} MHz, output limit {limit:.3f} V")
    return resistance, capacitance, sweeps, limit


def parameters_at(blocks_run, code1, code2):
    resistance, capacitance, sweeps, limit = blocks_run
    return model.biquad_parameters(resistance[1], resistance[2], resistance[3], resistance[4],
                                   capacitance[code1], capacitance[code2], *sweeps, limit)


def f0_map(corner, folder, blocks_run, jobs):
    """Model f0 at every trim pair, written to f0_map.csv."""
    pairs = [(code1, code2) for code1 in range(16) for code2 in range(16)]

    def one(pair):
        parameters = parameters_at(blocks_run, *pair)
        result = model_response(Path(folder) / f"pair_{pair[0]}_{pair[1]}", parameters,
                                MAP_TONE_SPAN, MAP_TONES_PER_DECADE)
        return pair, result

    rows = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for (code1, code2), result in pool.map(one, pairs):
            rows.append(f"{code1},{code2},{result.f0:.6g},{result.q:.6g},{result.peak_db:.6g}")
            if code2 == 15:
                benchlib.log(f"map at {corner.name}: bank 1 code {code1} done")
    (Path(folder) / "f0_map.csv").write_text("code1,code2,f0_hz,q,peak_db\n" + "\n".join(rows) + "\n")


def map_jobs():
    text = os.environ.get("OCAB_MODEL_JOBS", "2")
    if not text.isdigit() or int(text) < 1:
        raise benchlib.BenchError(f"OCAB_MODEL_JOBS is not a positive count: {text!r}")
    return int(text)


def step_figures(model_peaks_db, transistor_peaks_db):
    """Peak gains of the model and the transistors at each gain step, the model's error at each
    in dB, and gain_error_db, the error of largest size with its sign."""
    for name, peaks in (("model", model_peaks_db), ("transistor", transistor_peaks_db)):
        if len(peaks) != benchlib.GAIN_STEPS:
            raise benchlib.BenchError(f"{len(peaks)} {name} peak gains, expected one for each of "
                                      f"{benchlib.GAIN_STEPS} gain steps")
    errors = [modelled - measured for modelled, measured in zip(model_peaks_db, transistor_peaks_db)]
    figures = {}
    for step, (modelled, measured, error) in enumerate(zip(model_peaks_db, transistor_peaks_db, errors)):
        figures[f"model_peak_step{step}_db"] = modelled
        figures[f"transistor_peak_step{step}_db"] = measured
        figures[f"gain_error_step{step}_db"] = error
    figures["gain_error_db"] = steps.largest(errors)
    return figures


def main():
    corner = benchlib.Corner()
    code1, code2, f0_transistors, q_transistors, _ = benchlib.trim_search(corner, corner.folder / "trim")

    # Blocks at this corner
    sweep_all = os.environ.get("OCAB_MODEL_MAP") == "1"
    codes = range(16) if sweep_all else (code1, code2)
    blocks_run = blocks(corner, corner.folder / "blocks", codes, (code1, code2))

    # Model parameters at the trimmed pair
    parameters = parameters_at(blocks_run, code1, code2)
    for index, (freq, response) in enumerate(blocks_run[2], start=1):
        inverse = model.inverse_gain(freq, response, parameters["F0_HZ"])
        benchlib.log(f"op-amp {index} at f0: |A| {1 / abs(inverse):.1f} at {-math.degrees(math.atan2(inverse.imag, inverse.real)):.1f} deg, "
                     f"1/A = {inverse.real:.5f} + j {inverse.imag:.5f}")
    benchlib.log("model parameters: " + ", ".join(f"{name} {value:.6g}" for name, value in parameters.items()))

    # Transistors and model at each gain step
    transistors = gain.sweep_steps(corner, corner.folder / "gain", (code1, code2))
    results = []
    for step, measured in enumerate(transistors):
        results.append(model_response(corner.folder / "model" / f"step{step}", parameters, step=step))
        benchlib.log(f"step {step}: model f0 {results[-1].f0:.1f} Hz, Q {results[-1].q:.3f}, "
                     f"peak {results[-1].peak_db:+.3f} dB; transistors f0 {measured.f0:.1f} Hz, "
                     f"Q {measured.q:.3f}, peak {measured.peak_db:+.3f} dB")
    result = results[0]
    benchlib.log(f"model f0 {result.f0:.1f} Hz, Q {result.q:.2f}; transistors f0 {f0_transistors:.1f} Hz, "
                 f"Q {q_transistors:.2f} at pair ({code1},{code2})")

    benchlib.report(f0_error_pct=model.error_pct(result.f0, f0_transistors),
                    q_error_pct=model.error_pct(result.q, q_transistors),
                    model_f0_khz=result.f0 / 1e3, transistor_f0_khz=f0_transistors / 1e3,
                    model_q=result.q, transistor_q=q_transistors,
                    **step_figures([row.peak_db for row in results], [row.peak_db for row in transistors]))

    # Every pair, for the datasheet's map
    if sweep_all:
        f0_map(corner, corner.folder / "map", blocks_run, map_jobs())


if __name__ == "__main__":
    benchlib.run("model", main)
