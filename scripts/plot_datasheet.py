#!/usr/bin/env python3
"""OCAB datasheet plots"""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import FuncFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "meas"), str(ROOT / "benches")]
import benchlib  # noqa: E402
import loop as loop_bench  # noqa: E402
import thd as thd_bench  # noqa: E402
from ocabmeas import ac, io, loop, results, spectrum, steps  # noqa: E402

PAIR = re.compile(r"pair \((\d+),(\d+)\)")
LOOP_FIGURE = re.compile(r"^loop\.pm_(op|cm)(\d)_deg$")
# A figure recomputed from its record must agree with values.csv to this, which prints six digits
AGREE = 0.01
PLAIN = FuncFormatter(lambda value, _: f"{value:g}")


class Run:
    def __init__(self, folder, config, out, corners):
        self.folder = folder
        self.spec = folder / "spec"
        self.config = results.load_config(config)
        self.out = out
        self.corners = corners or self.config.corners
        unknown = [corner for corner in self.corners if corner not in self.config.corners]
        if unknown:
            raise ValueError(f"unknown corner(s) {', '.join(unknown)}")
        self._values = None

    @property
    def values(self):
        if self._values is None:
            self._values = results.read_values(self.spec / "values.csv", self.config)
        return self._values

    def row(self, figure):
        found = [row for row in self.config.rows if row.figure == figure]
        if len(found) != 1:
            raise ValueError(f"{len(found)} rows of the configuration print {figure}")
        return found[0]

    def figures(self, row):
        if row.name not in self.values:
            raise ValueError(f"the run has no figure of row {row.name}")
        return self.values[row.name]

    def save(self, figure, name):
        path = self.out / name
        figure.savefig(path)
        plt.close(figure)
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)


def chosen_pair(folder):
    log = (folder / "command.log").read_text()
    found = PAIR.search(log)
    if not found:
        raise ValueError(f"{folder / 'command.log'} names no trim pair")
    return int(found.group(1)), int(found.group(2))


def trim_record(folder):
    """Trim pair, frequency, bandpass and lowpass of the pair that a bench's trim search picked."""
    code1, code2 = chosen_pair(folder)
    path = folder / "trim" / f"ac_{code1}_{code2}.txt"
    data = io.read_wrdata(path)
    if "hlp" not in data:
        raise ValueError(f"{path} holds no lowpass (hlp): the run predates the lowpass record, "
                         "so rerun the trim bench")
    freq, hbp, hlp = io.require(data, "frequency", "hbp", "hlp")
    return (code1, code2), freq.real, hbp, hlp


def record_corner(where):
    return where.split()[0]


def bandpass(run):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.2), dpi=100, sharex=True)
    for corner in run.corners:
        folder = run.spec / "trim" / corner
        if not folder.is_dir():
            raise ValueError(f"the run has no trim folder {folder} (--corners plots fewer corners)")
        print(f"bandpass: reading {folder}", flush=True)
        (code1, code2), freq, hbp, hlp = trim_record(folder)
        label = f"{corner}, pair ({code1},{code2})"
        upper.semilogx(freq / 1e3, 20 * np.log10(np.abs(hbp)), label=label)
        lower.semilogx(freq / 1e3, 20 * np.log10(np.abs(hlp)), label=label)
    every = tuple(run.corners) == run.config.corners
    upper.set_title("Bandpass and lowpass response at " + ("each corner's trim pair" if every else
                    f"the trim pair of {', '.join(run.corners)}"), fontsize=10)
    upper.set_ylim(-35, 3)
    upper.set_ylabel("bandpass gain (dB)")
    lower.set_ylim(-45, 3)
    lower.set_ylabel("lowpass gain (dB)")
    lower.set_xlabel("frequency (kHz)")
    lower.set_xlim(3, 50)
    lower.xaxis.set_major_formatter(PLAIN)
    lower.xaxis.set_minor_formatter(FuncFormatter(lambda value, _: f"{value:g}" if value in (3, 5, 20, 30, 50) else ""))
    upper.legend(fontsize=7, loc="upper right")
    for axes in (upper, lower):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    run.save(figure, "bandpass.png")


