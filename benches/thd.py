"""OCAB THD bench"""

import benchlib
from ocabmeas import spectrum

SETTLE = 2e-3
PERIODS = 10
AMPLITUDE = 0.125  # each side, so 0.5 Vpp differential
SETTLE_LIMIT_PCT = 0.1


def main():
    corner = benchlib.Corner()
    code1, code2, f0, _, _ = benchlib.trim_search(corner, corner.folder / "trim")

    # Run two windows past the settling time
    window = PERIODS / f0
    offset = benchlib.input_cm()
    stimulus = [*benchlib.idle_port(corner.vdd),
                benchlib.tone("vdrvp", "drvp", offset, AMPLITUDE, f0),
                benchlib.tone("vdrvn", "drvn", offset, -AMPLITUDE, f0)]
    t, vbp = benchlib.bandpass_transient(corner, "thd", (code1, code2), stimulus, SETTLE + 2 * window,
                                         1 / (f0 * 256))

    # Check that the record is steady before reading its harmonics
    settle = spectrum.settle_pct(t, vbp, [f0], window)
    benchlib.report(thd_settle_pct=settle)
    thd = spectrum.thd_db(t, vbp, f0, PERIODS)
    amplitude = abs(spectrum.tone_phasor(t, vbp, f0, PERIODS))
    benchlib.log(f"bandpass {2 * amplitude:.3f} Vpp differential at {f0:.1f} Hz, fundamental moved "
                 f"{settle:+.3f}% over the last window, THD {thd:.1f} dB")
    benchlib.require_steady(settle, SETTLE_LIMIT_PCT, "the fundamental")
    benchlib.report(thd_db=thd)


if __name__ == "__main__":
    benchlib.run("thd", main)
