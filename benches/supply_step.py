"""OCAB supply-step bench"""
import copy

import numpy as np

import benchlib
import startup
from ocabmeas import supply

RAMP = 100e-6
RELEASE_LEVEL = 0.97
EDGE = 10e-6
PULSE = (2.0e-3, 2.02e-3)
# each case: the time its supply change or pulse starts, and the supply after it, above the corner's
CASES = {
    "release": (0.0, 0.0),
    "step": (1.0e-3, 0.12),
    "pulse": (PULSE[0], 0.12),
    "small_up": (3.0e-3, 0.14),
    "small_down": (4.0e-3, 0.10),
    "step_down": (5.0e-3, 0.0),
}
STOP = 6.0e-3
MAX_STEP = 2e-6
# each window ends 50 us before the next change
WINDOW = (0.55e-3, 0.95e-3)
# a window is steady when each current moves by less than this between its halves
STEADY_PCT = 0.1
BATTERIES = startup.BATTERIES
OUTPUT_PMOS = startup.OUTPUT_PMOS


def drift(t, window, currents, batteries):
    """Worst current change in percent and battery change in mV, each per ms, between a window's halves."""
    spacing = (window[1] - window[0]) / 2 / 1e-3
    worst_pct = 0.0
    for vector in currents:
        (first,), (second,) = benchlib.half_means(t, window, vector)
        if first <= 0 or second <= 0:
            raise benchlib.BenchError(f"a current is not positive in the window {window}")
        change = 100 * (second - first) / first / spacing
        worst_pct = change if abs(change) > abs(worst_pct) else worst_pct
    worst_mv = 0.0
    for vector in batteries:
        (first,), (second,) = benchlib.half_means(t, window, vector)
        change = 1e3 * (second - first) / spacing
        worst_mv = change if abs(change) > abs(worst_mv) else worst_mv
    return worst_pct, worst_mv


def furthest(values):
    """The value furthest from zero, with its sign."""
    return max(values, key=abs)


def supply_points(vdd):
    """Release time and the supply schedule: a ramp to vdd, then each case's change with a 10 us edge."""
    release = RAMP * RELEASE_LEVEL / vdd
    points, level = [(0.0, 0.0), (RAMP, vdd)], vdd
    for time, offset in CASES.values():
        if time > 0 and vdd + offset != level:
            points += [(time, level), (time + EDGE, vdd + offset)]
            level = vdd + offset
    return release, points


def level_at(points, time):
    return float(np.interp(time, [point[0] for point in points], [point[1] for point in points]))


def text(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def reset_points(points, release):
    """rst_n low until the release and through the pulse, and at the supply otherwise."""
    edge = benchlib.EDGE
    times = {time for time, _ in points if time > release}
    times |= {0.0, release, release + edge, PULSE[0], PULSE[0] + edge, PULSE[1], PULSE[1] + edge}

    def low(time):
        return time <= release or PULSE[0] + edge <= time <= PULSE[1]

    return [(time, 0.0 if low(time) else level_at(points, time)) for time in sorted(times)]


def main():
    corner = benchlib.Corner()
    if corner.vdd <= RELEASE_LEVEL:
        raise benchlib.BenchError(f"the supply {corner.vdd} V never reaches the release level {RELEASE_LEVEL} V")
    codes = benchlib.trim_search(corner, corner.folder / "trim")[:2]

    # operating points with the battery held, at each supply level
    fingers = startup.output_fingers(corner.netlist)
    held = {}
    for offset in sorted({offset for _, offset in CASES.values()}):
        at_level = copy.copy(corner)
        at_level.vdd = corner.vdd + offset
        held[offset] = startup.operating_point(at_level, corner.folder / f"op_{1000 * offset:.0f}mV", codes, 1,
                                               "1e-12", fingers)
        benchlib.log(f"held at {at_level.vdd:.2f} V: idd {1e6 * held[offset][0]:.2f} uA, output PMOS "
                     + ", ".join(f"{1e6 * i:.2f}" for i in held[offset][1]) + " uA")

    # late release, a step up, a second pulse, then small steps and a step down
    release, points = supply_points(corner.vdd)
    supply_line = f"vsup vdd 0 {text(points)}"
    stimulus = [f"vrst s_rst vss {text(reset_points(points, release))}", "rrst s_rst rst_n 1k",
                f"vtcs s_tcs vss {text(points)}", "rtcs s_tcs tcs_n 1k",
                "vtclk tclk vss 0", "vtdi tdi vss 0",
                "vdrvp drvp vss 0.6", "vdrvn drvn vss 0.6"]
    vectors = {"idd": "-i(vsup)"}
    vectors.update({f"battery{k}": f"v(xdut.xcore.{o}.{n}) - v(xdut.xcore.vbp)"
                    for k, (o, n) in enumerate(BATTERIES)})
    vectors.update({f"pmos{k}": startup.pmos_current("xdut.xcore", o, fingers[g]) for k, (o, g) in enumerate(OUTPUT_PMOS)})
    saves = ["i(vsup)", "v(xdut.xcore.vbp)"] + [f"v(xdut.xcore.{o}.{n})" for o, n in BATTERIES]
    saves += [current for o, g in OUTPUT_PMOS for current in startup.finger_currents("xdut.xcore", o, fingers[g])]
    benchlib.log(f"rst_n released at {1e6 * release:.1f} us ({RELEASE_LEVEL} V), supply "
                 + ", ".join(f"{level:.2f} V at {1e3 * time:.2f} ms" for time, level in points[1:])
                 + f", pulse at {1e3 * PULSE[0]:.2f} ms")
    t, idd, *rest = benchlib.chip_transient(corner, corner.folder / "tran", "supply_step", codes, stimulus, STOP,
                                            MAX_STEP, vectors, saves, supply=supply_line, uic=True)
    batteries = [vector.real for vector in rest[:len(BATTERIES)]]
    pmos = [vector.real for vector in rest[len(BATTERIES):]]
    idd = idd.real
    if t[-1] < STOP * 0.999:
        raise benchlib.BenchError(f"the transient stopped at {t[-1]:.6g} s")

    # each window against the held operating point at its supply
    figures = {}
    for name, (start, offset) in CASES.items():
        window = (start + WINDOW[0], start + WINDOW[1])
        idd_mean, *means = benchlib.window_means(t, window, idd, *pmos)
        offsets = benchlib.window_means(t, window, *batteries)
        idd_held, pmos_held = held[offset]
        figures[f"{name}_branch_ratio"] = supply.branch_ratios(pmos_held, means)
        figures[f"{name}_idd_ratio"] = idd_mean / idd_held
        figures[f"{name}_battery_mv"] = 1e3 * furthest(offsets)
        drift_pct, drift_mv = drift(t, window, [idd, *pmos], batteries)
        figures[f"{name}_drift_pct_per_ms"] = drift_pct
        figures[f"{name}_battery_drift_mv_per_ms"] = drift_mv
        steady = abs(drift_pct) * (window[1] - window[0]) / 2 / 1e-3 < STEADY_PCT
        figures[f"{name}_steady"] = int(steady)
        benchlib.log(f"{name} at {corner.vdd + offset:.2f} V: output PMOS "
                     + ", ".join(f"{1e6 * i:.2f}" for i in means) + " uA, batteries "
                     + ", ".join(f"{1e3 * v:+.1f}" for v in offsets) + " mV from vbp, "
                     + ("steady" if steady else "NOT steady") + f", still moving {drift_pct:+.3f} %/ms "
                     f"and {drift_mv:+.3f} mV/ms")
    benchlib.report(**figures)


if __name__ == "__main__":
    benchlib.run("supply_step", main)
