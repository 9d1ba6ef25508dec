"""Layout picture of the drawn op-amp"""
import struct
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1000

# GDS layer, colour and stipple index, drawn bottom first; the enlarged view leaves out the capacitor layers
LAYERS = [
    ((31, 0), 0xc8dcff, 0, "all"),    # NWell
    ((1, 0), 0x2fa85a, 0, "all"),     # Activ
    ((5, 0), 0xe03a3a, 0, "all"),     # GatPoly
    ((128, 0), 0xff9900, 0, "all"),   # rhigh body
    ((8, 0), 0x3050ff, 9, "all"),     # Metal1
    ((10, 0), 0xb04ae0, 9, "all"),    # Metal2
    ((30, 0), 0x1aa7a7, 9, "all"),    # Metal3
    ((50, 0), 0xd8b000, 9, "all"),    # Metal4
    ((67, 0), 0xa8a8a8, 0, "whole"),  # Metal5, bottom plates
    ((36, 0), 0xf2a7c6, 0, "whole"),  # MIM
    ((126, 0), 0x9c9c3a, 9, "whole"), # TopMetal1, top plates
]

# Views in um: the whole cell, then the transistors between the capacitors
WHOLE = db.DBox(-66, -57, 66, 23)
ENLARGED = db.DBox(-48, -45, 48, 9)
CORE = db.DBox(-27, -37, 27, 2)

# Labels as (text, text position, point on the device or port); coordinates follow layout/ocab_opamp.tcl
CAPACITORS = [
    ("battery CBA", (-45, 8), (-45, 1)),
    ("Miller capacitor CC1", (-45, -29), (-45, -36)),
    ("battery CBB", (45, 8), (45, 1)),
    ("Miller capacitor CC2", (45, -29), (45, -36)),
]
PORTS = [
    ("outp", (-22, 17), (-25.6, -3)),
    ("vbp", (-12, 12), (-12.4, -3)),
    ("vcm", (0, 12), (0, -1.8)),
    ("outn", (22, 17), (25.6, -3)),
    ("vdd", (-16, -44), (-10.6, -34)),
    ("vss", (-7, -48), (-10.0, -31)),
    ("inn", (-22, -48), (-11.2, -31)),
    ("init", (4, -44), (-5.0, -33.58)),
    ("inp", (22, -48), (11.2, -31)),
]
DEVICES = [
    ("battery diode MDA", (-37, 0), (-22, -3)),
    ("init switch MSA", (-37, -4.5), (-13.0, -10.6)),
    ("bleed MKA", (-37, -8.0), (-8.45, -8.0)),
    ("output PMOS MPA", (-37, -13.5), (-19.5, -14.9)),
    ("output NMOS MNA", (-37, -19), (-20.5, -18.2)),
    ("nulling resistor RZ1", (-37, -26), (-13.8, -26)),
    ("reset switch MR1", (-37, -33), (-14.5, -33.05)),
    ("battery diode MDB", (37, 0), (22, -3)),
    ("init switch MSB", (37, -4.5), (13.0, -10.6)),
    ("bleed MKB", (37, -8.0), (8.45, -8.0)),
    ("output PMOS MPB", (37, -13.5), (19.5, -14.9)),
    ("output NMOS MNB", (37, -19), (20.5, -18.2)),
    ("nulling resistor RZ2", (37, -26), (13.8, -26)),
    ("reset switch MR3", (37, -33), (14.5, -33.05)),
    ("CMFB pair CM1/CM2", (-12, 6.5), (-7.5, -3.0)),
    ("CMFB pair CM3/CM4", (12, 6.5), (7.5, -3.0)),
    ("tail MT with CMT1/CMT2", (0, 3.0), (0.5, -7.5)),
    ("CMFB diodes CMD/CMR", (-20, -39.5), (-1.8, -31.0)),
    ("loads M3/M4", (20, -39.5), (5.0, -27.3)),
    ("input quad M1/M2", (-13, -42.5), (-3.0, -21.0)),
    ("init inverter MI1/MI2", (13, -42.5), (-0.3, -34.8)),
]


def check_targets(layout, cell, labels, layers):
    """Fail when a label points at nothing of the given layers, so a moved device can't keep a stale label."""
    shapes = db.Region()
    for layer in layers:
        shapes += db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    for text, _, (x, y) in labels:
        probe = db.Region(db.Box(round(x * 1000) - 50, round(y * 1000) - 50, round(x * 1000) + 50, round(y * 1000) + 50))
        if (shapes & probe).is_empty():
            sys.exit(f"plot_layout: nothing drawn under the label '{text}' at ({x}, {y})")


def view_pixels(gds, view_name, box, labels, height_px):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.set_config("default-font-size", "2")
    index = view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, stipple, where in LAYERS:
        if where == "whole" and view_name != "whole":
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = stipple != 0
        view.insert_layer(view.end_layers(), props)

    # leaders from each label to its device or port
    for text, (tx, ty), (x, y) in labels:
        note = lay.Annotation()
        note.p1 = db.DPoint(tx, ty)
        note.p2 = db.DPoint(x, y)
        note.fmt = text
        note.style = lay.Annotation.StyleArrowEnd
        note.outline = lay.Annotation.OutlineDiag
        note.main_position = lay.Annotation.PositionP1
        note.main_xalign = lay.Annotation.AlignCenter
        note.main_yalign = lay.Annotation.AlignBottom if ty >= y else lay.Annotation.AlignTop
        view.insert_annotation(note)
    if view_name == "whole":
        frame = lay.Annotation()
        frame.p1 = CORE.p1
        frame.p2 = CORE.p2
        frame.fmt = ""
        frame.fmt_x = ""
        frame.fmt_y = ""
        frame.style = lay.Annotation.StyleLine
        frame.outline = lay.Annotation.OutlineBox
        view.insert_annotation(frame)
    return view.get_pixels_with_options(WIDTH_PX, height_px, 1, 2, 0.5, box)


def main(gds, png):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    check_targets(layout, cell, CAPACITORS, [(36, 0)])
    check_targets(layout, cell, DEVICES, [(1, 0), (128, 0)])
    check_targets(layout, cell, PORTS, [(8, 0), (10, 0), (30, 0)])
    print(f"plot_layout: {len(CAPACITORS) + len(DEVICES)} device labels and {len(PORTS)} port labels checked against {gds}")

    # whole cell above, the enlarged transistors below, stacked row by row
    panels = []
    for name, box, labels in (("whole", WHOLE, CAPACITORS + PORTS), ("enlarged", ENLARGED, DEVICES)):
        height_px = round(WIDTH_PX * box.height() / box.width())
        panels.append(view_pixels(gds, name, box, labels, height_px).to_bytes())
        print(f"plot_layout: drew the {name} view, {WIDTH_PX} x {height_px} px")
    height_px = sum(struct.unpack("<II", data[:8])[1] for data in panels)
    picture = lay.PixelBuffer.from_bytes(struct.pack("<II", WIDTH_PX, height_px) + b"".join(data[8:] for data in panels))
    picture.write_png(str(png))
    print(f"plot_layout: wrote {png} ({WIDTH_PX} x {height_px} px, {Path(png).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    main(*sys.argv[1:])
