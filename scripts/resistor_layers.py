"""Add rhigh marker layers to a Magic GDS"""
import sys

import klayout.db as db

POLY = (5, 0)
POLY_RESISTOR = (128, 0)
ADDED = [(111, 0), (7, 0)]  # EXTBlock and nSD
GROW_NM = 180


def main(source, target, top):
    layout = db.Layout()
    layout.read(source)
    if not layout.has_cell(top):
        sys.exit(f"resistor_layers: {source} has no cell {top}")
    cell = layout.cell(top)
    scale = 0.001 / layout.dbu

    # Take each resistor's whole poly, heads included, as Magic's own rule for these layers does
    bodies = db.Region(cell.begin_shapes_rec(layout.layer(*POLY_RESISTOR)))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*POLY)))
    if bodies.is_empty():
        print(f"resistor_layers: no rhigh body in {top}, nothing added")
    shapes = (poly.interacting(bodies) + bodies).merged().sized(round(GROW_NM * scale))
    for layer in ADDED:
        cell.shapes(layout.layer(*layer)).insert(shapes)
    layout.write(target)
    print(f"resistor_layers: {bodies.count()} rhigh bodies marked with EXTBlock and nSD in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: resistor_layers.py SOURCE.gds TARGET.gds TOP")
    main(*sys.argv[1:])
