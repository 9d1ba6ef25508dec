"""OCAB THD bench"""
import sys

import benchlib
from ocabmeas import spectrum

SETTLE = 2e-3
PERIODS = 10
AMPLITUDE = 0.125  # each side, so 0.5 Vpp differential


def main():
    corner = benchlib.Corner()
    code1, code2, f0, _, _ = benchlib.trim_search(corner, corner.folder / "trim")
    stop = SETTLE + PERIODS / f0
    stimulus = [benchlib.reset_source(corner.vdd, 5e-6),
                "vtclk tclk vss 0", "vtcs tcs_n vss {vdd}", "vtdi tdi vss 0",
                benchlib.tone("vdrvp", "drvp", 0.6, AMPLITUDE, f0),
                benchlib.tone("vdrvn", "drvn", 0.6, -AMPLITUDE, f0)]
    t, vbp = benchlib.chip_transient(corner, corner.folder / "tran", "thd", (code1, code2), stimulus, stop,
                                     1 / (f0 * 256), {"vbp": "v(bpp) - v(bpn)"},
                                     ["v(bpp)", "v(bpn)"])
    thd = spectrum.thd_db(t, vbp.real, f0, PERIODS)
    amplitude = abs(spectrum.tone_phasor(t, vbp.real, f0, PERIODS))
    benchlib.log(f"bandpass {2 * amplitude:.3f} Vpp differential at {f0:.1f} Hz, THD {thd:.1f} dB")
    benchlib.report(thd_db=thd)


if __name__ == "__main__":
    try:
        main()
    except (benchlib.BenchError, ValueError) as error:
        print(f"thd: {error}", file=sys.stderr)
        sys.exit(1)
