"""OCAB chip bench: the register routes the bandpass onto the test bus and a 12 kHz tone comes through."""
import math
import sys

import benchlib
from ocabmeas import spectrum

FREQ = 12e3
AMPLITUDE = 0.125  # each side, so 0.5 Vpp differential
SELECT_BANDPASS = 0b010
SETTLE = 2e-3
PERIODS = 12


def main():
    corner = benchlib.Corner()
    codes = benchlib.trim_search(corner, corner.folder / "trim")[:2]

    # release reset, then write the bandpass tap through the serial port
    serial = benchlib.Serial(corner.vdd)
    serial.write(10e-6, SELECT_BANDPASS)
    stimulus = [benchlib.reset_source(corner.vdd, 5e-6), serial.sources(),
                benchlib.tone("vdrvp", "drvp", 0.6, AMPLITUDE, FREQ),
                benchlib.tone("vdrvn", "drvn", 0.6, -AMPLITUDE, FREQ)]
    t, vbus, vbp = benchlib.chip_transient(corner, corner.folder / "tran", "chip", codes, stimulus,
                                           SETTLE + PERIODS / FREQ, 1 / (FREQ * 128),
                                           {"vbus": "v(tbusp) - v(tbusn)", "vbp": "v(bpp) - v(bpn)"},
                                           ["v(bpp)", "v(bpn)", "v(tbusp)", "v(tbusn)"])
    bus = abs(spectrum.tone_phasor(t, vbus.real, FREQ, PERIODS))
    bandpass = abs(spectrum.tone_phasor(t, vbp.real, FREQ, PERIODS))
    gain_db = 20 * math.log10(bus / (2 * AMPLITUDE))
    benchlib.log(f"bus {2 * bus:.4f} Vpp, bandpass pins {2 * bandpass:.4f} Vpp differential, gain {gain_db:.2f} dB")
    benchlib.report(bus_gain_db=gain_db)


if __name__ == "__main__":
    try:
        main()
    except (benchlib.BenchError, ValueError) as error:
        print(f"chip: {error}", file=sys.stderr)
        sys.exit(1)
