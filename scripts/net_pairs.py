"""Extracted capacitance of the op-amp's differential net pairs"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "meas"))
from ocabmeas import netcap  # noqa: E402

PAIRS = [("inp", "inn"), ("xa", "xb"), ("ya", "yb"), ("za", "zb"), ("outp", "outn")]
TWINS = dict(PAIRS + [("x1_t1", "x1_t2")])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted netlist, e.g. build/extracted/ocab_opamp.spice")
    parser.add_argument("--cell", default="ocab_opamp")
    parser.add_argument("--worst", type=int, default=8, help="mirrored couplings to list")
    args = parser.parse_args()
    try:
        caps = netcap.capacitors(args.netlist, args.cell)
    except ValueError as error:
        sys.exit(f"net_pairs: {error}")
    print(f"net_pairs: {len(caps)} capacitors in {args.cell} of {args.netlist}", file=sys.stderr)

    # total on each net of a pair
    totals = netcap.totals(caps)
    missing = [net for pair in PAIRS for net in pair if net not in totals]
    if missing:
        sys.exit(f"net_pairs: no capacitance on {', '.join(missing)}")
    print("| Pair | A side (fF) | B side (fF) | Difference (fF) |")
    print("|---|---|---|---|")
    for a, b in PAIRS:
        print(f"| {a}/{b} | {1e15 * totals[a]:.2f} | {1e15 * totals[b]:.2f} | {1e15 * (totals[a] - totals[b]):+.2f} |")

    # couplings against their mirror images, largest difference first
    rows = netcap.mirror_pairs(caps, TWINS)
    rows.sort(key=lambda row: abs(row[1] - row[3]), reverse=True)
    print()
    print("| Coupling | fF | Mirror image | fF |")
    print("|---|---|---|---|")
    for nets, value, image, image_value in rows[:args.worst]:
        print(f"| {'-'.join(nets)} | {1e15 * value:.3f} | {'-'.join(image)} | {1e15 * image_value:.3f} |")


if __name__ == "__main__":
    main()
