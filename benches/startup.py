"""OCAB start-up bench"""

import sys

import benchlib
from ocabmeas import spectrum, supply

RAMP = 10e-6
RELEASE = 100e-6
CSHUNT = 1e-15
SELECT_BANDPASS = 0b010
BURST_START, BURST_LENGTH = 0.5e-3, 1.0e-3
BURST_AMPLITUDE = 0.5  # each side, so 2 Vpp differential
WINDOW = (4.5e-3, 5.0e-3)
HELD_WINDOW = (60e-6, 95e-6)  # init high, supply settled
HELD_TOLERANCE = 0.02
SETTLE_LIMIT_PCT = 0.5
SETTLE_LIMIT_MV = 1.0
OVERLOAD_PERIODS = 5
OVERLOAD_THD_DB = -40  # an overloaded output distorts by 1% or more
BATTERIES = [(opamp, node) for opamp in ("xop1", "xop2") for node in ("ya", "yb")]
OUTPUT_PMOS = [(opamp, gate) for opamp in ("xop1", "xop2") for gate in ("ya", "yb")]


def output_fingers(netlist):
    """Instance names of each output PMOS's fingers, found by the battery node on their gates.

    A drawn op-amp is extracted finger by finger under new names, so the names are read
    from the netlist under test.
    """
    fingers = {"ya": [], "yb": []}
    for fields in benchlib.device_lines(benchlib.subckt_text(netlist, "ocab_opamp")):
        if "sg13_lv_pmos" in fields and fields[2] in fingers:
            fingers[fields[2]].append(fields[0].lower())
    if not fingers["ya"] or len(fingers["ya"]) != len(fingers["yb"]):
        raise benchlib.BenchError(f"output PMOS fingers by gate: {fingers}")
    return fingers


def finger_currents(path, opamp, fingers):
    return [f"@n.{path}.{opamp}.{name}.nsg13_lv_pmos[ids]" for name in fingers]


def pmos_current(path, opamp, fingers):
    # a finger drawn with its source first reports a negative drain current
    return " + ".join(f"abs({current})" for current in finger_currents(path, opamp, fingers))


def operating_point(corner, folder, codes, init, gmin, fingers):
    """Supply current, battery offsets and output PMOS currents of the core at one init level."""
    ctl = dict(benchlib.NORMAL, init=init, bp=1)
    params = {"vdd": corner.vdd, **benchlib.trim_params(*codes)}
    prints = ["echo \"idd = $&i(vsup)\""]
    prints += [f"echo \"battery_{opamp}_{node} = $&v(xdut.{opamp}.{node}) $&v(xdut.vbp)\"" for opamp, node in BATTERIES]
    prints += [f"let pmos_{opamp}_{gate} = {pmos_current('xdut', opamp, fingers[gate])}" for opamp, gate in OUTPUT_PMOS]
    prints += [f"echo \"pmos_{opamp}_{gate} = $&pmos_{opamp}_{gate}\"" for opamp, gate in OUTPUT_PMOS]
    deck = [benchlib.deck_head(corner, f"OCAB start-up operating point, init {init}", params),
            benchlib.filter_core(ctl), "vdrvp drvp vss 0.6", "vdrvn drvn vss 0.6",
            f".option gmin={gmin}", ".control", "op", *prints, ".endc", ".end"]
    output = benchlib.run_ngspice(folder, f"op_init{init}", "\n".join(deck) + "\n")
    expected = ["idd"] + [f"battery_{o}_{n}" for o, n in BATTERIES] + [f"pmos_{o}_{d}" for o, d in OUTPUT_PMOS]
    values = {}
    for line in output.splitlines():
        name, _, numbers = line.partition(" = ")
        if name.strip() in expected:
            values[name.strip()] = [float(number) for number in numbers.split()]
    missing = [name for name in expected if name not in values]
    if missing:
        raise benchlib.BenchError(f"operating point printed no {', '.join(missing)}")
    idd = -values["idd"][0]
    batteries = {name: values[f"battery_{name[0]}_{name[1]}"] for name in BATTERIES}
    pmos = [values[f"pmos_{o}_{d}"][0] for o, d in OUTPUT_PMOS]
    for (opamp, node), (battery, vbp) in batteries.items():
        benchlib.log(f"init {init}: {opamp}.{node} {1e3 * (battery - vbp):+.1f} mV from vbp")
    return idd, pmos


def trimmed_and_held(corner):
    """The trim pair with its f0, the output PMOS fingers, and the operating point with the battery held."""
    code1, code2, f0, _, _ = benchlib.trim_search(corner, corner.folder / "trim")
    codes = (code1, code2)
    fingers = output_fingers(corner.netlist)
    idd_held, pmos_held = operating_point(corner, corner.folder / "op", codes, 1, "1e-12", fingers)
    return codes, f0, fingers, idd_held, pmos_held


