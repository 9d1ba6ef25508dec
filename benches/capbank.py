"""OCAB capacitor bank bench"""
from pathlib import Path

import benchlib
from ocabmeas import capbank, io

# The bank is read at the filter's centre frequency, where it integrates. Its switches
# are under 100 kOhm per unit, so the series resistance moves the reading by (wRC)^2, under 1e-4.
FREQ = 12e3


def main():
    corner = benchlib.Corner()
    vcm = 0.32 * corner.vdd

    # every code on its own bank, plate a driven, each b held at the loop common mode
    lines = ["* OCAB capacitor bank steps",
             f".include {corner.header}",
             f".include {corner.netlist}",
             f"vsup vdd 0 {corner.vdd}",
             f"va a 0 dc {vcm:.6g} ac 1"]
    for code in range(capbank.CODES):
        bits = " ".join("vdd" if code >> bit & 1 else "0" for bit in range(4))
        lines += [f"vb{code} b{code} 0 dc {vcm:.6g}", f"xbank{code} a b{code} {bits} vdd 0 ocab_capbank"]
    lines += [".control",
              f"ac lin 1 {FREQ:g} {FREQ:g}",
              "let drive = v(a)",
              *[f"let i_code{code} = i(vb{code})" for code in range(capbank.CODES)],
              "wrdata capbank.txt drive " + " ".join(f"i_code{code}" for code in range(capbank.CODES)),
              ".endc", ".end"]
    folder = corner.folder / "capbank"
    benchlib.log(f"capbank: {capbank.CODES} codes at {FREQ / 1e3:g} kHz, plates at {vcm:.3f} V")
    benchlib.run_ngspice(folder, "capbank", "\n".join(lines) + "\n")

    # capacitance of each code, then each step against the mean
    data = io.read_wrdata(Path(folder) / "capbank.txt")
    freq, drive = io.require(data, "frequency", "drive")
    values = [capbank.capacitance(current, drive, freq[0].real)[0] for current in capbank.codes(data)]
    errors = capbank.dnl(values)
    for code, value in enumerate(values):
        step = f", step {errors[code - 1]:+.4f} Cu from the mean" if code else ""
        benchlib.log(f"code {code:2d}: {value * 1e12:.4f} pF{step}")
    index, value = capbank.worst(errors)
    mean = (values[-1] - values[0]) / (capbank.CODES - 1)
    benchlib.log(f"worst step {index} to {index + 1}: {value:+.4f} Cu, mean step {mean * 1e12:.4f} pF")
    benchlib.report(dnl_lsb=value, c0_pf=values[0] * 1e12, cu_pf=mean * 1e12)


if __name__ == "__main__":
    benchlib.run("capbank", main)
