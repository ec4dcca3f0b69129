import subprocess
import sys
from pathlib import Path

import klayout.db as db

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "resistor_block.py"

# two resistors as Magic writes them: body (128/0) inside its pSD (14/0), heads included
LEFT_BODY = (0, 0, 500, 10000)
LEFT_PSD = (-180, -600, 680, 10600)
RIGHT_BODY = (3000, 0, 3500, 20000)
RIGHT_PSD = (2820, -600, 3680, 20600)


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")
    for (layer, datatype), box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    layout.write(str(path))


def write_mag(path, bodies, magscale="1 2"):
    """A flat .mag with each body's layer and box in nm, at 5 nm a unit for magscale 1 2."""
    unit = {"1 2": 5, "1 1": 10}[magscale]
    lines = ["magic", "tech ihp-sg13g2", f"magscale {magscale}", "timestamp 1"]
    for layer, box in bodies:
        lines += [f"<< {layer} >>", "rect " + " ".join(str(v // unit) for v in box)]
    lines.append("<< end >>")
    path.write_text("\n".join(lines) + "\n")


def region(path, pair):
    layout = db.Layout()
    layout.read(str(path))
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*pair))).merged()


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def two_resistors(tmp_path, left, right, magscale="1 2"):
    gds, mag = tmp_path / "cell.gds", tmp_path / "cell.mag"
    write_gds(gds, [((128, 0), LEFT_BODY), ((14, 0), LEFT_PSD), ((128, 0), RIGHT_BODY), ((14, 0), RIGHT_PSD),
                    ((14, 0), (5000, 0, 7000, 2000))])
    write_mag(mag, [(left, LEFT_BODY), (right, RIGHT_BODY)], magscale)
    return gds


def test_rppd_gets_extblock_over_its_psd_only(tmp_path):
    gds = two_resistors(tmp_path, "ppolyres", "ppolyres")
    result = run(gds)
    assert result.returncode == 0, result.stderr
    block = region(gds, (111, 0))
    assert block.count() == 2
    assert block.area() == 860 * 11200 + 860 * 21200
    assert region(gds, (7, 0)).is_empty()


def test_rhigh_gets_nsd_and_extblock_and_rppd_beside_it_no_nsd(tmp_path):
    gds = two_resistors(tmp_path, "ppolyres", "xpolyres")
    result = run(gds)
    assert result.returncode == 0, result.stderr
    assert region(gds, (111, 0)).count() == 2
    nsd = region(gds, (7, 0))
    assert nsd.count() == 1
    assert nsd.bbox() == db.Box(*RIGHT_PSD)


def test_the_other_order_marks_the_other_resistor(tmp_path):
    gds = two_resistors(tmp_path, "xpolyres", "ppolyres")
    assert run(gds).returncode == 0
    assert region(gds, (7, 0)).bbox() == db.Box(*LEFT_PSD)


def test_magic_units_of_10_nm_read_alike(tmp_path):
    gds = two_resistors(tmp_path, "ppolyres", "xpolyres", magscale="1 1")
    result = run(gds, tmp_path / "cell.mag")
    assert result.returncode == 0, result.stderr
    assert region(gds, (7, 0)).bbox() == db.Box(*RIGHT_PSD)


def test_rhigh_whose_psd_covers_diffusion_fails(tmp_path):
    gds, mag = tmp_path / "cell.gds", tmp_path / "cell.mag"
    write_gds(gds, [((128, 0), LEFT_BODY), ((14, 0), (-180, -600, 2000, 10600)), ((1, 0), (1000, 0, 1800, 1000))])
    write_mag(mag, [("xpolyres", LEFT_BODY)])
    result = run(gds)
    assert result.returncode != 0
    assert "diffusion" in result.stderr


def test_body_unknown_to_magic_fails(tmp_path):
    gds = two_resistors(tmp_path, "ppolyres", "ppolyres")
    write_mag(tmp_path / "cell.mag", [("ppolyres", LEFT_BODY)])
    result = run(gds)
    assert result.returncode != 0
    assert "neither rppd nor rhigh" in result.stderr


def test_missing_files_fail(tmp_path):
    assert run(tmp_path / "absent.gds").returncode != 0
    gds = two_resistors(tmp_path, "ppolyres", "ppolyres")
    (tmp_path / "cell.mag").unlink()
    result = run(gds)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_garbled_files_fail(tmp_path):
    gds = two_resistors(tmp_path, "ppolyres", "ppolyres")
    mag = tmp_path / "cell.mag"
    good = mag.read_text()
    mag.write_text(good.replace("rect 0 0 100 2000", "rect 0 0 100"))
    assert run(gds).returncode != 0
    mag.write_text(good.replace("magscale 1 2", "magscale 1 x"))
    assert run(gds).returncode != 0
    mag.write_text(good.replace("tech ihp-sg13g2\n", ""))
    assert run(gds).returncode != 0
    mag.write_text(good.replace("<< end >>", "use other other_0\n<< end >>"))
    assert run(gds).returncode != 0
    mag.write_text(good)
    gds.write_text("not a layout\n")
    assert run(gds).returncode != 0


def test_cell_without_resistor_fails_and_is_left_alone(tmp_path):
    gds, mag = tmp_path / "cell.gds", tmp_path / "cell.mag"
    write_gds(gds, [((14, 0), (0, 0, 1000, 1000))])
    write_mag(mag, [])
    before = gds.read_bytes()
    result = run(gds)
    assert result.returncode != 0
    assert "no resistor body" in result.stderr
    assert gds.read_bytes() == before
