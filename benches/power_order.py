"""OCAB power-up order bench"""

import os
import sys
import time
from dataclasses import dataclass, field

import numpy as np

import benchlib
import startup
from ocabmeas import supply

RAMP = 10e-6
BIAS_CURRENT = 5e-6
EDGE = 1e-6
# With 2 us steps, the default trtol or no floor of node capacitance, ngspice's step collapsed as the
# comparator tripped or pd clamped the bias pin at some corners
MAX_STEP = 1e-6
TRTOL = 1
WINDOW_START, WINDOW_END = 0.8e-3, 1.0e-3  # after the last event
SETTLE_LIMIT_PCT = 0.5
SETTLE_LIMIT_MV = 1.0
SETTLE_LIMIT_NA = 1.0
SUPPLY_HIGH = 12e-6  # the supply has settled and rst_n is still low
PD_WINDOW = (800e-6, 900e-6)
PD_RISE, PD_FALL = 600e-6, 900e-6
SELECT_BANDPASS = 0b010
RAMP_SEARCH_RUNS = 8
RAMP_SEARCH_SPAN = (200e-6, 3.2e-3)


@dataclass
class Case:
    """One power-up order: its bias, rst_n and pd waveforms and the events the hold must follow."""

    name: str
    bias: list
    release: float
    start: float  # the event that the hold runs from
    last: float  # the case's last event
    held_from: float = SUPPLY_HIGH
    pd: list = field(default_factory=list)
    held_until: float = None  # the case's last event unless given

    @property
    def held_span(self):
        return (self.held_from, self.last if self.held_until is None else self.held_until)

    @property
    def window(self):
        return (self.last + WINDOW_START, self.last + WINDOW_END)


def ramp_case(length, held_to_end=True):
    """rst_n released at 100 us and ibias ramping from 0 to 5 uA from 200 us.

    Without held_to_end, init must be held only until the ramp starts, so the row alone judges the case.
    """
    start = 200e-6
    return Case(f"ramp_{1e6 * length:.0f}us", [(0, 0), (start, 0), (start + length, BIAS_CURRENT)],
                100e-6, start, start + length, held_until=None if held_to_end else start + EDGE)


def cases():
    """The five orders of the datasheet's power-up section."""
    steady = [(0, BIAS_CURRENT), (10e-3, BIAS_CURRENT)]
    return [
        Case("during_ramp", [(0, 0), (6e-6, 0), (6e-6 + EDGE, 2.2e-6), (30e-6, 2.2e-6), (30e-6 + EDGE, BIAS_CURRENT)],
             20e-6, 20e-6, 30e-6 + EDGE),
        ramp_case(200e-6),
        Case("late", [(0, 0), (300e-6, 0), (300e-6 + EDGE, BIAS_CURRENT)], 100e-6, 300e-6, 300e-6 + EDGE),
        Case("dropout", [(0, BIAS_CURRENT), (600e-6, BIAS_CURRENT), (600e-6 + EDGE, 0), (620e-6, 0),
                         (620e-6 + EDGE, BIAS_CURRENT)], 100e-6, 620e-6 + EDGE, 620e-6 + EDGE, held_from=610e-6),
        Case("power_down", steady, 100e-6, PD_FALL + EDGE, PD_FALL + EDGE, held_from=PD_RISE + 5e-6,
             pd=[(0, 0), (PD_RISE, 0), (PD_RISE + EDGE, 1), (PD_FALL, 1), (PD_FALL + EDGE, 0)]),
    ]


def breakpoints(points):
    """A PWL source text through the (time, value) points, straight lines between them."""
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def hold_release(t, hold, vdd, held_span, start, window):
    """Delay from start to the fall of init, which must be high over held_span and low in the window."""
    t, hold = np.asarray(t, dtype=float), np.asarray(hold, dtype=float)
    if t.size == 0 or t.shape != hold.shape or not np.all(np.isfinite(hold)):
        raise benchlib.BenchError("no usable record of init")
    waiting = (t > held_span[0]) & (t < held_span[1])
    inside = (t >= window[0]) & (t <= window[1])
    if not waiting.any() or not inside.any():
        raise benchlib.BenchError("the record of init does not cover the hold and the window")
    if hold[waiting].min() < 0.9 * vdd:
        raise benchlib.BenchError(f"init fell to {hold[waiting].min():.3f} V before the case's last event")
    low = np.flatnonzero((t > held_span[1]) & (hold < vdd / 2))
    if low.size == 0 or hold[inside].max() > 0.1 * vdd:
        raise benchlib.BenchError("init was not released before the window")
    return float(t[low[0]] - start)