def thd_spectrum(run):
    # Pick the corner with the worst THD
    row = run.row("thd.thd_db")
    worst = results.worst(row, run.figures(row))
    corner = record_corner(worst.where)
    folder = run.spec / "thd" / corner
    print(f"thd_spectrum: worst THD {worst.value:g} dB at {worst.where}, reading {folder}", flush=True)

    # Recompute f0 and THD as the bench did
    code1, code2 = chosen_pair(folder)
    data = io.read_wrdata(folder / "trim" / f"ac_{code1}_{code2}.txt")
    freq, hbp = io.require(data, "frequency", "hbp")
    f0 = ac.bandpass(freq.real, hbp).f0
    data = io.read_wrdata(folder / "tran" / "thd.txt")
    t, vbp = (vector.real for vector in io.require(data, "time", "vbp"))
    periods = thd_bench.PERIODS
    thd = spectrum.thd_db(t, vbp, f0, periods)
    if abs(thd - worst.value) > AGREE:
        raise ValueError(f"THD from {folder} is {thd:.4f} dB, values.csv gives {worst.value:g} dB")

    # Draw every bin against the fundamental
    freq, power = spectrum.line_power(t, vbp, f0, periods)
    level = 10 * np.log10(np.maximum(power, 1e-30) / power[periods])
    shown = freq <= 10.5 * f0
    harmonics = np.array([periods * k for k in spectrum.HARMONICS])
    floor = min(level[harmonics].min() - 15, -100)
    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    axes.vlines(freq[shown] / 1e3, floor, level[shown], color="0.6", linewidth=0.8)
    axes.plot(freq[periods] / 1e3, 0, "o", color="C0", label=f"fundamental, {f0 / 1e3:.3f} kHz")
    axes.plot(freq[harmonics] / 1e3, level[harmonics], "o", color="C3",
              label=f"harmonics 2 to 9, THD {thd:.1f} dB")
    for order, index in zip(spectrum.HARMONICS, harmonics):
        axes.annotate(str(order), (freq[index] / 1e3, level[index]), textcoords="offset points",
                      xytext=(0, 5), ha="center", fontsize=7)
    axes.set_title(f"Bandpass output spectrum at {corner}, the worst THD\n"
                   f"{4 * thd_bench.AMPLITUDE:g} Vpp differential tone at f0, trim pair ({code1},{code2}), "
                   f"last {periods} periods",
                   fontsize=10)
    axes.set_xlim(0, 10.5 * f0 / 1e3)
    axes.set_ylim(floor, 10)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level against the fundamental (dBc)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    run.save(figure, "thd_spectrum.png")


def loop_gain(run):
    # Pick the corner of the least margin over the four loop rows
    loops = []
    for row in run.config.rows:
        found = LOOP_FIGURE.match(row.figure)
        if found:
            kind, index = found.groups()
            loops.append((row, f"op{index}_{'dm' if kind == 'op' else 'cm'}"))
    if not loops:
        raise ValueError("the configuration has no loop rows")
    least = min(((row, record, results.worst(row, run.figures(row))) for row, record in loops),
                key=lambda item: item[2].margin)
    corner = record_corner(least[2].where)
    print(f"loop_gain: least margin {least[2].margin:.2f} deg in {least[0].name} at {corner}", flush=True)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), dpi=100, sharex=True)
    for number, (row, record) in enumerate(loops):
        folder = run.spec / "loop" / corner / record
        print(f"loop_gain: reading {folder}", flush=True)
        freq, ratio = loop_bench.return_ratio(folder, record[-2:])
        margin = loop.phase_margin(freq, ratio)
        figure_at_corner = [item.value for item in run.figures(row) if item.where == corner]
        if not figure_at_corner or abs(figure_at_corner[0] - margin.pm_deg) > AGREE:
            raise ValueError(f"margin from {folder} is {margin.pm_deg:.4f} deg, values.csv gives "
                             f"{figure_at_corner[0] if figure_at_corner else 'none'} at {corner}")

        # Draw magnitude and unwrapped phase, the unity-gain point marked
        # The two op-amps' curves nearly coincide, so op-amp 1 is drawn wide and pale beneath op-amp 2
        color = f"C{number}"
        line = dict(linewidth=4, alpha=0.45) if record[2] == "1" else dict(linewidth=1.2)
        name = f"op-amp {record[2]} {'differential' if record.endswith('dm') else 'CMFB'}"
        phase = np.degrees(np.unwrap(np.angle(ratio)))
        phase_unity = margin.pm_deg - 180
        upper.semilogx(freq, 20 * np.log10(np.abs(ratio)), color=color, **line,
                       label=f"{name}: {margin.pm_deg:.1f} deg at {margin.f_unity_hz / 1e6:.2f} MHz")
        upper.plot(margin.f_unity_hz, 0, "o", color=color)
        lower.semilogx(freq, phase, color=color, **line)
        lower.plot(margin.f_unity_hz, phase_unity, "o", color=color)
        lower.vlines(margin.f_unity_hz, -180, phase_unity, color=color, linewidth=2, alpha=0.5)
    upper.axhline(0, color="0.3", linewidth=0.8)
    lower.axhline(-180, color="0.3", linewidth=0.8)
    upper.set_title(f"Loop gain at {corner}, the least phase margin to its limit", fontsize=10)
    upper.set_ylabel("|T| (dB)")
    upper.set_ylim(-40, 50)
    upper.legend(fontsize=7, loc="upper right", title="phase margin at unity gain", title_fontsize=7)
    lower.set_ylabel("phase of T (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.set_ylim(-270, 0)
    lower.set_yticks(range(-270, 1, 45))
    for axes in (upper, lower):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    run.save(figure, "loop_gain.png")


def startup(run):
    data = io.read_wrdata(run.spec / "startup" / "typ_1p20V_27C" / "tran" / "startup.txt")
    time, idd, cm1, cm2 = io.require(data, "time", "idd", "cm1", "cm2")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=100, sharex=True)
    upper.plot(time.real * 1e3, idd.real * 1e6)
    upper.set_ylabel("supply current (uA)")
    upper.set_ylim(0, 150)
    upper.grid(True, alpha=0.3)
    lower.plot(time.real * 1e3, cm1.real, label="op-amp 1")
    lower.plot(time.real * 1e3, cm2.real, label="op-amp 2")
    lower.set_xlabel("time (ms)")
    lower.set_ylabel("output common mode (V)")
    lower.grid(True, alpha=0.3)
    lower.legend(fontsize=7)
    figure.tight_layout()
    run.save(figure, "startup.png")


