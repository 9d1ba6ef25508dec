"""OCAB trim bench"""

import benchlib


def main():
    corner = benchlib.Corner()
    code1, code2, f0, q, peak_db = benchlib.trim_search(corner, corner.folder / "trim")
    benchlib.report(f0_khz=f0 / 1e3, q=q, peak_db=peak_db, code1=code1, code2=code2)


if __name__ == "__main__":
    benchlib.run("trim", main)
