"""OCAB gain-step bench"""

import os
import sys
from pathlib import Path

import benchlib
import thd
from ocabmeas import ac, io, steps

Q_BAND = (8.5, 11.5)
OUTPUT_VPP = 0.5
OUTPUT_TOLERANCE = 0.05
RANGE_LEVELS = [round(0.2 + 0.05 * index, 2) for index in range(15)]
RANGE_TOLERANCE_DB = 0.1


def sweep_steps(corner, folder, codes):
    """f0, Q and peak gain of the bandpass at each gain step, from one deck at the trimmed pair."""
    params = {"vdd": corner.vdd, **benchlib.trim_params(*codes), **benchlib.gain_params(0)}
    body = [benchlib.deck_head(corner, "OCAB gain steps", params),
            benchlib.filter_core(benchlib.NORMAL),
            f"vdrvp drvp vss dc {benchlib.input_cm()} ac 0.5",
            f"vdrvn drvn vss dc {benchlib.input_cm()} ac -0.5",
            ".control"]
    for step in range(benchlib.GAIN_STEPS):
        body += benchlib.alter_gain(step, corner.vdd)
        body += ["ac dec 400 2k 80k",
                 "let hbp = v(bpp) - v(bpn)",
                 "let hlp = v(lpp) - v(lpn)",
                 f"wrdata step_{step}.txt hbp hlp",
                 "destroy all"]
    body += [".endc", ".end"]
    benchlib.run_ngspice(folder, "steps", "\n".join(body) + "\n")

    rows = []
    for step in range(benchlib.GAIN_STEPS):
        data = io.read_wrdata(Path(folder) / f"step_{step}.txt")
        freq, response = io.require(data, "frequency", "hbp")
        rows.append(ac.bandpass(freq.real, response))
        benchlib.log(f"step {step}: f0 {rows[-1].f0:.1f} Hz, Q {rows[-1].q:.3f}, peak {rows[-1].peak_db:+.3f} dB")
    return rows


def common_mode_ranges(corner, folder, codes):
    """Each step's input common-mode range, where its peak gain stays within 0.1 dB of that at 0.6 V.

    The sweep runs from 0.2 to 0.9 V, past the architecture's 0.3 to 0.7 V, to show where each
    step ends. Each level also prints op-amp 1's summing-node level.
    """
    params = {"vdd": corner.vdd, **benchlib.trim_params(*codes), **benchlib.gain_params(0)}
    body = [benchlib.deck_head(corner, "OCAB gain steps over the input common mode", params),
            benchlib.filter_core(benchlib.NORMAL),
            "vdrvp drvp vss dc 0.6 ac 0.5",
            "vdrvn drvn vss dc 0.6 ac -0.5",
            ".control"]
    for level in RANGE_LEVELS:
        body += [f"alter vdrvp dc={level}", f"alter vdrvn dc={level}"]
        for step in range(benchlib.GAIN_STEPS):
            name = f"{round(level * 1000)}_{step}"
            body += benchlib.alter_gain(step, corner.vdd)
            body += ["op",
                     "let summing = (v(xdut.s1p) + v(xdut.s1n)) / 2",
                     f'echo "summing_{name} = $&summing"',
                     "destroy all",
                     "ac dec 400 2k 80k",
                     "let hbp = v(bpp) - v(bpn)",
                     f"wrdata cm_{name}.txt hbp",
                     "destroy all"]
    body += [".endc", ".end"]
    output = benchlib.run_ngspice(folder, "range", "\n".join(body) + "\n")

    summing = {}
    for line in output.splitlines():
        key, _, number = line.partition(" = ")
        if key.startswith("summing_"):
            summing[key] = float(number)
    figures = {}
    for step in range(benchlib.GAIN_STEPS):
        peaks = []
        for level in RANGE_LEVELS:
            name = f"{round(level * 1000)}_{step}"
            if f"summing_{name}" not in summing:
                raise benchlib.BenchError(f"the range deck printed no summing-node level for {name}")
            data = io.read_wrdata(Path(folder) / f"cm_{name}.txt")
            freq, response = io.require(data, "frequency", "hbp")
            peaks.append(ac.bandpass(freq.real, response).peak_db)
            benchlib.log(f"step {step}, input at {level:.2f} V: summing node {summing[f'summing_{name}']:.4f} V, "
                         f"peak {peaks[-1]:+.3f} dB")
        low, high, closed_low, closed_high = steps.common_mode_range(RANGE_LEVELS, peaks, 0.6, RANGE_TOLERANCE_DB)
        benchlib.log(f"step {step}: input common mode {'' if closed_low else 'at most '}{low:.2f} to "
                     f"{'' if closed_high else 'at least '}{high:.2f} V")
        figures[f"cm_low_step{step}_v"] = low
        figures[f"cm_high_step{step}_v"] = high
        figures[f"summing_step{step}_at_0v7_v"] = summing[f"summing_700_{step}"]
    return figures


def main(distortion):
    corner = benchlib.Corner()
    code1, code2 = benchlib.trim_search(corner, corner.folder / "trim")[:2]
    if os.environ.get("OCAB_GAIN_RANGE") == "1":
        benchlib.report(**common_mode_ranges(corner, corner.folder / "range", (code1, code2)))
        return
    rows = sweep_steps(corner, corner.folder / "gain", (code1, code2))

    # THD at the highest step, the tone sized for 0.5 Vpp at the output
    if distortion:
        top = rows[-1]
        amplitude = OUTPUT_VPP / 4 / 10 ** (top.peak_db / 20)
        figure, output = thd.measure(corner, (code1, code2), top.f0, amplitude, "gain_thd", benchlib.GAIN_STEPS - 1)
        if abs(output / OUTPUT_VPP - 1) > OUTPUT_TOLERANCE:
            raise benchlib.BenchError(f"the output tone is {output:.3f} Vpp, not {OUTPUT_VPP} Vpp")
        benchlib.report(gain_thd_db=figure, gain_thd_vpp=output)
        return

    errors = steps.step_errors([row.peak_db for row in rows], benchlib.GAIN_STEP_DB)
    figures = {f"peak_step{step}_db": row.peak_db for step, row in enumerate(rows)}
    figures.update({f"q_step{step}": row.q for step, row in enumerate(rows)})
    figures.update({f"f0_step{step}_khz": row.f0 / 1e3 for step, row in enumerate(rows)})
    figures.update({f"error_step{step}_db": error for step, error in enumerate(errors, start=1)})
    benchlib.report(**figures,
                    step_error_db=steps.largest(errors),
                    step_q=steps.nearest_limit([row.q for row in rows], *Q_BAND))


if __name__ == "__main__":
    benchlib.run("gain", main, "--thd" in sys.argv[1:])
