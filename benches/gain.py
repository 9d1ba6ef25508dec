"""OCAB gain-step bench"""

import sys
from pathlib import Path

import benchlib
import thd
from ocabmeas import ac, io, steps

Q_BAND = (8.5, 11.5)
OUTPUT_VPP = 0.5
OUTPUT_TOLERANCE = 0.05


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


def main(distortion):
    corner = benchlib.Corner()
    code1, code2 = benchlib.trim_search(corner, corner.folder / "trim")[:2]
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
