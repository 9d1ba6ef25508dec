"""OCAB chip bench"""
import math

import numpy as np

import benchlib
from ocabmeas import spectrum

FREQ = 12e3
AMPLITUDE = 0.125  # each side, so 0.5 Vpp differential
SETTLE = 2e-3
PERIODS = 6
WRITE = 10e-6  # two serial writes, 000 then the new code
TESTER = 1e3  # the tester's driver on each bus wire while it injects
SETTLE_LIMIT_PCT = 0.5

# start of each write, in the order written; each measurement ends where the next write starts
BANDPASS, LOWPASS, OPAMP, INJECT = 0b010, 0b001, 0b011, 0b100
TAP_TIME = PERIODS / FREQ + 2 * WRITE
SCHEDULE = {BANDPASS: 10e-6}
SCHEDULE[LOWPASS] = SETTLE + PERIODS / FREQ
SCHEDULE[OPAMP] = SCHEDULE[LOWPASS] + TAP_TIME
SCHEDULE[INJECT] = SCHEDULE[OPAMP] + TAP_TIME
STOP = SCHEDULE[INJECT] + 2 * WRITE + SETTLE + PERIODS / FREQ


def window_end(code):
    """End of the measurement window of one code: just before the next write, or the end."""
    later = [start for start in SCHEDULE.values() if start > SCHEDULE[code]]
    return min(later) if later else STOP


def phasor(t, v, code):
    keep = t <= window_end(code) + 1e-12
    return spectrum.tone_phasor(t[keep], v[keep], FREQ, PERIODS)


def settle(t, v, code):
    """Change of the tone from the next-to-last window of one code to its last, in percent."""
    keep = t <= window_end(code) + 1e-12
    return spectrum.settle_pct(t[keep], v[keep], [FREQ], PERIODS / FREQ)


def main():
    corner = benchlib.Corner()
    codes = benchlib.trim_search(corner, corner.folder / "trim")[:2]

    # write each code after 000, as a tester must between a tap and injection
    serial = benchlib.Serial(corner.vdd)
    serial.write(SCHEDULE[BANDPASS], BANDPASS)
    for code in (LOWPASS, OPAMP, INJECT):
        serial.write(serial.write(SCHEDULE[code], 0b000), code)

    # the tester drives the bus through its own relay, only while injecting
    inject_on = SCHEDULE[INJECT] + 2 * WRITE
    relay = benchlib.pwl([(0.0, 0.0), (inject_on, 1.0)])
    stimulus = [benchlib.reset_source(corner.vdd, 5e-6), serial.sources(),
                benchlib.tone("vdrvp", "drvp", 0.6, AMPLITUDE, FREQ),
                benchlib.tone("vdrvn", "drvn", 0.6, -AMPLITUDE, FREQ),
                benchlib.tone("vtstp", "tstp", 0.6, AMPLITUDE, FREQ),
                benchlib.tone("vtstn", "tstn", 0.6, -AMPLITUDE, FREQ),
                f"vrelay relay vss {relay}",
                "srelp tstp tbusp relay vss relay_model", "sreln tstn tbusn relay vss relay_model",
                f".model relay_model sw vt=0.5 vh=0.1 ron={TESTER} roff=1e12"]
    t, *signals = benchlib.chip_transient(
        corner, corner.folder / "tran", "chip", codes, stimulus, STOP, 1 / (FREQ * 128),
        {"vbus": "v(tbusp) - v(tbusn)", "vbp": "v(bpp) - v(bpn)", "vlp": "v(lpp) - v(lpn)",
         "vin": "v(inp) - v(inn)"},
        ["v(bpp)", "v(bpn)", "v(lpp)", "v(lpn)", "v(tbusp)", "v(tbusn)", "v(inp)", "v(inn)"], klu=True)
    vbus, vbp, vlp, vin = (signal.real for signal in signals)

    # check that the filter has settled in the windows that follow a long transient
    moved = max((settle(t, v, code) for v, code in ((vbus, BANDPASS), (vbp, BANDPASS), (vbp, INJECT))), key=abs)
    benchlib.report(chip_settle_pct=moved)
    benchlib.require_steady(moved, SETTLE_LIMIT_PCT)

    # bandpass onto the bus, against the source
    bus_bp = phasor(t, vbus, BANDPASS)
    gain_db = 20 * math.log10(abs(bus_bp) / (2 * AMPLITUDE))

    # each tap against the pins it taps
    taps = {"bandpass": bus_bp / phasor(t, vbp, BANDPASS), "lowpass": phasor(t, vbus, LOWPASS) / phasor(t, vlp, LOWPASS),
            "opamp": phasor(t, vbus, OPAMP) / phasor(t, vbp, OPAMP)}

    # injection from the bus against the path from the pins, each a ratio within its own window
    inject = phasor(t, vbp, INJECT) / phasor(t, vbus, INJECT)
    pins = phasor(t, vbp, BANDPASS) / phasor(t, vin, BANDPASS)
    ratio = inject / pins
    for name, tap in taps.items():
        benchlib.log(f"{name} tap: {20 * math.log10(abs(tap)):+.3f} dB, {math.degrees(np.angle(tap)):+.2f} deg")
    benchlib.log(f"injection against the pins: {20 * math.log10(abs(ratio)):+.3f} dB, "
                 f"{math.degrees(np.angle(ratio)):+.2f} deg; bus {2 * abs(phasor(t, vbus, INJECT)):.3f} Vpp")
    benchlib.report(bus_gain_db=gain_db,
                    tap_gain_db=max((20 * math.log10(abs(tap)) for tap in taps.values()), key=abs),
                    tap_phase_deg=max((math.degrees(np.angle(tap)) for tap in taps.values()), key=abs),
                    inject_gain_db=20 * math.log10(abs(ratio)),
                    inject_phase_deg=math.degrees(np.angle(ratio)))


if __name__ == "__main__":
    benchlib.run("chip", main)