def branch_ratio(t, pmos, held, window):
    """Output PMOS currents over their held values in a window whose halves agree, the one furthest from 1."""
    late = benchlib.window_means(t, window, *pmos)
    ratio = supply.branch_ratios(held, late)
    first, second = benchlib.half_means(t, window, *pmos)
    if min(first) <= 0:
        raise benchlib.BenchError("an output PMOS carries no current in the first half of the window")
    settle = max(100 * abs(b / a - 1) for a, b in zip(first, second))
    benchlib.log("output PMOS " + ", ".join(f"{1e6 * i:.3f}" for i in late) + f" uA, "
                 f"worst ratio {ratio:.4g}, halves differ by {settle:.2f}%")
    if settle > SETTLE_LIMIT_PCT:
        raise benchlib.BenchError(f"output PMOS currents still move by {settle:.2f}% between the halves of the window")
    return ratio


def steady_current(t, idd, window):
    """Mean supply current over a window whose halves agree within 2% or 1 nA."""
    current = benchlib.window_means(t, window, idd)[0]
    first, second = benchlib.half_means(t, window, idd)
    moved = abs(second[0] - first[0])
    if moved > max(0.02 * abs(current), SETTLE_LIMIT_NA * 1e-9):
        raise benchlib.BenchError(f"power-down current still moves by {1e9 * moved:.2f} nA between the halves of the window")
    return current


def cm_error(t, cms, vdd, window):
    """Largest output common-mode error from 0.32 vdd in a window whose halves agree within 1 mV."""
    error, moved = benchlib.common_mode(t, window, vdd, *cms)
    if moved > SETTLE_LIMIT_MV * 1e-3:
        raise benchlib.BenchError(f"common mode still moves by {1e3 * moved:.2f} mV between the halves of the window")
    return error


def run_case(corner, codes, fingers, pmos_held, case):
    """One order through one transient: the branch ratio, the hold's delay and the power-down figures."""
    vdd = corner.vdd
    # The bias pin carries the 0.5 pF of a digital pad. With 2 pF the comparator saw an early
    # bias late enough that the old hold ran by chance, so the smaller pad is the harder case.
    bias = ("vrefsup refsup vss {vdd}\n"
            f"ibias refsup ibias {breakpoints(case.bias)}\n"
            "cpad_ibias ibias vss 0.5p")
    power_down = f"vpd s_pd vss {breakpoints([(time, vdd * level) for time, level in case.pd])}" if case.pd else None
    stimulus = [benchlib.reset_source(vdd, case.release), f".option trtol={TRTOL} cshunt={startup.CSHUNT}",
                f"vdrvp drvp vss {benchlib.input_cm()}", f"vdrvn drvn vss {benchlib.input_cm()}"]
    if case.pd:
        serial = benchlib.Serial(vdd, ramp=RAMP)
        serial.write(case.release + 10e-6, SELECT_BANDPASS)
        stimulus.append(serial.sources())
    else:
        stimulus += benchlib.idle_serial()

    core = "xdut.xcore"
    vectors = {f"pmos{k}": startup.pmos_current(core, o, fingers[g]) for k, (o, g) in enumerate(startup.OUTPUT_PMOS)}
    vectors.update({"hold": f"v({core}.opamp_init)", "idd": "-i(vsup)", "cm1": "(v(bpp) + v(bpn)) / 2",
                    "cm2": "(v(lpp) + v(lpn)) / 2", "outmax": "max(max(v(bpp), v(bpn)), max(v(lpp), v(lpn)))",
                    "en_bp": "v(xdut.en_bp)"})
    saves = [current for o, g in startup.OUTPUT_PMOS for current in startup.finger_currents(core, o, fingers[g])]
    saves += [f"v({core}.opamp_init)", "i(vsup)", "v(bpp)", "v(bpn)", "v(lpp)", "v(lpn)", "v(xdut.en_bp)"]
    started = time.monotonic()
    t, *records = benchlib.chip_transient(
        corner, corner.folder / case.name, case.name, codes, stimulus, case.window[1], MAX_STEP, vectors, saves,
        supply=f"vsup vdd 0 pwl(0 0 {RAMP} {{vdd}})", uic=True, bias=bias, power_down=power_down)
    benchlib.log(f"{case.name}: transient took {time.monotonic() - started:.0f} s")
    pmos = records[:len(startup.OUTPUT_PMOS)]
    hold, idd, cm1, cm2, outmax, en_bp = (record.real for record in records[len(startup.OUTPUT_PMOS):])

    delay = hold_release(t, hold, vdd, case.held_span, case.start, case.window)
    benchlib.log(f"{case.name}: init released {1e6 * delay:.1f} us after {1e6 * case.start:.1f} us")
    figures = {"ratio": branch_ratio(t, pmos, pmos_held, case.window), "delay": delay}
    if case.pd:
        figures["pd_current"] = steady_current(t, idd, PD_WINDOW)
        figures["pd_output"] = benchlib.window_means(t, PD_WINDOW, outmax)[0]
        figures["wake_cm"] = cm_error(t, (cm1, cm2), vdd, case.window)
        kept = min(benchlib.window_means(t, PD_WINDOW, en_bp)[0], benchlib.window_means(t, case.window, en_bp)[0])
        if kept < 0.9 * vdd:
            raise benchlib.BenchError(f"the register lost its word through power-down (en_bp at {kept:.3f} V)")
        benchlib.log(f"power-down: {1e9 * figures['pd_current']:.2f} nA into vdd, outputs at most "
                     f"{1e3 * figures['pd_output']:.2f} mV, common-mode error {1e3 * figures['wake_cm']:.2f} mV "
                     f"1 ms after the wake, register word kept")
    return figures


