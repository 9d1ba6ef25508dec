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

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))
from ocabmeas import io  # noqa: E402

CORNERS = ("typ_1p20V_27C", "slow_1p08V_m40C", "fast_1p32V_125C")
PAIR = re.compile(r"pair \((\d+),(\d+)\)")


def chosen_pair(folder):
    log = (folder / "command.log").read_text()
    found = PAIR.search(log)
    if not found:
        raise ValueError(f"{folder / 'command.log'} names no trim pair")
    return int(found.group(1)), int(found.group(2))


def bandpass(run, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner in CORNERS:
        folder = run / "spec" / "trim" / corner
        code1, code2 = chosen_pair(folder)
        data = io.read_wrdata(folder / "trim" / f"ac_{code1}_{code2}.txt")
        freq, response = io.require(data, "frequency", "hbp")
        axes.semilogx(freq.real / 1e3, 20 * np.log10(np.abs(response)), label=f"{corner}, pair ({code1},{code2})")
    axes.set_xlim(6, 24)
    axes.set_ylim(-25, 3)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("bandpass gain (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "bandpass.png")
    print(f"wrote {out / 'bandpass.png'}")


def startup(run, out):
    data = io.read_wrdata(run / "spec" / "startup" / "typ_1p20V_27C" / "tran" / "startup.txt")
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
    figure.savefig(out / "startup.png")
    print(f"wrote {out / 'startup.png'}")


def main():
    parser = argparse.ArgumentParser(description="Plot the datasheet curves from a signoff run of signoff/ocab.toml.")
    parser.add_argument("run", type=Path, nargs="?", default=ROOT / "build" / "signoff" / "ocab")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()
    bandpass(args.run, args.out)
    startup(args.run, args.out)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
