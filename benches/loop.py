"""OCAB loop bench"""
import re
import sys
from pathlib import Path

import benchlib
from ocabmeas import io, loop

# Both sweeps start well above f0. Below it the two-integrator loop holds the
# differential phase near -180 degrees and turns the common-mode phase through a
# full circle, so the margin is read from where the op-amp's own loop sets it.
SWEEP = "ac dec 40 100k 1g"

# op-amp under test: instance, output nets, control that selects the bus onto it
OPAMPS = {
    1: ("xop1", ("bpp", "bpn"), "op"),
    2: ("xop2", ("lpp", "lpn"), "lp"),
}


def probed_filter(index, mode, opamp_text, reset=False):
    """The filter core with a Tian probe on one op-amp's outputs (dm) or CMFB line (cm).

    With reset, the op-amp's reset switches land on the load side of the output probe; the
    CMFB probe leaves them inside the op-amp.
    """
    instance, outputs, _ = OPAMPS[index]
    text = (benchlib.ROOT / "spice" / "ocab_filter.spice").read_text()
    if mode == "dm":
        text = benchlib.rewire_instance(text, instance, outputs, ("prbx_p", "prbx_n"),
                                        new_cell="ocab_opamp_rprobe" if reset else None)
        if reset:
            text = text.replace(f"{instance} vdd vss", f"{instance} {' '.join(outputs)} vdd vss", 1)
        if index == 1:
            # the op-amp terminal tap sits on the amplifier side of the probe
            text = text.replace("bpp bpn bpp bpn tbusp", "bpp bpn prbx_p prbx_n tbusp")
        ports = ["prbx_p", "prbx_n"]
        extra = opamp_text
    else:
        text = benchlib.rewire_instance(text, instance, (), (), new_cell="ocab_opamp_cmprobe")
        text = text.replace(f"{instance} vdd vss", f"{instance} cmcx cmcy vdd vss", 1)
        ports = ["cmcx", "cmcy"]
        extra = opamp_text
    text = benchlib.rename_subckt(text, "ocab_filter", "ocab_filter_probe", ports)
    return extra + text


def cm_probe_opamp(netlist):
    """The op-amp with its CMFB output on cmcx and the first-stage load gates on cmc.

    The split is made device by device, so that it holds for the schematic and for the
    flat extracted netlist alike.
    """
    text = benchlib.subckt_text(netlist, "ocab_opamp")
    lines = re.sub(r"\n\+", " ", text).splitlines()
    loads = {"xa": 0, "xb": 0}
    for number, line in enumerate(lines[1:-1], start=1):
        fields = line.split()
        if not fields or fields[0][0] in "*.":
            continue
        nodes = benchlib.device_nodes(fields)
        # an extracted device may list its source first
        drains = {fields[1], fields[3]} & set(loads)
        is_load = "sg13_lv_nmos" in fields and fields[2] == "cmc" and len(drains) == 1
        for index in nodes:
            if fields[index] == "cmc" and not (is_load and index == 2):
                fields[index] = "cmcx"
        if is_load:
            loads[drains.pop()] += 1
        lines[number] = " ".join(fields)

    # each load may be drawn as several fingers, but both sides must have the same count
    if loads["xa"] == 0 or loads["xa"] != loads["xb"]:
        raise benchlib.BenchError(f"found first-stage loads on cmc in ocab_opamp with {loads['xa']} fingers on xa "
                                  f"and {loads['xb']} on xb, expected the same nonzero count")
    opamp = benchlib.rename_subckt("\n".join(lines) + "\n", "ocab_opamp", "ocab_opamp_cmprobe", [])
    # put the two probe nets first so that the filter line can name them
    return opamp.replace(".subckt ocab_opamp_cmprobe ", ".subckt ocab_opamp_cmprobe cmcx cmc ", 1)


def reset_probe_opamp(netlist):
    """The op-amp with the output ends of its reset switches on routp and routn.

    A reset switch is an NMOS on init from one output to the opposite summing node. Its
    output end moves to the load side of the probe, so that the probe breaks the reset
    path as well as the amplifier's own.
    """
    text = benchlib.subckt_text(netlist, "ocab_opamp")
    lines = re.sub(r"\n\+", " ", text).splitlines()
    paths = {("outp", "inn"): "routp", ("outn", "inp"): "routn"}
    found = {path: 0 for path in paths}
    for number, line in enumerate(lines[1:-1], start=1):
        fields = line.split()
        if not fields or fields[0][0] in "*." or "sg13_lv_nmos" not in fields or fields[2] != "init":
            continue
        for (output, summing), new in paths.items():
            if {fields[1], fields[3]} == {output, summing}:
                fields[1 if fields[1] == output else 3] = new
                found[(output, summing)] += 1
                lines[number] = " ".join(fields)

    # both sides need the same nonzero count of fingers
    counts = list(found.values())
    if counts[0] == 0 or counts[0] != counts[1]:
        raise benchlib.BenchError(f"found reset switches in ocab_opamp with {counts[0]} fingers from outp to inn "
                                  f"and {counts[1]} from outn to inp, expected the same nonzero count")
    opamp = benchlib.rename_subckt("\n".join(lines) + "\n", "ocab_opamp", "ocab_opamp_rprobe", [])
    return opamp.replace(".subckt ocab_opamp_rprobe ", ".subckt ocab_opamp_rprobe routp routn ", 1)


# probe sources and nodes as the records name them
PROBES = {
    "dm": (("vprbp", "prbx_p"), ("vprbn", "prbx_n")),
    "cm": (("vprb", "cmcx"),),
}


