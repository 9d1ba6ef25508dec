"""OCAB model bench"""

import math
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import benchlib
from ocabmeas import ac, io, loop, model, tones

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


def passives(corner, folder, codes):
    """Bank capacitance at each code and R1 to R4, from AC runs of the blocks at 12 kHz."""
    codes = sorted(set(codes))
    lines = [block_head(corner, "OCAB model passives")]
    for code in codes:
        lines += bank_lines(f"bank{code}", code)
    for drive in ("fin", "bp", "lp"):
        lines += resistor_lines(f"r{drive}", drive)
    probes = [f"i(vb_bank{code})" for code in codes]
    lets = ["let g1 = i(vp_rfin_s1n) - i(vp_rfin_s1p)",
            "let g2 = i(vp_rbp_s1n) - i(vp_rbp_s1p)",
            "let g3 = i(vp_rlp_s1p) - i(vp_rlp_s1n)",
            "let g4 = i(vp_rbp_s2n) - i(vp_rbp_s2p)"]
    lines += [".control", f"ac lin 1 {BLOCK_FREQ:g} {BLOCK_FREQ:g}", *lets,
              "wrdata passives.txt g1 g2 g3 g4 " + " ".join(probes), ".endc", ".end"]
    benchlib.run_ngspice(folder, "passives", "\n".join(lines) + "\n")
    data = io.read_wrdata(Path(folder) / "passives.txt")

    omega = 2 * math.pi * BLOCK_FREQ
    resistance = {}
    for index, conductance in enumerate(io.require(data, "g1", "g2", "g3", "g4"), start=1):
        value = float(np.real(conductance[0]))
        if value <= 0:
            raise benchlib.BenchError(f"R{index} reads a conductance of {value:.4g} S")
        resistance[index] = 1 / value
    capacitance = {}
    for code, current in zip(codes, io.require(data, *probes)):
        capacitance[code] = abs(float(np.imag(current[0]))) / omega
    return resistance, capacitance


def opamp(corner, folder):
    """Open-loop gain, unity-gain frequency and differential output limit of the op-amp."""
    lines = [block_head(corner, "OCAB model op-amp"),
             "ibias vdd ibias 5u",
             "xbias vdd vss ibias vbn vbp vcmb vss opamp_init ocab_bias",
             ".nodeset v(ibias)=0.4 v(vbn)=0.4 v(vbp)=0.6",
             # open loop, closed at DC only and loaded as in the filter
             "xol vdd vss olp oln vcmb vbp opamp_init olop olon ocab_opamp",
             "clop olop vss 2.2p", "clon olon vss 2.2p",
             "rlop olop vcmb 420k", "rlon olon vcmb 420k",
             "lfbp olop oln 1e9", "lfbn olon olp 1e9",
             "vacp acp vss dc 0 ac 0.5", "vacn acn vss dc 0 ac -0.5",
             "cinp acp olp 1", "cinn acn oln 1",
             # inverting gain of ten, swept through both rails
             "ecm cmx vss vcmb vss 1",
             "vsd ldp cmx dc 0",
             "esn ldn cmx ldp cmx -1",
             "xlim vdd vss lip lin vcmb vbp opamp_init lop lon ocab_opamp",
             "rinp ldp lin 100k", "rinn ldn lip 100k",
             "rfbp lop lin 1meg", "rfbn lon lip 1meg",
             "clop2 lop vss 2.2p", "clon2 lon vss 2.2p",
             ".control",
             "ac dec 40 1 1g",
             "let gain = (v(olop) - v(olon)) / (v(acp) - v(acn))",
             "wrdata openloop.txt gain",
             "destroy all",
             "dc vsd -0.2 0.2 0.005",
             "let vin = 2 * v(ldp, cmx)",
             "let vout = v(lop) - v(lon)",
             "wrdata limit.txt vin vout",
             ".endc", ".end"]
    benchlib.run_ngspice(folder, "opamp", "\n".join(lines) + "\n")
    data = io.read_wrdata(Path(folder) / "openloop.txt")
    freq, gain = io.require(data, "frequency", "gain")
    margin = loop.phase_margin(freq.real, gain)
    dc_gain = float(abs(gain[0]))
    data = io.read_wrdata(Path(folder) / "limit.txt")
    vin, vout = io.require(data, "vin", "vout")
    # the inverting stage puts the swept input in falling order of output
    limit = model.output_limit(vin.real, -vout.real)
    return dc_gain, margin.f_unity_hz, limit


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


def model_response(folder, parameters, span=TONE_SPAN, per_decade=TONES_PER_DECADE):
    """f0, Q and peak gain of the model, measured from its stepped-tone response in Icarus."""
    folder = Path(folder)
    compile_model(folder, parameters)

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
    freq, gain = tones.stepped_response(data, "vbp")
    return ac.bandpass(freq, gain)


def blocks(corner, folder, codes):
    resistance, capacitance = passives(corner, folder, codes)
    gain, gbw, limit = opamp(corner, folder)
    benchlib.log(f"blocks at {corner.name}: R1 {resistance[1] / 1e6:.4f} M, R2 {resistance[2] / 1e6:.4f} M, "
                 f"R3 {resistance[3] / 1e3:.1f} k, R4 {resistance[4] / 1e3:.1f} k, op-amp gain {20 * math.log10(gain):.1f} dB, "
                 f"GBW {gbw / 1e6:.3f} MHz, output limit {limit:.3f} V")
    return resistance, capacitance, gain, gbw, limit


def parameters_at(blocks_run, code1, code2):
    resistance, capacitance, gain, gbw, limit = blocks_run
    return model.biquad_parameters(resistance[1], resistance[2], resistance[3], resistance[4],
                                   capacitance[code1], capacitance[code2], gain, gbw, limit)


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


def main():
    corner = benchlib.Corner()
    code1, code2, f0_transistors, q_transistors, _ = benchlib.trim_search(corner, corner.folder / "trim")

    # Blocks at this corner
    sweep_all = os.environ.get("OCAB_MODEL_MAP") == "1"
    codes = range(16) if sweep_all else (code1, code2)
    blocks_run = blocks(corner, corner.folder / "blocks", codes)

    # Model at the trimmed pair
    parameters = parameters_at(blocks_run, code1, code2)
    benchlib.log("model parameters: " + ", ".join(f"{name} {value:.6g}" for name, value in parameters.items()))
    response = model_response(corner.folder / "model", parameters)
    benchlib.log(f"model f0 {response.f0:.1f} Hz, Q {response.q:.2f}; transistors f0 {f0_transistors:.1f} Hz, "
                 f"Q {q_transistors:.2f} at pair ({code1},{code2})")

    benchlib.report(f0_error_pct=model.error_pct(response.f0, f0_transistors),
                    q_error_pct=model.error_pct(response.q, q_transistors),
                    model_f0_khz=response.f0 / 1e3, transistor_f0_khz=f0_transistors / 1e3,
                    model_q=response.q, transistor_q=q_transistors)

    # Every pair, for the datasheet's map
    if sweep_all:
        f0_map(corner, corner.folder / "map", blocks_run, map_jobs())


if __name__ == "__main__":
    benchlib.run("model", main)
