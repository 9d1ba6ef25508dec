"""Layout picture of the drawn op-amp"""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour, frame colour and stipple index, drawn bottom first
LAYERS = [
    ((31, 0), 0x80c0ff, 0x4080c0, 1),   # NWell
    ((1, 0), 0x00cc66, 0x009944, 2),    # Activ
    ((5, 0), 0xff3030, 0xc00000, 3),    # GatPoly
    ((128, 0), 0xffa000, 0xc07000, 0),  # rhigh body
    ((8, 0), 0x3050ff, 0x2030c0, 5),    # Metal1
    ((10, 0), 0xc040ff, 0x8020c0, 6),   # Metal2
    ((30, 0), 0x00c0c0, 0x008080, 7),   # Metal3
    ((50, 0), 0xffd000, 0xa08000, 8),   # Metal4
    ((67, 0), 0xa0a0a0, 0x606060, 9),   # Metal5
    ((36, 0), 0xff80c0, 0xc04080, 10),  # MIM
    ((126, 0), 0x808000, 0x404000, 11), # TopMetal1
]


def main(gds, png, width_px=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    view.max_hier()
    for (layer, datatype), fill, frame, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.cellview(index).layout().top_cell().dbbox()
    height_px = max(200, int(width_px * box.height() / box.width()))
    view.save_image(str(png), width_px, height_px)
    print(f"plot_layout: wrote {png} ({width_px} x {height_px} px, {Path(png).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    main(*sys.argv[1:])