def return_ratio(run_folder, mode):
    """Frequency and return ratio T of one loop from its two probe records."""
    runs = []
    for name in ("run1.txt", "run2.txt"):
        data = io.read_wrdata(Path(run_folder) / name)
        runs.append([io.require(data, f"v({node})", f"i({vsrc})") for vsrc, node in PROBES[mode]])
    freq = io.require(io.read_wrdata(Path(run_folder) / "run1.txt"), "frequency")[0].real
    if mode == "dm":
        (v1p, i1p), (v1n, i1n) = runs[0]
        (v2p, i2p), (v2n, i2n) = runs[1]
        return freq, loop.tian(loop.differential(v1p, v1n), loop.differential(i1p, i1n),
                               loop.differential(v2p, v2n), loop.differential(i2p, i2n))
    (v1, i1), = runs[0]
    (v2, i2), = runs[1]
    return freq, loop.tian(v1, i1, v2, i2)


def measure(corner, folder, index, mode, codes, reset=False):
    """One loop's margin, in the integrating configuration with the op-amp's tap on the bus,
    or with reset in the reset configuration (init high) with the bus open."""
    _, _, bus = OPAMPS[index]
    ctl = dict(benchlib.NORMAL, init=1) if reset else dict(benchlib.NORMAL, **{bus: 1})
    params = {"vdd": corner.vdd, **benchlib.trim_params(*codes)}
    if mode == "cm":
        opamp = cm_probe_opamp(corner.netlist)
    else:
        opamp = reset_probe_opamp(corner.netlist) if reset else ""
    configuration = "reset" if reset else "integrating"
    deck = [benchlib.deck_head(corner, f"OCAB loop, op-amp {index}, {mode}, {configuration}", params),
            probed_filter(index, mode, opamp, reset),
            "".join(f".param ctl_{key}={value}\n" for key, value in ctl.items()),
            f".include {benchlib.ROOT / 'benches' / 'fixture_ctrl.inc'}",
            "vdrvp drvp vss dc 0.6",
            "vdrvn drvn vss dc 0.6"]
    if mode == "dm":
        deck += ["xdut vdd vss ibias inp inn bpp bpn lpp lpn tbusp tbusn",
                 "+ trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3",
                 "+ init en_lp en_bp en_op en_inj en_in pd gain0 gain1 prbx_p prbx_n ocab_filter_probe"]
        _, (out_p, out_n), _ = OPAMPS[index]
        deck += [f"vprbp prbx_p {out_p} dc 0 ac 0.5", "iprbp vss prbx_p dc 0 ac 0",
                 f"vprbn prbx_n {out_n} dc 0 ac -0.5", "iprbn vss prbx_n dc 0 ac 0"]
        probes = [("vprbp", "iprbp", "prbx_p", 0.5), ("vprbn", "iprbn", "prbx_n", -0.5)]
    else:
        deck += ["xdut vdd vss ibias inp inn bpp bpn lpp lpn tbusp tbusn",
                 "+ trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3",
                 "+ init en_lp en_bp en_op en_inj en_in pd gain0 gain1 cmcx cmcy ocab_filter_probe"]
        deck += ["vprb cmcx cmcy dc 0 ac 1", "iprb vss cmcx dc 0 ac 0"]
        probes = [("vprb", "iprb", "cmcx", 1.0)]

    deck += benchlib.gain_nodesets("xdut")

    # run 1 injects voltage, run 2 current
    deck.append(".control")
    deck += [SWEEP, "wrdata run1.txt " + " ".join(f"v({node}) i({vsrc})" for vsrc, _, node, _ in probes)]
    for vsrc, isrc, _, amplitude in probes:
        deck += [f"alter {vsrc} acmag=0", f"alter {isrc} acmag={abs(amplitude)}"]
        if amplitude < 0:
            deck.append(f"alter {isrc} acphase=180")
    deck += [SWEEP, "wrdata run2.txt " + " ".join(f"v({node}) i({vsrc})" for vsrc, _, node, _ in probes),
             ".endc", ".end"]
    run_folder = Path(folder) / f"op{index}_{mode}{'_reset' if reset else ''}"
    benchlib.run_ngspice(run_folder, "loop", "\n".join(deck) + "\n")
    margin = loop.phase_margin(*return_ratio(run_folder, mode))
    benchlib.log(f"op-amp {index} {mode}, {configuration}: margin {margin.pm_deg:.1f} deg "
                 f"at {margin.f_unity_hz / 1e6:.3f} MHz")
    return margin


def main(single):
    corner = benchlib.Corner()
    codes = benchlib.trim_search(corner, corner.folder / "trim")[:2]

    # the drawn op-amp's own configuration asks for op-amp 1's differential loop alone
    if single:
        benchlib.report(pm_deg=measure(corner, corner.folder, 1, "dm", codes).pm_deg)
        return

    figures = {}
    for index in (1, 2):
        figures[f"pm_op{index}_deg"] = measure(corner, corner.folder, index, "dm", codes).pm_deg
        figures[f"pm_cm{index}_deg"] = measure(corner, corner.folder, index, "cm", codes).pm_deg

    # reset configuration, init high and the bus open
    for index in (1, 2):
        figures[f"pm_op{index}_reset_deg"] = measure(corner, corner.folder, index, "dm", codes, reset=True).pm_deg
        figures[f"pm_cm{index}_reset_deg"] = measure(corner, corner.folder, index, "cm", codes, reset=True).pm_deg
    benchlib.report(**figures)


if __name__ == "__main__":
    benchlib.run("loop", main, "--opamp" in sys.argv[1:])
