"""Add the EXTBlock layer over the rppd resistors of a GDS written by Magic."""

import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD)))
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if bodies.is_empty():
        raise SystemExit(f"{path}: no rppd body (128/0) to mark")

    # The kit's cell puts EXTBlock over the resistor's whole pSD, heads included
    block = psd.interacting(bodies).merged()
    if block.count() == 0:
        raise SystemExit(f"{path}: rppd bodies without pSD")
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    return block.count()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: resistor_block.py CELL.gds")
    count = add_extblock(sys.argv[1])
    print(f"{sys.argv[1]}: EXTBlock over {count} resistor area(s)")
