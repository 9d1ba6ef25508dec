"""OCAB recovery bench"""

import os

import numpy as np

import benchlib

RELEASE = 20e-6
WINDOW = (0.8e-3, 1.0e-3)
SETTLE_LIMIT_MV = 1.0
LATCHED_MARGIN = 0.05
LATCHED = ["bpp", "bpn", "lpp", "lpn", "xdut.xcore.s1p", "xdut.xcore.s1n", "xdut.xcore.s2p", "xdut.xcore.s2n"]
BATTERIES = [f"xdut.xcore.{opamp}.{node}" for opamp in ("xop1", "xop2") for node in ("ya", "yb")]


def hold_mode():
    """True when OCAB_RECOVER_HOLD=1 asks for the run without a pulse, which only shows whether the latch holds."""
    text = os.environ.get("OCAB_RECOVER_HOLD", "0")
    if text not in ("0", "1"):
        raise benchlib.BenchError(f"OCAB_RECOVER_HOLD must be 0 or 1, not {text!r}")
    return text == "1"


def latch_lasts(t, level, threshold):
    """Time at which a record starting above the threshold first falls through it, or None if it never does."""
    below = np.flatnonzero(level < threshold)
    if below.size == 0:
        return None
    k = below[0]
    if k == 0:
        return 0.0
    fraction = (level[k - 1] - threshold) / (level[k - 1] - level[k])
    return float(t[k - 1] + fraction * (t[k] - t[k - 1]))


def figures(t, cm1, cm2, init, batteries, vdd, hold):
    """Figures of one recovery record, after checking that init met a latched state.

    cm1 and cm2 are the bandpass and lowpass output common modes, batteries each battery
    node against vbp. Without a pulse (hold) the record only shows how long the latch lasts.
    """
    # check that init meets a latched state
    if t[0] != 0:
        raise benchlib.BenchError(f"the record starts at {t[0]:.3g} s, not at the operating point")
    latched = min(cm1[0], cm2[0])
    benchlib.log(f"output common modes {cm1[0]:.3f} and {cm2[0]:.3f} V at the start, init at {init[0]:.3f} V")
    if latched < vdd - LATCHED_MARGIN:
        raise benchlib.BenchError(f"output common mode {latched:.3f} V at the start, not within "
                                  f"{1e3 * LATCHED_MARGIN:.0f} mV of vdd, so nothing latched is presented to init")
    if hold and init.max() > vdd / 2:
        raise benchlib.BenchError(f"init rose to {init.max():.3f} V although rst_n stays high")
    if not hold and init[0] < vdd / 2:
        raise benchlib.BenchError(f"init at {init[0]:.3f} V at the start, so rst_n was not low in the operating point")

    # measure the common mode over the window and whether it has settled
    error, moved = benchlib.common_mode(t, WINDOW, vdd, cm1, cm2)

    # find the battery furthest from vbp, which init ties back
    offsets = benchlib.window_means(t, WINDOW, *batteries)
    battery = max(offsets, key=abs)
    benchlib.log("batteries from vbp over the window: " + ", ".join(f"{1e3 * value:+.1f}" for value in offsets) + " mV")

    # report how long the latch lasted without a pulse, and where the common mode sits
    if hold:
        lasted = latch_lasts(t, np.maximum(cm1, cm2), vdd - LATCHED_MARGIN)
        if lasted is None:
            raise benchlib.BenchError("the outputs stayed latched to the end of the record")
        benchlib.log(f"without a pulse both output common modes left vdd after {1e9 * lasted:.1f} ns and sit "
                     f"{1e3 * error:.1f} mV from 0.32 vdd in the window, moving {1e3 * moved:.2f} mV between its halves")
        return {"latched_cm_v": latched, "hold_latch_ns": 1e9 * lasted, "hold_cm_error_mv": 1e3 * error,
                "hold_settle_mv": 1e3 * moved, "hold_battery_mv": 1e3 * battery}

    # check that the output common mode is back at 0.32 vdd after the pulse
    if moved > SETTLE_LIMIT_MV * 1e-3:
        raise benchlib.BenchError(f"common mode still moves by {1e3 * moved:.2f} mV between the window's halves")
    benchlib.log(f"output common mode from {latched:.3f} V at the start to within {1e3 * error:.1f} mV of 0.32 vdd")
    return {"recover_cm_error_mv": 1e3 * error, "recover_settle_mv": 1e3 * moved, "latched_cm_v": latched,
            "recover_battery_mv": 1e3 * battery}


def main():
    corner = benchlib.Corner()
    hold = hold_mode()
    codes = benchlib.trim_search(corner, corner.folder / "trim")[:2]

    # hold every node of the latched state at vdd in the operating point
    # The bleed currents leave the latched state no solution, so the outputs fall within
    # nanoseconds once the hold ends. rst_n is therefore already low in the operating
    # point, and init meets the latched nodes as the transient starts.
    levels = [(0.0, corner.vdd)] if hold else [(0.0, 0.0), (RELEASE, corner.vdd)]
    stimulus = [f"vrst s_rst vss {benchlib.pwl(levels)}", "rrst s_rst rst_n 1k", *benchlib.idle_serial(),
                "vdrvp drvp vss 0.6", "vdrvn drvn vss 0.6",
                ".ic " + " ".join(f"v({node})={corner.vdd}" for node in LATCHED)]
    vectors = {"cm1": "(v(bpp) + v(bpn)) / 2", "cm2": "(v(lpp) + v(lpn)) / 2", "init_level": "v(xdut.init)"}
    vectors.update({f"battery{k}": f"v({node}) - v(xdut.xcore.vbp)" for k, node in enumerate(BATTERIES)})
    saves = ["v(bpp)", "v(bpn)", "v(lpp)", "v(lpn)", "v(xdut.init)", "v(xdut.xcore.vbp)"]
    saves += [f"v({node})" for node in BATTERIES]
    t, cm1, cm2, init, *batteries = benchlib.chip_transient(
        corner, corner.folder / "tran", "recover_hold" if hold else "recover", codes, stimulus, WINDOW[1], 2e-6,
        vectors, saves)
    cm1, cm2, init = cm1.real, cm2.real, init.real
    batteries = [battery.real for battery in batteries]

    benchlib.report(**figures(t, cm1, cm2, init, batteries, corner.vdd, hold))


if __name__ == "__main__":
    benchlib.run("recover", main)
