"""OCAB resistor array bench"""

import benchlib
from ocabmeas import io, strings

PORTS = ("finp", "finn", "s1p", "s1n", "s2p", "s2n", "bpp", "bpn", "lpp", "lpn")
STEP = 0.01
FREQUENCY = 12e3

# Driven ends of each case and the sign of their step
CASES = {
    "r2": {"bpp": 1, "bpn": -1},
    "r3": {"lpn": 1, "lpp": -1},
}


def deck(corner, case, vcm):
    drives = CASES[case]
    lines = [f"* OCAB resistor array, {case} driven",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    for port in PORTS:
        sign = drives.get(port, 0)
        lines.append(f"v{port} {port} 0 dc {vcm + sign * STEP:.6g} ac {sign}")
    lines += ["xres " + " ".join(PORTS) + " 0 ocab_resistors",
              ".control",
              "op",
              f"let {case}_s1n = i(vs1n)",
              f"let {case}_s1p = i(vs1p)",
              f"print {case}_s1n {case}_s1p",
              f"ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}",
              "let ys1n = i(vs1n)",
              "let ys1p = i(vs1p)",
              f"wrdata {case}_ac.txt ys1n ys1p",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def main():
    corner = benchlib.Corner()
    vcm = 0.32 * corner.vdd
    folder = corner.folder / "resistors"

    # DC step and 12 kHz response of each case, the summing ends held at vcm
    dc, ac = {}, {}
    for case in CASES:
        benchlib.log(f"{case} driven at {corner.name}, {STEP * 1e3:.0f} mV steps about {vcm:.3f} V")
        output = benchlib.run_ngspice(folder, case, deck(corner, case, vcm))
        s1n, s1p = strings.printed(output, f"{case}_s1n", f"{case}_s1p")
        data = io.read_wrdata(folder / f"{case}_ac.txt")
        y_s1n, y_s1p = (vector[0] for vector in io.require(data, "ys1n", "ys1p"))
        dc[case] = (strings.admittance(s1n, STEP), strings.admittance(s1p, -STEP))
        ac[case] = (strings.admittance(y_s1n, 1), strings.admittance(y_s1p, -1))

    # Each half, then the worse of the two
    halves = []
    for index, name in enumerate(("P", "N")):
        result = strings.half(name, dc["r2"][index], dc["r3"][index], ac["r2"][index], ac["r3"][index])
        benchlib.log(f"half {name}: R2/R3 {result.ratio:.5f} ({result.error_pct:.3f}% from "
                     f"{strings.DESIGN_R2_R3}), phase {result.phase_deg:+.4f} deg at {FREQUENCY / 1e3:.0f} kHz")
        halves.append(result)
    ratio, phase = strings.worst(halves)
    benchlib.report(r2_r3=ratio.ratio, r2_r3_error_pct=ratio.error_pct, r2_r3_phase_deg=phase.phase_deg)


if __name__ == "__main__":
    benchlib.run("resistors", main)