def main():
    corner = benchlib.Corner()

    # operating points with the battery held and left to its leakage
    codes, f0, fingers, idd_held, pmos_held = trimmed_and_held(corner)
    idd_float, pmos_float = operating_point(corner, corner.folder / "op", codes, 0, "1e-18", fingers)

    # power-up transient with the overload burst at the trimmed f0
    periods = round(BURST_LENGTH * f0)
    burst_end = BURST_START + periods / f0
    serial = benchlib.Serial(corner.vdd, ramp=RAMP)
    serial.write(RELEASE + 10e-6, SELECT_BANDPASS)
    # Every node gets 1 fF, a floor of wiring capacitance. Without it ngspice stopped in the supply
    # ramp, where the register's flip-flops resolve, in one mismatch sample at the slow corner.
    stimulus = [benchlib.reset_source(corner.vdd, RELEASE), serial.sources(), f".option cshunt={CSHUNT}",
                benchlib.tone("vdrvp", "drvp", 0.6, BURST_AMPLITUDE, f0, BURST_START, ref="stopp"),
                benchlib.tone("vstopp", "stopp", 0, -BURST_AMPLITUDE, f0, burst_end),
                benchlib.tone("vdrvn", "drvn", 0.6, -BURST_AMPLITUDE, f0, BURST_START, ref="stopn"),
                benchlib.tone("vstopn", "stopn", 0, BURST_AMPLITUDE, f0, burst_end)]
    vectors = {"idd": "-i(vsup)", "cm1": "(v(bpp) + v(bpn)) / 2", "cm2": "(v(lpp) + v(lpn)) / 2",
               "bpmin": "min(v(bpp), v(bpn))", "bpmax": "max(v(bpp), v(bpn))", "bpp": "v(bpp)"}
    vectors.update({f"pmos{k}": pmos_current("xdut.xcore", o, fingers[g]) for k, (o, g) in enumerate(OUTPUT_PMOS)})
    saves = ["i(vsup)", "v(bpp)", "v(bpn)", "v(lpp)", "v(lpn)"]
    saves += [current for o, g in OUTPUT_PMOS for current in finger_currents("xdut.xcore", o, fingers[g])]
    supply_ramp = f"vsup vdd 0 pwl(0 0 {RAMP} {{vdd}})"
    t, idd, cm1, cm2, bpmin, bpmax, bpp, *pmos = benchlib.chip_transient(
        corner, corner.folder / "tran", "startup", codes, stimulus, WINDOW[1], 1 / (f0 * 64), vectors,
        saves, supply=supply_ramp, uic=True)

    # check that the burst overloads the output stage, or it tests nothing
    # One pin is judged, because the output stage's overload is mostly even-order and
    # cancels in the differential output.
    burst = (t > BURST_START) & (t <= burst_end)
    lowest, highest = bpmin.real[burst].min(), bpmax.real[burst].max()
    distortion = spectrum.thd_db(t[t <= burst_end], bpp.real[t <= burst_end], f0, OVERLOAD_PERIODS)
    benchlib.log(f"burst took the bandpass pins from {lowest:.3f} to {highest:.3f} V, THD of bpp {distortion:.1f} dB "
                 f"over its last {OVERLOAD_PERIODS} periods")
    if distortion < OVERLOAD_THD_DB:
        raise benchlib.BenchError(f"the burst did not overload the bandpass output (THD {distortion:.1f} dB)")

    # check that the held operating point is the chip of the transient before release
    before = benchlib.window_means(t, HELD_WINDOW, *pmos)
    worst = max(abs(now / held - 1) for now, held in zip(before, pmos_held))
    if worst > HELD_TOLERANCE:
        raise benchlib.BenchError(f"output PMOS before release differs from the held operating point by "
                                  f"{100 * worst:.1f}% (" + ", ".join(f"{1e6 * i:.2f}" for i in before) + " uA)")

    # idle figures from the window after the burst, once both halves agree
    idd_after, *pmos_after = benchlib.window_means(t, WINDOW, idd, *pmos)
    first, second = benchlib.half_means(t, WINDOW, idd, *pmos)
    settle = max(100 * abs(b / a - 1) for a, b in zip(first, second))
    if settle > SETTLE_LIMIT_PCT:
        raise benchlib.BenchError(f"idle currents still move by {settle:.2f}% between the halves of the window")
    cm_error, cm_moved = benchlib.common_mode(t, WINDOW, corner.vdd, cm1, cm2)
    if cm_moved > SETTLE_LIMIT_MV * 1e-3:
        raise benchlib.BenchError(f"common mode still moves by {1e3 * cm_moved:.2f} mV between the halves of the window")
    ratio = supply.idd_ratio(idd_held, idd_after, idd_float)
    branch = supply.branch_ratios(pmos_held + pmos_held, pmos_after + pmos_float)
    benchlib.log(f"idd held {1e6 * idd_held:.2f} uA, after burst {1e6 * idd_after:.2f} uA, "
                 f"floating {1e6 * idd_float:.2f} uA")
    benchlib.log("output PMOS held " + ", ".join(f"{1e6 * i:.2f}" for i in pmos_held) + " uA; after burst "
                 + ", ".join(f"{1e6 * i:.2f}" for i in pmos_after) + " uA; floating "
                 + ", ".join(f"{1e6 * i:.2f}" for i in pmos_float) + " uA")

    benchlib.report(idd_ua=1e6 * idd_after, vcm_error_mv=1e3 * cm_error, idd_ratio=ratio, branch_ratio=branch,
                    idle_settle_pct=settle, idle_cm_settle_mv=1e3 * cm_moved)


if __name__ == "__main__":
    if sys.argv[1:]:
        sys.exit(f"startup: unknown arguments {' '.join(sys.argv[1:])}")
    benchlib.run("startup", main)
