"""OCAB supply rejection bench"""
from pathlib import Path

import benchlib
from ocabmeas import ac, io

POINTS = 21
SPAN = 0.05


def main():
    corner = benchlib.Corner()
    code1, code2, f0, _, _ = benchlib.trim_search(corner, corner.folder / "trim")

    # tone on vdd through the supply source, inputs quiet
    params = {"vdd": corner.vdd, **benchlib.trim_params(code1, code2)}
    deck = [benchlib.deck_head(corner, "OCAB supply rejection", params, "vsup vdd 0 dc {vdd} ac 1"),
            benchlib.filter_core(benchlib.NORMAL),
            f"vdrvp drvp vss dc {benchlib.input_cm()}",
            f"vdrvn drvn vss dc {benchlib.input_cm()}",
            ".control",
            f"ac lin {POINTS} {f0 * (1 - SPAN):.6g} {f0 * (1 + SPAN):.6g}",
            "let supply = v(vdd)",
            "let hbp = v(bpp) - v(bpn)",
            "wrdata psrr.txt supply hbp",
            ".endc", ".end"]
    folder = corner.folder / "psrr"
    benchlib.run_ngspice(folder, "psrr", "\n".join(deck) + "\n")

    # rejection at the trimmed f0
    freq, supply, hbp = io.require(io.read_wrdata(Path(folder) / "psrr.txt"), "frequency", "supply", "hbp")
    rejection = ac.rejection_db(freq.real, supply, hbp, f0)
    benchlib.log(f"supply tone at {f0:.1f} Hz, pair ({code1},{code2}): bandpass output {rejection:.1f} dB below it")
    benchlib.report(psrr_db=rejection, f0_khz=f0 / 1e3)


if __name__ == "__main__":
    benchlib.run("psrr", main)
