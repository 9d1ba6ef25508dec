"""OCAB output noise bench"""

from pathlib import Path

import benchlib
from ocabmeas import io, noise

BAND = (10e3, 14e3)


def main():
    corner = benchlib.Corner()
    code1, code2, _, _, peak_db = benchlib.trim_search(corner, corner.folder / "trim")

    # run .noise at the searched pair
    # KLU breaks .noise, so the deck asks for Sparse and the log must show it in use.
    params = {"vdd": corner.vdd, **benchlib.trim_params(code1, code2)}
    deck = [benchlib.deck_head(corner, "OCAB output noise", params),
            benchlib.filter_core(benchlib.NORMAL),
            f"vdrvp drvp vss dc {benchlib.input_cm()} ac 0.5",
            f"vdrvn drvn vss dc {benchlib.input_cm()} ac -0.5",
            ".option sparse",
            ".control",
            "noise v(bpp,bpn) vdrvp dec 400 5k 30k",
            "setplot noise1",
            "wrdata noise.txt onoise_spectrum",
            ".endc", ".end"]
    folder = corner.folder / "noise"
    output = benchlib.run_ngspice(folder, "noise", "\n".join(deck) + "\n")
    if "Using SPARSE" not in output:
        raise benchlib.BenchError(f"the noise run did not report the Sparse solver (see {folder / 'noise.log'})")

    # integrate the differential output density over the band
    data = io.read_wrdata(Path(folder) / "noise.txt")
    freq, density = io.require(data, "frequency", "onoise_spectrum")
    vn = noise.integrate_uvrms(freq.real, density.real, *BAND)

    # refer it to the input through the trimmed pair's peak gain
    vn_in = vn / 10 ** (peak_db / 20)
    benchlib.log(f"output noise at pair ({code1},{code2}), gain step {benchlib.gain_step()}, "
                 f"{BAND[0] / 1e3:g} to {BAND[1] / 1e3:g} kHz: {vn:.2f} uV rms, peak gain {peak_db:+.2f} dB, "
                 f"{vn_in:.2f} uV rms at the input")
    benchlib.report(vn_uvrms=vn, vn_in_uvrms=vn_in, noise_peak_db=peak_db)


if __name__ == "__main__":
    benchlib.run("noise", main)
