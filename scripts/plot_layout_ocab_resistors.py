"""Layout picture of the drawn resistor array"""
import struct
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_layout  # noqa: E402

WIDTH_PX = 600
PITCH = 0.8

# Views in um: the whole cell, then the top of the P half about its centre
WHOLE = db.DBox(-60, -24, 60, 164)
CENTRE = db.DBox(-23.3, 132.4, -10.3, 141.6)

# Group of each column of a half, counted from the axis; coordinates follow layout/ocab_resistors.tcl
GROUPS = {}
for k in range(0, 43):
    offset = abs(k - 21)
    GROUPS[k] = {0: "R2", 1: "R3", 2: "R4"}.get(offset, "R1" if offset % 2 else "R2")
GROUPS[43] = GROUPS[44] = "D"


def column(k, sign=-1):
    return sign * (k + 0.5) * PITCH


WHOLE_LABELS = [
    ("P half", (-20, 156), (column(21), 100)),
    ("N half, mirrored", (20, 156), (column(21, 1), 100)),
    ("dummies", (-50, 100), (column(44), 90)),
    ("dummies", (50, 100), (column(44, 1), 90)),
    ("R2P centre", (-20, 40), (column(21), 60)),
    ("R2N centre", (20, 40), (column(21, 1), 60)),
    ("substrate taps", (0, -18), (0, -4.08)),
]
PORTS = [
    ("s1n", (-54, 146), (-37.9, 140.08)),
    ("lpn", (-54, 140), (-37.9, 139.48)),
    ("finp", (-54, 134), (-37.9, 137.68)),
    ("bpp", (-54, 8), (-37.9, -2.48)),
    ("s2n", (-54, -6), (-37.9, -3.08)),
    ("vss", (-54, 68), (-36.6, 68.2)),
    ("s1p", (54, 146), (37.9, 140.08)),
    ("lpp", (54, 140), (37.9, 139.48)),
    ("finn", (54, 134), (37.9, 137.68)),
    ("bpn", (54, 8), (37.9, -2.48)),
    ("s2p", (54, -6), (37.9, -3.08)),
]
COLUMNS = [(GROUPS[k], (column(k), 133.3), (column(k), 134.5)) for k in range(14, 29)]


def main(gds, png):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    plot_layout.check_targets(layout, cell, WHOLE_LABELS + COLUMNS, [(128, 0), (1, 0)])
    plot_layout.check_targets(layout, cell, PORTS, [(8, 0), (10, 0)])
    print(f"plot_layout_ocab_resistors: {len(WHOLE_LABELS) + len(COLUMNS)} group labels and "
          f"{len(PORTS)} port labels checked against {gds}")

    # whole cell above, the centre of the P half below, stacked row by row
    plot_layout.WIDTH_PX = WIDTH_PX
    panels = []
    for name, box, labels in (("whole", WHOLE, WHOLE_LABELS + PORTS), ("centre", CENTRE, COLUMNS)):
        height_px = round(WIDTH_PX * box.height() / box.width())
        panels.append(plot_layout.view_pixels(gds, name + " array", box, labels, height_px).to_bytes())
        print(f"plot_layout_ocab_resistors: drew the {name} view, {WIDTH_PX} x {height_px} px")
    height_px = sum(struct.unpack("<II", data[:8])[1] for data in panels)
    picture = lay.PixelBuffer.from_bytes(struct.pack("<II", WIDTH_PX, height_px) + b"".join(data[8:] for data in panels))
    picture.write_png(str(png))
    print(f"plot_layout_ocab_resistors: wrote {png} ({WIDTH_PX} x {height_px} px, {Path(png).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout_ocab_resistors.py LAYOUT.gds PICTURE.png")
    main(*sys.argv[1:])
