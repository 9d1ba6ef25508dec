"""OCAB recovery bench"""

import benchlib

PULSE = (20e-6, 40e-6)
WINDOW = (0.8e-3, 1.0e-3)
SETTLE_LIMIT_MV = 1.0
LATCHED = ["bpp", "bpn", "lpp", "lpn", "xdut.xcore.s1p", "xdut.xcore.s1n", "xdut.xcore.s2p", "xdut.xcore.s2n"]


def main():
    corner = benchlib.Corner()
    codes = benchlib.trim_search(corner, corner.folder / "trim")[:2]

    # supply up, and the operating point solved with every node of the latched state held at vdd
    reset = benchlib.pwl([(0.0, corner.vdd), (PULSE[0], 0.0), (PULSE[1], corner.vdd)])
    stimulus = [f"vrst s_rst vss {reset}", "rrst s_rst rst_n 1k", *benchlib.idle_serial(),
                "vdrvp drvp vss 0.6", "vdrvn drvn vss 0.6",
                ".ic " + " ".join(f"v({node})={corner.vdd}" for node in LATCHED)]
    t, cm1, cm2 = benchlib.chip_transient(
        corner, corner.folder / "tran", "recover", codes, stimulus, WINDOW[1], 2e-6,
        {"cm1": "(v(bpp) + v(bpn)) / 2", "cm2": "(v(lpp) + v(lpn)) / 2"},
        ["v(bpp)", "v(bpn)", "v(lpp)", "v(lpn)"])

    # check that the common mode has settled over the window
    first, second = benchlib.half_means(t, WINDOW, cm1, cm2)
    moved = max(abs(b - a) for a, b in zip(first, second))
    if moved > SETTLE_LIMIT_MV * 1e-3:
        raise benchlib.BenchError(f"common mode still moves by {1e3 * moved:.2f} mV between the window's halves")

    # the output common mode must be back at 0.32 vdd after the pulse
    start = min(cm1.real[0], cm2.real[0])
    error = max(abs(cm - 0.32 * corner.vdd) for cm in benchlib.window_means(t, WINDOW, cm1, cm2))
    benchlib.log(f"output common mode from {start:.3f} V at the start to within {1e3 * error:.1f} mV of 0.32 vdd")
    benchlib.report(recover_cm_error_mv=1e3 * error, recover_settle_mv=1e3 * moved)


if __name__ == "__main__":
    benchlib.run("recover", main)
