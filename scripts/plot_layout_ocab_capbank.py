"""Layout picture of the drawn capacitor bank"""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_layout import LAYERS, check_targets  # noqa: E402

WIDTH_PX = 900
PITCH = 31.6
VIEW = db.DBox(-100, -135, 100, 96)

# TopMetal2 tracks over the plates
BANK_LAYERS = [entry[:3] for entry in LAYERS] + [((134, 0), 0x5a3a1a, 5)]

# Group of each core site, as placed by layout/ocab_capbank.tcl
GROUPS = {
    (0, 0): "B0", (-1, 0): "B1", (1, 0): "B1",
    (-1, -1): "B2", (1, 1): "B2", (-1, 1): "B2", (1, -1): "B2",
    (0, -1): "B3", (0, 1): "B3", (-2, 0): "B3", (2, 0): "B3",
    (-1, -2): "B3", (1, -2): "B3", (-1, 2): "B3", (1, 2): "B3",
    (0, -2): "C0", (0, 2): "C0", (-2, -1): "C0", (-2, 1): "C0", (2, -1): "C0", (2, 1): "C0",
    (-2, 2): "C0F", (2, 2): "dummy", (2, -2): "dummy", (-2, -2): "dummy",
}
UNITS = [(text, (i * PITCH, j * PITCH), (i * PITCH, j * PITCH)) for (i, j), text in GROUPS.items()]
OTHERS = [
    ("ring of dummy strips", (-40, 92), (-40, 82.7)),
    ("TopMetal1 buses b, n3, n2, n1, n0", (-55, -120), (-60, -107)),
    ("switches MS and MSP, shorts MH and MHP, inverters", (45, -130), (8.2, -113.0)),
]


def main(gds, png):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    check_targets(layout, cell, UNITS + OTHERS[:1], [(36, 0)])
    check_targets(layout, cell, OTHERS[1:2], [(126, 0)])
    check_targets(layout, cell, OTHERS[2:], [(1, 0)])
    print(f"plot_layout_ocab_capbank: {len(UNITS) + len(OTHERS)} labels checked against {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")
    index = view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, stipple in BANK_LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = stipple != 0
        view.insert_layer(view.end_layers(), props)

    # group names on the units, leaders to the rest
    for text, (tx, ty), (x, y) in UNITS + OTHERS:
        note = lay.Annotation()
        note.p1 = db.DPoint(tx, ty)
        note.p2 = db.DPoint(x, y)
        note.fmt = text
        note.style = lay.Annotation.StyleLine if (tx, ty) == (x, y) else lay.Annotation.StyleArrowEnd
        note.outline = lay.Annotation.OutlineDiag
        note.main_position = lay.Annotation.PositionP1
        note.main_xalign = lay.Annotation.AlignCenter
        note.main_yalign = lay.Annotation.AlignBottom if ty >= y else lay.Annotation.AlignTop
        view.insert_annotation(note)

    height_px = round(WIDTH_PX * VIEW.height() / VIEW.width())
    view.get_pixels_with_options(WIDTH_PX, height_px, 1, 2, 0.5, VIEW).write_png(str(png))
    print(f"plot_layout_ocab_capbank: wrote {png} ({WIDTH_PX} x {height_px} px, {Path(png).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout_ocab_capbank.py LAYOUT.gds PICTURE.png")
    main(*sys.argv[1:])