def gain_steps(run, corner="typ_1p20V_27C"):
    folder = run.spec / "gain" / corner
    print(f"gain_steps: reading {folder}", flush=True)
    code1, code2 = chosen_pair(folder)
    row = run.row("gain.step_q")
    reported = [item.value for item in run.figures(row) if item.where == corner]
    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    qs = []
    for step in range(benchlib.GAIN_STEPS):
        data = io.read_wrdata(folder / "gain" / f"step_{step}.txt")
        freq, hbp = io.require(data, "frequency", "hbp")
        measured = ac.bandpass(freq.real, hbp)
        qs.append(measured.q)
        axes.semilogx(freq.real / 1e3, 20 * np.log10(np.abs(hbp)),
                      label=f"step {step}: {measured.peak_db:+.2f} dB at {measured.f0 / 1e3:.2f} kHz, Q {measured.q:.2f}")

    # Check the records against the run's own figure
    nearest = steps.nearest_limit(qs, row.minimum, row.maximum)
    if not reported or abs(nearest - reported[0]) > AGREE:
        raise ValueError(f"Q from {folder} is {nearest:.4f}, values.csv gives {reported[0] if reported else 'none'}")
    axes.set_title(f"Bandpass response at each gain step, {corner}, trim pair ({code1},{code2})", fontsize=10)
    axes.set_xlim(3, 50)
    axes.set_ylim(-35, 21)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("bandpass gain (dB)")
    axes.xaxis.set_major_formatter(PLAIN)
    axes.xaxis.set_minor_formatter(FuncFormatter(lambda value, _: f"{value:g}" if value in (3, 5, 20, 30, 50) else ""))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    run.save(figure, "gain_steps.png")


PLOTS = {"bandpass": bandpass, "gain_steps": gain_steps, "thd_spectrum": thd_spectrum, "loop_gain": loop_gain, "startup": startup}


def main():
    parser = argparse.ArgumentParser(description="Plot the datasheet curves from a signoff run of signoff/ocab.toml.")
    parser.add_argument("run", type=Path, nargs="?", default=ROOT / "build" / "signoff" / "ocab")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "ocab.toml")
    parser.add_argument("--only", action="append", choices=list(PLOTS), help="make this plot alone (repeatable)")
    parser.add_argument("--corners", help="corners of the bandpass plot, with commas between them (default: every corner)")
    args = parser.parse_args()
    run = Run(args.run, args.config, args.out, args.corners.split(",") if args.corners else None)

    # Make every plot that the run allows, then fail if any was left out
    failed = []
    for name in args.only or PLOTS:
        try:
            PLOTS[name](run)
        except (OSError, ValueError) as error:
            print(f"plot_datasheet: {name}.png not made: {error}", file=sys.stderr, flush=True)
            failed.append(name)
    if failed:
        print(f"plot_datasheet: {len(failed)} of {len(args.only or PLOTS)} plots not made", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
