"""OCAB command bench steps"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))

import numpy as np  # noqa: E402

from ocabmeas import ac, io, trim  # noqa: E402

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
# ngspice warns of a singular matrix and recovers by gmin stepping, so only these stop a bench
ERROR_PATTERNS = re.compile(
    r"(^Error|error:|fatal|timestep too small|simulation\(s\) aborted|doAnalyses|"
    r"failed!|could not find|no such|unknown subckt|undefined|cannot compute)",
    re.IGNORECASE | re.MULTILINE,
)


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"# {message}", file=sys.stderr, flush=True)


class Corner:
    """The corner that signoff hands to a command bench."""

    def __init__(self):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(key)]
        if missing:
            raise BenchError("not started by signoff: " + ", ".join(missing) + " unset")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.name = os.environ.get("SIGNOFF_CORNER", "corner")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")


def write_spiceinit(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set wr_singlescale", "set wr_vecnames"]
    for name in OSDI:
        path = pdk / name
        if not path.is_file():
            raise BenchError(f"missing model library {path}")
        lines.append(f"osdi {path}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


CELLS = ("ocab_opamp", "ocab_bias", "ocab_capbank", "ocab_resistors", "ocab_testmux", "ocab_clamp", "ocab_gain", "ocab_testreg")


def schematic_includes(netlist):
    """Schematic netlists of the cells that the configuration under test doesn't hand over."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.I | re.M))
    includes = []
    for cell in CELLS:
        if cell not in defined:
            path = ROOT / "build" / "netlist" / f"{cell}.spice"
            if not path.is_file():
                raise BenchError(f"missing {path} (run make netlists)")
            includes.append(f".include {path}")
    return includes


FIXTURE_BIAS = "ibias vdd ibias 5u"
FIXTURE_POWER_DOWN = "vpd s_pd vss 0"


def fixture_lines(bias=None, power_down=None):
    """The fixture's include, or its text inline with the bias or power-down source replaced."""
    path = ROOT / "benches" / "fixture.inc"
    if bias is None and power_down is None:
        return [f".include {path}"]
    lines = path.read_text().splitlines()
    for line, replacement in ((FIXTURE_BIAS, bias), (FIXTURE_POWER_DOWN, power_down)):
        if lines.count(line) != 1:
            raise BenchError(f"{path} holds no single line '{line}'")
        if replacement is not None:
            lines[lines.index(line)] = replacement
    return lines


def deck_head(corner, title, params, supply=None, bias=None, power_down=None):
    """Title, models, cells, compositions, supply and fixture of a bench deck."""
    lines = [f"* {title}",
             f".include {corner.header}",
             f".include {corner.netlist}",
             *schematic_includes(corner.netlist),
             f".include {ROOT / 'spice' / 'ocab_filter.spice'}",
             f".include {ROOT / 'spice' / 'ocab.spice'}",
             *fixture_lines(bias, power_down),
             supply or "vsup vdd 0 {vdd}"]
    params = {**gain_params(gain_step()), **params}
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def input_cm():
    """Input common mode in volts, 0.6 unless OCAB_INPUT_CM sets another within 0.3 to 0.7."""
    text = os.environ.get("OCAB_INPUT_CM", "0.6")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"OCAB_INPUT_CM is not a number: {text!r}") from None
    if not 0.3 <= value <= 0.7:
        raise BenchError(f"OCAB_INPUT_CM {value} V lies outside the input range of 0.3 to 0.7 V")
    return value


GAIN_STEPS = 4
GAIN_STEP_DB = 6.0


def gain_step():
    """The gain step that every bench but the gain bench runs at, 0 unless OCAB_GAIN_STEP names 0 to 3."""
    text = os.environ.get("OCAB_GAIN_STEP", "0")
    if text not in {str(step) for step in range(GAIN_STEPS)}:
        raise BenchError(f"OCAB_GAIN_STEP is not a step from 0 to {GAIN_STEPS - 1}: {text!r}")
    return int(text)


def gain_params(step):
    if step not in range(GAIN_STEPS):
        raise BenchError(f"gain step {step} lies outside 0 to {GAIN_STEPS - 1}")
    return {"gain_b0": step & 1, "gain_b1": step >> 1 & 1}


def alter_gain(step, vdd):
    return [f"alter vgain{bit} dc={vdd * value}" for bit, value in enumerate(gain_params(step).values())]


def trim_params(code1, code2):
    bits = {}
    for bank, code in ((1, code1), (2, code2)):
        for bit in range(4):
            bits[f"trim{bank}_b{bit}"] = (code >> bit) & 1
    return bits


