"""Generates doc/layout.png, the drawn cells of the oscillator core side by side, from their GDS files."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ("tapro_ring", "tapro_bands", "tapro_bias")
SPACE_UM = 10.0
WIDTH_PX = 1400
HEIGHT_PX = 480


def assemble(folder):
    """One layout with every drawn cell placed left to right, and the names of those missing."""
    layout = db.Layout()
    placed, missing = [], []
    for name in CELLS:
        path = folder / f"{name}.gds"
        if path.exists():
            layout.read(str(path))
            if layout.cell(name) is None:
                raise ValueError(f"{path} holds no cell {name}")
            placed.append(name)
        else:
            missing.append(name)
    if not placed:
        raise FileNotFoundError(f"no drawn cell in {folder}")
    top = layout.create_cell("tapro_core_view")
    x = 0.0
    for name in placed:
        cell = layout.cell(name)
        box = cell.dbbox()
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + SPACE_UM
    return layout, top, missing


def main(folder, output):
    layout, top, missing = assemble(Path(folder))
    layers = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(output), WIDTH_PX, HEIGHT_PX)
    for name in missing:
        print(f"plot_layout: {name} is not drawn yet and is left out", file=sys.stderr)
    print(f"plot_layout: wrote {output} from layout {index}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_layout.py LAYOUT_FOLDER OUTPUT_PNG", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
