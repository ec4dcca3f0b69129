"""Add the implant layers that Magic leaves out of the rppd and rhigh resistors of a GDS it wrote."""

import re
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
NSD = (7, 0)
PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Magic's layers for the two bodies, and its unit in nm at magscale 1 1 (the kit's lambda)
BODIES = {"ppolyres": "rppd", "xpolyres": "rhigh"}
LAMBDA_NM = 10


class LayoutError(ValueError):
    pass


def magic_bodies(text):
    """Regions of rppd and rhigh body in nm, from the text of a flat .mag file."""
    scale = LAMBDA_NM
    regions = {kind: db.Region() for kind in BODIES.values()}
    layer = None
    found_tech = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "tech":
            found_tech = True
        elif words[0] == "magscale":
            if len(words) != 3 or not all(w.isdigit() and int(w) > 0 for w in words[1:]):
                raise LayoutError(f"unreadable line {line!r}")
            scale = LAMBDA_NM * int(words[1]) / int(words[2])
        elif words[0] == "use":
            raise LayoutError("the cell has subcells, so its resistors are not all in its own .mag")
        elif line.startswith("<<"):
            match = re.fullmatch(r"<< (\S+) >>", line.strip())
            layer = match.group(1) if match else None
        elif words[0] == "rect" and layer in BODIES:
            if len(words) != 5:
                raise LayoutError(f"unreadable line {line!r}")
            try:
                x1, y1, x2, y2 = (round(int(w) * scale) for w in words[1:])
            except ValueError:
                raise LayoutError(f"unreadable line {line!r}") from None
            regions[BODIES[layer]].insert(db.Box(x1, y1, x2, y2))
    if not found_tech:
        raise LayoutError("not a Magic layout")
    return {kind: region.merged() for kind, region in regions.items()}


def add_blocks(gds_path, mag_path):
    """Put EXTBlock over every resistor's pSD, heads included, as the kit's cells have it, and
    nSD over the same area of each rhigh. Returns the count of rppd and rhigh areas marked."""
    kinds = magic_bodies(Path(mag_path).read_text())
    layout = db.Layout()
    layout.read(str(gds_path))
    if layout.dbu != 0.001:
        raise LayoutError(f"database unit {layout.dbu} um, not 1 nm")
    top = layout.top_cell()

    def region(pair):
        return db.Region(top.begin_shapes_rec(layout.layer(*pair)))

    psd, bodies, activ = region(PSD), region(POLYRES).merged(), region(ACTIV)
    if bodies.is_empty():
        raise LayoutError("no resistor body (128/0) to mark")

    # every body of the GDS must be one that Magic drew as rppd or rhigh
    unknown = bodies - kinds["rppd"] - kinds["rhigh"]
    if not unknown.is_empty():
        raise LayoutError(f"resistor body at {unknown.bbox()} is neither rppd nor rhigh in the .mag")
    rhigh = bodies & kinds["rhigh"]
    rppd = bodies & kinds["rppd"]

    block = psd.merged().interacting(bodies)
    if block.count() == 0 or not (bodies - block).is_empty():
        raise LayoutError("resistor bodies without pSD")
    high = block.interacting(rhigh)
    if not (high & rppd).is_empty():
        raise LayoutError("an rhigh and an rppd share one pSD area")
    # nSD over a transistor's pSD would make it an open device
    if not (high & activ).is_empty():
        raise LayoutError(f"the pSD of an rhigh at {high.bbox()} also covers diffusion")

    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    top.shapes(layout.layer(*NSD)).insert(high)
    layout.write(str(gds_path))
    return block.count() - high.count(), high.count()


def main(arguments):
    if len(arguments) not in (1, 2):
        sys.exit("usage: resistor_block.py CELL.gds [CELL.mag]")
    gds = Path(arguments[0])
    mag = Path(arguments[1]) if len(arguments) == 2 else gds.with_suffix(".mag")
    try:
        for path in (gds, mag):
            if not path.is_file():
                raise LayoutError(f"{path} is missing")
        low, high = add_blocks(gds, mag)
    except (OSError, RuntimeError, LayoutError) as error:
        sys.exit(f"resistor_block: {gds}: {error}")
    print(f"{gds}: EXTBlock over {low} rppd area(s) and {high} rhigh area(s), nSD over the rhigh")


if __name__ == "__main__":
    main(sys.argv[1:])