def run_ngspice(folder, name, text):
    # signoff bounds each bench's time, so no time-out of its own here
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    logfile = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError("ngspice is not installed") from error
    output = result.stdout + result.stderr
    logfile.write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {result.returncode}, see {logfile}")
    found = ERROR_PATTERNS.search(output)
    if found:
        line = output[found.start():].splitlines()[0]
        raise BenchError(f"{name}: {line.strip()} (see {logfile})")
    return output


def filter_core(ctl):
    """The filter core under test with its control lines held by the fixture."""
    params = {f"ctl_{key}": value for key, value in ctl.items()}
    text = "".join(f".param {key}={value}\n" for key, value in params.items())
    # The kit draws mismatch instance by instance in netlist order, so the core comes
    # first here as in the whole-chip decks, and every deck of one sample sees one chip.
    text += ("xdut vdd vss ibias inp inn bpp bpn lpp lpn tbusp tbusn\n"
             "+ trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3\n"
             "+ init en_lp en_bp en_op en_inj en_in pd gain0 gain1 ocab_filter\n")
    text += f".include {ROOT / 'benches' / 'fixture_ctrl.inc'}\n"
    text += "".join(line + "\n" for line in gain_nodesets("xdut"))
    return text


GAIN_ARMS = ("arm_ap", "arm_an", "arm_bp", "arm_bn", "arm_cp", "arm_cn")


def gain_nodesets(cell):
    """Start points at the input level for the far ends of the gain branches in the cell instance named.

    An off branch reaches its far end only through its rhigh string, and at ss, 1.08 V, 125 C the
    operating point can step those nodes far enough for the kit's resistor model to return NaN.
    The start point is released before the operating point is solved again.
    """
    return [f".nodeset v({cell}.xgain.{arm})={input_cm()}" for arm in GAIN_ARMS]


NORMAL = dict(init=0, lp=0, bp=0, op=0, inj=0, **{"in": 1})


def alter_trim(code1, code2, vdd):
    lines = []
    for key, value in trim_params(code1, code2).items():
        bank, bit = key[4], key[-1]
        lines.append(f"alter vtrim{bank}{bit} dc={vdd * value}")
    return lines


def trim_sweeps(corner, folder, points_per_decade=400):
    """A function that sweeps the bandpass at the pairs asked, one deck a call, and gives each pair's row.

    A row is (code1, code2, f0, q, peak_db), or None for a pair whose peak lies outside the sweep.
    """
    calls = []

    def sweep(pairs):
        calls.append(pairs)
        body = [deck_head(corner, "OCAB trim search", {"vdd": corner.vdd, **trim_params(0, 0)}),
                filter_core(NORMAL),
                f"vdrvp drvp vss dc {input_cm()} ac 0.5",
                f"vdrvn drvn vss dc {input_cm()} ac -0.5",
                ".control"]
        for code1, code2 in pairs:
            body += alter_trim(code1, code2, corner.vdd)
            body += [f"ac dec {points_per_decade} 2k 80k",
                     "let hbp = v(bpp) - v(bpn)",
                     "let hlp = v(lpp) - v(lpn)",
                     f"wrdata ac_{code1}_{code2}.txt hbp hlp",
                     "destroy all"]
        body += [".endc", ".end"]
        run_ngspice(folder, f"trim_{len(calls)}", "\n".join(body) + "\n")
        rows = {}
        for code1, code2 in pairs:
            data = io.read_wrdata(Path(folder) / f"ac_{code1}_{code2}.txt")
            freq, response = io.require(data, "frequency", "hbp")
            # a pair whose peak lies outside the sweep can't be nearest 12 kHz; any other failure stops the search
            try:
                rows[(code1, code2)] = (code1, code2, *ac.bandpass(freq.real, response))
            except ValueError as error:
                if "end of the sweep" not in str(error):
                    raise
                log(f"pair ({code1},{code2}) peaks outside 2 to 80 kHz")
                rows[(code1, code2)] = None
        return rows

    return sweep


def trim_search(corner, folder, points_per_decade=400):
    """The trim pair that the architecture's rule names from the walk over all 46 pairs.

    The walk's ends predict the pair and its neighbours confirm it (trim.search), which picks
    the same pair from fewer sweeps.
    """
    try:
        chosen, swept = trim.search(trim_sweeps(corner, folder, points_per_decade))
    except ValueError as error:
        raise BenchError(f"trim search: {error}") from error
    log(f"trim at {corner.name}, input at {input_cm()} V: pair ({chosen[0]},{chosen[1]}), "
        f"f0 {chosen[2]:.1f} Hz, Q {chosen[3]:.2f}, peak {chosen[4]:.2f} dB, from {len(swept)} sweeps")
    return chosen


