import subprocess
import sys
from pathlib import Path

import klayout.db as db

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "resistor_block.py"


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")
    for (layer, datatype), box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    layout.write(str(path))


def extblock(path):
    layout = db.Layout()
    layout.read(str(path))
    block = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(111, 0))).merged()
    return block.area(), block.bbox(), block.count()


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_extblock_covers_the_resistor_psd_only(tmp_path):
    gds = tmp_path / "cell.gds"
    write_gds(gds, [
        ((128, 0), (0, 0, 1000, 10000)),
        ((14, 0), (-200, -600, 1200, 10600)),
        ((14, 0), (5000, 0, 7000, 2000)),
    ])
    result = run(gds)
    assert result.returncode == 0, result.stderr
    area, bbox, count = extblock(gds)
    assert area == 1400 * 11200
    assert bbox == db.Box(-200, -600, 1200, 10600)
    assert count == 1


def test_two_resistors_get_two_blocks(tmp_path):
    gds = tmp_path / "cell.gds"
    write_gds(gds, [
        ((128, 0), (0, 0, 1000, 10000)),
        ((14, 0), (-200, -600, 1200, 10600)),
        ((128, 0), (3000, 0, 3500, 20000)),
        ((14, 0), (2800, -600, 3700, 20600)),
    ])
    result = run(gds)
    assert result.returncode == 0, result.stderr
    assert extblock(gds)[2] == 2


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "absent.gds").returncode != 0


def test_garbled_file_fails(tmp_path):
    gds = tmp_path / "cell.gds"
    gds.write_text("not a layout\n")
    assert run(gds).returncode != 0


def test_cell_without_resistor_fails_and_is_left_alone(tmp_path):
    gds = tmp_path / "cell.gds"
    write_gds(gds, [((14, 0), (0, 0, 1000, 1000))])
    before = gds.read_bytes()
    result = run(gds)
    assert result.returncode != 0
    assert "no rppd" in result.stderr
    assert gds.read_bytes() == before
