"""OCAB THD bench"""

import benchlib
from ocabmeas import spectrum

SETTLE = 2e-3
PERIODS = 10
AMPLITUDE = 0.125  # each side, so 0.5 Vpp differential


def main():
    corner = benchlib.Corner()
    code1, code2, f0, _, _ = benchlib.trim_search(corner, corner.folder / "trim")
    stop = SETTLE + PERIODS / f0
    offset = benchlib.input_cm()
    stimulus = [*benchlib.idle_port(corner.vdd),
                benchlib.tone("vdrvp", "drvp", offset, AMPLITUDE, f0),
                benchlib.tone("vdrvn", "drvn", offset, -AMPLITUDE, f0)]
    t, vbp = benchlib.bandpass_transient(corner, "thd", (code1, code2), stimulus, stop, 1 / (f0 * 256))
    thd = spectrum.thd_db(t, vbp, f0, PERIODS)
    amplitude = abs(spectrum.tone_phasor(t, vbp, f0, PERIODS))
    benchlib.log(f"bandpass {2 * amplitude:.3f} Vpp differential at {f0:.1f} Hz, THD {thd:.1f} dB")
    benchlib.report(thd_db=thd)


if __name__ == "__main__":
    benchlib.run("thd", main)