def report(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def run(name, main, *args):
    """Run a bench's main, turning a failed simulation or measurement into exit status 1."""
    try:
        main(*args)
    except (BenchError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def subckt_text(path, name):
    """The text of one subcircuit in a netlist file, from .subckt to .ends."""
    lines = Path(path).read_text().splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I)), None)
    if start is None:
        raise BenchError(f"no subcircuit {name} in {path}")
    end = next((i for i in range(start, len(lines)) if re.match(r"\.ends", lines[i], re.I)), None)
    if end is None:
        raise BenchError(f"subcircuit {name} in {path} has no .ends")
    return "\n".join(lines[start:end + 1]) + "\n"


def rewire_instance(text, instance, old_nets, new_nets, new_cell=None):
    """Reconnect the trailing nets of one instance line (continuations joined first)."""
    joined = re.sub(r"\n\+", " ", text)
    pattern = re.compile(rf"^({instance}\s.*)$", re.I | re.M)
    found = pattern.findall(joined)
    if len(found) != 1:
        raise BenchError(f"instance {instance} found {len(found)} times")
    fields = found[0].split()
    cell = fields[-1]
    nets = fields[1:-1]
    for old, new in zip(old_nets, new_nets):
        if old not in nets:
            raise BenchError(f"instance {instance} has no net {old}")
        nets[nets.index(old)] = new
    line = " ".join([fields[0]] + nets + [new_cell or cell])
    return joined.replace(found[0], line)


def device_nodes(fields):
    """Indices of the node fields of one netlist line: two for R, C and L, else all up to the model."""
    if fields[0][0].upper() in "RCL":
        return range(1, 3)
    named = next((i for i, field in enumerate(fields) if "=" in field), len(fields))
    return range(1, named - 1)


def device_lines(text):
    """Fields of each device line of a subcircuit's text, continuations joined."""
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if fields and fields[0][0] not in "*.":
            yield fields


def rename_subckt(text, old, new, extra_ports):
    header = re.compile(rf"^\.subckt\s+{old}\s(.*)$", re.I | re.M)
    if not header.search(text):
        raise BenchError(f"no .subckt {old}")
    text = header.sub(lambda m: f".subckt {new} {m.group(1)} {' '.join(extra_ports)}", text, count=1)
    return re.sub(rf"^\.ends\s+{old}\b", f".ends {new}", text, flags=re.I | re.M)


EDGE = 1e-9


def pwl(points, ramp=None):
    """A PWL source text from (time, value) levels, each change a 1 ns edge ending at its time.

    With ramp = (time, value), the source first rises linearly from 0 to that point.
    """
    text = ["0 0", f"{ramp[0]:.9g} {ramp[1]:.6g}"] if ramp else []
    last = ramp
    if ramp:
        points = [point for point in points if point[0] > ramp[0]]
    for time, value in points:
        if last is not None and value != last[1] and time - EDGE > last[0]:
            text.append(f"{time - EDGE:.9g} {last[1]:.6g}")
        text.append(f"{time:.9g} {value:.6g}")
        last = (time, value)
    return "pwl(" + " ".join(text) + ")"


class Serial:
    """Level schedules of the serial port; bit 2 is shifted in first."""

    def __init__(self, vdd, period=1e-6, ramp=0.0):
        self.vdd = vdd
        self.period = period
        self.clk = [(0.0, 0.0)]
        # tcs_n idles high, so it follows a supply ramp up
        self.ramp = (ramp, vdd) if ramp else None
        self.cs_n = [(0.0, vdd)]
        self.data = [(0.0, 0.0)]

    def write(self, start, code):
        period, vdd = self.period, self.vdd
        self.cs_n.append((start, 0.0))
        for index, bit in enumerate((code >> 2 & 1, code >> 1 & 1, code & 1)):
            slot = start + (index + 0.5) * period
            self.data.append((slot, vdd * bit))
            self.clk.append((slot + 0.4 * period, vdd))
            self.clk.append((slot + 0.8 * period, 0.0))
        self.cs_n.append((start + 4 * period, vdd))
        return start + 5 * period

    def sources(self):
        return "\n".join([f"vtclk s_tclk vss {pwl(self.clk)}", "rtclk s_tclk tclk 1k",
                          f"vtcs s_tcs vss {pwl(self.cs_n, self.ramp)}",
                          "rtcs s_tcs tcs_n 1k",
                          f"vtdi s_tdi vss {pwl(self.data)}", "rtdi s_tdi tdi 1k"])


def reset_source(vdd, release):
    return "\n".join([f"vrst s_rst vss {pwl([(0.0, 0.0), (release, vdd)])}", "rrst s_rst rst_n 1k"])