def main():
    corner = benchlib.Corner()
    codes, _, fingers, _, pmos_held = startup.trimmed_and_held(corner)
    results = {case.name: run_case(corner, codes, fingers, pmos_held, case) for case in cases()}
    worst = supply.branch_ratios([1.0] * len(results), [result["ratio"] for result in results.values()])
    power_down = results["power_down"]
    benchlib.report(branch_ratio=worst,
                    **{f"{name}_branch_ratio": result["ratio"] for name, result in results.items()},
                    **{f"{name}_release_us": 1e6 * result["delay"] for name, result in results.items()},
                    pd_current_ua=1e6 * power_down["pd_current"], pd_output_mv=1e3 * power_down["pd_output"],
                    pd_wake_cm_error_mv=1e3 * power_down["wake_cm"])


def bisect_ramp(passes, span, runs):
    """Longest ramp in span that passes, by geometric bisection over at most runs calls.

    Gives (longest passing length or None, shortest failing length or None, calls made).
    """
    low, high = span
    calls = 1
    if not passes(low):
        return None, low, calls
    calls += 1
    if passes(high):
        return high, None, calls
    while calls < runs:
        middle = (low * high) ** 0.5
        calls += 1
        if passes(middle):
            low = middle
        else:
            high = middle
    return low, high, calls


def main_ramp():
    """The longest linear reference ramp from 0 to 5 uA that still meets the row."""
    corner = benchlib.Corner()
    codes, _, fingers, _, pmos_held = startup.trimmed_and_held(corner)

    # A run that fails to simulate or to settle stops the search, because it says nothing of the row
    def passes(length):
        ratio = run_case(corner, codes, fingers, pmos_held, ramp_case(length, held_to_end=False))["ratio"]
        benchlib.log(f"ramp of {1e6 * length:.0f} us: worst ratio {ratio:.4f}")
        return 0.8 <= ratio <= 1.25

    longest, failing, calls = bisect_ramp(passes, RAMP_SEARCH_SPAN, RAMP_SEARCH_RUNS)
    if longest is None:
        raise benchlib.BenchError(f"even the shortest ramp of the search, {1e6 * failing:.0f} us, misses the row")
    benchlib.log(f"{calls} runs; longest ramp that meets the row {1e6 * longest:.0f} us"
                 + (f", shortest that misses {1e6 * failing:.0f} us" if failing else ", the whole span passed"))
    benchlib.report(longest_ramp_us=1e6 * longest, ramp_runs=calls)


# With OCAB_RAMP_SEARCH set, search the longest reference ramp instead of running the orders
if __name__ == "__main__":
    if os.environ.get("OCAB_RAMP_SEARCH"):
        benchlib.run("power_order", main_ramp)
    elif sys.argv[1:]:
        sys.exit(f"power_order: unknown arguments {' '.join(sys.argv[1:])}")
    else:
        benchlib.run("power_order", main)
