"""OCAB IM3 bench"""

import benchlib
from ocabmeas import spectrum

F1, F2 = 11.6e3, 12.4e3
AMPLITUDE = 0.0625  # each tone on each side, so 0.25 Vpp differential per tone
SETTLE = 2e-3  # 7.5 time constants of the Q 10 resonance before the earlier window
WINDOW = 2.5e-3  # 29 and 31 periods, 2 of the spacing
SETTLE_LIMIT_PCT = 0.1


def main():
    corner = benchlib.Corner()
    codes = benchlib.trim_search(corner, corner.folder / "trim")[:2]

    # Run two windows past the settling time
    stimulus = [*benchlib.idle_port(corner.vdd),
                benchlib.tone("vdrvp1", "drvp", 0.6, AMPLITUDE, F1, ref="drvp2"),
                benchlib.tone("vdrvp2", "drvp2", 0, AMPLITUDE, F2),
                benchlib.tone("vdrvn1", "drvn", 0.6, -AMPLITUDE, F1, ref="drvn2"),
                benchlib.tone("vdrvn2", "drvn2", 0, -AMPLITUDE, F2)]
    t, vbp = benchlib.bandpass_transient(corner, "im3", codes, stimulus, SETTLE + 2 * WINDOW, 1 / (F2 * 256))

    # Check that both tones are steady before reading the products
    settle = spectrum.settle_pct(t, vbp, [F1, F2], WINDOW)
    benchlib.report(im3_settle_pct=settle)
    im3 = spectrum.im3_dbc(t, vbp, F1, F2, WINDOW)
    benchlib.log(f"tones moved up to {settle:+.3f}% over the last window, IM3 {im3:.1f} dBc")
    benchlib.require_steady(settle, SETTLE_LIMIT_PCT)
    benchlib.report(im3_dbc=im3)


if __name__ == "__main__":
    benchlib.run("im3", main)
