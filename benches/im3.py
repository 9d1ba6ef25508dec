"""OCAB IM3 bench"""

import benchlib
from ocabmeas import spectrum

F1, F2 = 11.6e3, 12.4e3
AMPLITUDE = 0.0625  # each tone on each side, so 0.25 Vpp differential per tone
SETTLE = 4e-3  # 15 time constants of the Q 10 resonance, so its start-up ring is gone
WINDOW = 2.5e-3  # 29 and 31 periods, 2 of the spacing


def main():
    corner = benchlib.Corner()
    codes = benchlib.trim_search(corner, corner.folder / "trim")[:2]
    stimulus = [*benchlib.idle_port(corner.vdd),
                benchlib.tone("vdrvp1", "drvp", 0.6, AMPLITUDE, F1, ref="drvp2"),
                benchlib.tone("vdrvp2", "drvp2", 0, AMPLITUDE, F2),
                benchlib.tone("vdrvn1", "drvn", 0.6, -AMPLITUDE, F1, ref="drvn2"),
                benchlib.tone("vdrvn2", "drvn2", 0, -AMPLITUDE, F2)]
    t, vbp = benchlib.bandpass_transient(corner, "im3", codes, stimulus, SETTLE + WINDOW, 1 / (F2 * 256))
    im3 = spectrum.im3_dbc(t, vbp, F1, F2, WINDOW)
    benchlib.log(f"IM3 {im3:.1f} dBc")
    benchlib.report(im3_dbc=im3)


if __name__ == "__main__":
    benchlib.run("im3", main)