def idle_serial():
    return ["vtclk tclk vss 0", "vtcs tcs_n vss {vdd}", "vtdi tdi vss 0"]


def idle_port(vdd, release=5e-6):
    """rst_n released early and the serial port left idle, so the register stays at 000."""
    return [reset_source(vdd, release), *idle_serial()]


def window_means(t, window, *vectors):
    """Mean of each vector over the window (start, stop) of a transient."""
    inside = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"too few points in the window {window[0]:.6g} to {window[1]:.6g} s")
    return [float(np.mean(vector.real[inside])) for vector in vectors]


CM_RATIO = 0.32  # the vcm divider, 8 of its 25 units


def common_mode(t, window, vdd, *cms):
    """Largest common-mode error from 0.32 vdd over a window, and how far the means moved between its halves."""
    error = max(abs(cm - CM_RATIO * vdd) for cm in window_means(t, window, *cms))
    first, second = half_means(t, window, *cms)
    moved = max(abs(b - a) for a, b in zip(first, second))
    return error, moved


def require_steady(moved_pct, limit_pct, what="a tone"):
    """Fail a bench whose tone moved more than the limit between its last two windows."""
    if abs(moved_pct) > limit_pct:
        raise BenchError(f"record not steady, {what} moved {moved_pct:+.3f}% (limit {limit_pct}%)")


def half_means(t, window, *vectors):
    """Means of each vector over the first and the second half of a window, as two lists."""
    middle = (window[0] + window[1]) / 2
    return window_means(t, (window[0], middle), *vectors), window_means(t, (middle, window[1]), *vectors)


def bandpass_transient(corner, name, codes, stimulus, stop, max_step, gain=None):
    """Time and differential bandpass output of the whole chip through one transient."""
    t, vbp = chip_transient(corner, corner.folder / "tran", name, codes, stimulus, stop, max_step,
                            {"vbp": "v(bpp) - v(bpn)"}, ["v(bpp)", "v(bpn)"], gain=gain, klu=True)
    return t, vbp.real


def chip_instance():
    # Each digital pin carries its pad capacitance; without it ngspice's step control
    # fails on the 1 kOhm sources' edges.
    pins = ("rst_n", "pd", "tclk", "tcs_n", "tdi", "tdo", "gain0", "gain1")
    return "\n".join(["xdut vdd vss ibias inp inn bpp bpn lpp lpn tbusp tbusn",
                      "+ trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3 gain0 gain1",
                      "+ rst_n pd tclk tcs_n tdi tdo ocab"] + [f"cpad_{pin} {pin} vss 0.5p" for pin in pins]
                     + gain_nodesets("xdut.xcore"))


def tone(name, node, offset, amplitude, freq, delay=0.0, ref="vss"):
    return f"{name} {node} {ref} sin({offset} {amplitude:.6g} {freq:.9g} {delay:.9g} 0 0)"


def undriven_inputs(stimulus):
    """The fixture's driver nodes (drvp, drvn) on which no voltage source of the stimulus lands."""
    driven = set()
    for line in "\n".join(stimulus).splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0][0].lower() == "v":
            driven.update(fields[1:3])
    return [node for node in ("drvp", "drvn") if node not in driven]


def chip_transient(corner, folder, name, codes, stimulus, stop, max_step, vectors, saves, supply=None, uic=False,
                   bias=None, power_down=None, gain=None, klu=False):
    """Run the whole chip with its register through one transient and read the named vectors.

    saves names what the vectors need; with uic every node starts at zero. bias and
    power_down replace the fixture's bias and power-down sources, and gain sets a gain step.
    klu solves with ngspice's KLU, which halves a steady tone's run at the slow corner but
    takes about four times as long over a power-up at typical.
    """
    undriven = undriven_inputs(stimulus)
    if undriven:
        raise BenchError(f"{name}: no source drives {', '.join(undriven)}, so the input pins would float")
    params = {"vdd": corner.vdd, **trim_params(*codes), **(gain_params(gain) if gain is not None else {})}
    lets = [f"let {vector} = {expression}" for vector, expression in vectors.items()]
    deck = [deck_head(corner, f"OCAB {name}", params, supply, bias, power_down), chip_instance(), *stimulus,
            *([".option klu"] if klu else []), ".control",
            "save " + " ".join(saves),
            f"tran {max_step / 4:.6g} {stop:.9g} 0 {max_step:.6g}{' uic' if uic else ''}",
            *lets,
            f"wrdata {name}.txt " + " ".join(vectors),
            ".endc", ".end"]
    run_ngspice(folder, name, "\n".join(deck) + "\n")
    data = io.read_wrdata(Path(folder) / f"{name}.txt")
    return (data["time"].real, *io.require(data, *vectors))
