"""OCAB THD bench"""

import benchlib
from ocabmeas import spectrum

SETTLE = 2e-3
PERIODS = 10
AMPLITUDE = 0.125  # each side, so 0.5 Vpp differential
SETTLE_LIMIT_PCT = 0.1


def measure(corner, codes, f0, amplitude, name="thd", gain=None):
    """THD of the bandpass output for a tone of the given amplitude on each input side, and its size."""
    # Run two windows past the settling time
    window = PERIODS / f0
    offset = benchlib.input_cm()
    stimulus = [*benchlib.idle_port(corner.vdd),
                benchlib.tone("vdrvp", "drvp", offset, amplitude, f0),
                benchlib.tone("vdrvn", "drvn", offset, -amplitude, f0)]
    t, vbp = benchlib.bandpass_transient(corner, name, codes, stimulus, SETTLE + 2 * window, 1 / (f0 * 256), gain)

    # Check that the record is steady before reading its harmonics
    settle = spectrum.settle_pct(t, vbp, [f0], window)
    benchlib.report(**{f"{name}_settle_pct": settle})
    thd = spectrum.thd_db(t, vbp, f0, PERIODS)
    output = abs(spectrum.tone_phasor(t, vbp, f0, PERIODS))
    benchlib.log(f"bandpass {2 * output:.3f} Vpp differential at {f0:.1f} Hz, fundamental moved "
                 f"{settle:+.3f}% over the last window, THD {thd:.1f} dB")
    benchlib.require_steady(settle, SETTLE_LIMIT_PCT, "the fundamental")
    return thd, 2 * output


def main():
    corner = benchlib.Corner()
    code1, code2, f0, _, _ = benchlib.trim_search(corner, corner.folder / "trim")
    thd, _ = measure(corner, (code1, code2), f0, AMPLITUDE)
    benchlib.report(thd_db=thd)


if __name__ == "__main__":
    benchlib.run("thd", main)
