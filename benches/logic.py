"""OCAB logic bench"""

import os
import shutil
import subprocess
from pathlib import Path

import benchlib
from ocabmeas import io

ROOT = benchlib.ROOT
REGISTER = ROOT / "rtl" / "ocab_testreg.sv"
MODEL = ROOT / "rtl" / "ocab_model.sv"
LOGIC_TB = ROOT / "benches" / "logic" / "ocab_logic_tb.sv"
RESET_TB = ROOT / "benches" / "logic" / "ocab_reset_tb.sv"
HOLD_TB = ROOT / "benches" / "logic" / "ocab_hold_tb.sv"
SYNTH = ROOT / "build" / "synth" / "ocab_testreg.json"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def run(folder, name, command):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise benchlib.BenchError(f"{name}: {command[0]} exit {result.returncode}, see {folder / name}.log")
    return result.stdout


def gate_netlist(folder):
    """The synthesised register as Verilog, with kit cells modelled from their Liberty functions."""
    if not SYNTH.is_file():
        raise benchlib.BenchError(f"missing {SYNTH} (run make netlists)")
    if SYNTH.stat().st_mtime < REGISTER.stat().st_mtime:
        raise benchlib.BenchError(f"{SYNTH} is older than {REGISTER} (run make netlists)")
    liberty = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY
    if not liberty.is_file():
        raise benchlib.BenchError(f"missing {liberty}")

    # The kit's own Verilog cells use specify forms that Icarus rejects, so the
    # cells are written from Liberty; the clock gates have no function and are unused.
    run(folder, "yosys_cells", ["yosys", "-q", "-p", f"read_liberty -ignore_miss_func {liberty}; write_verilog -noattr cells.v"])
    run(folder, "yosys_netlist", ["yosys", "-q", "-p", f"read_json {SYNTH}; write_verilog -noattr register.v"])
    return [folder / "register.v", folder / "cells.v"]


def simulate(folder, name, sources, *counts):
    run(folder, f"{name}_compile", ["iverilog", "-g2012", "-o", f"{name}.vvp", *map(str, sources)])
    output = run(folder, name, ["vvp", "-n", f"{name}.vvp"])
    if "$finish called" not in (folder / f"{name}.log").read_text():
        raise benchlib.BenchError(f"{name}: the testbench did not finish, see {folder / name}.log")
    values = io.counts(output, *counts)
    benchlib.log(f"{name}: " + ", ".join(f"{count} {value}" for count, value in zip(counts, values)))
    return values


def main():
    for tool in ("iverilog", "vvp", "yosys"):
        if shutil.which(tool) is None:
            raise benchlib.BenchError(f"{tool} is not installed")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    gates = gate_netlist(folder)

    # Register and model, as RTL and as synthesised cells
    failures = 0
    for name, register in (("logic_rtl", [REGISTER]), ("logic_gates", gates)):
        failures += simulate(folder, name, [*register, MODEL, LOGIC_TB], "failures")[0]

    # Init hold through the model, from rst_n, the bias and power-down
    for name, register in (("hold_rtl", [REGISTER]), ("hold_gates", gates)):
        failures += simulate(folder, name, [*register, MODEL, HOLD_TB], "failures")[0]

    # Reset with every input unknown
    unknowns = 0
    for name, register in (("reset_rtl", [REGISTER]), ("reset_gates", gates)):
        reset_failures, reset_unknowns = simulate(folder, name, [*register, RESET_TB], "failures", "reset_unknowns")
        failures += reset_failures
        unknowns += reset_unknowns

    benchlib.report(failures=failures, reset_unknowns=unknowns)


if __name__ == "__main__":
    benchlib.run("logic", main)
