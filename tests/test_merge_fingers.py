import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

CELL = """* cell, extracted by Magic
.subckt cell a b y vss
X0 y a n1 vss sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=4u l=0.26u pre_layout=0
X1 n1 a y vss sg13_lv_nmos ad=6p pd=11u as=3p ps=7u w=4u l=0.26u pre_layout=0
X2 y b n1 vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=4u l=0.26u pre_layout=0
X3 n1 vss vss rppd l=17.3u w=1u
Cw0 y vss 1.5e-15
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def sizes(words):
    return {k: merge_fingers.value(v) for k, v in (w.split("=") for w in words[6:] if "=" in w)
            if k in ("w", "l", "ad", "as", "pd", "ps", "m")}


def test_identical_fingers_become_one_device_with_their_count_and_mean_junctions():
    mos = [d for d in devices(merge_fingers.merge(CELL)) if d[5] == "sg13_lv_nmos"]
    assert len(mos) == 2
    gate_a = next(d for d in mos if d[2] == "a")
    assert gate_a[1:5] == ["y", "a", "n1", "vss"]
    found = sizes(gate_a)
    assert found["m"] == 2
    assert found["w"] == pytest.approx(4e-6)
    # the second finger runs from n1 to y, so its source junction joins the drain's
    assert found["ad"] == pytest.approx((1e-12 + 3e-12) / 2)
    assert found["as"] == pytest.approx((2e-12 + 6e-12) / 2)
    assert found["pd"] == pytest.approx((3e-6 + 7e-6) / 2)
    assert found["ps"] == pytest.approx((5e-6 + 11e-6) / 2)
    assert "pre_layout=0" in gate_a


def test_a_lone_finger_gets_no_m_and_other_lines_pass_unchanged():
    text = merge_fingers.merge(CELL)
    gate_b = next(d for d in devices(text) if d[2] == "b")
    assert "m" not in sizes(gate_b)
    assert sizes(gate_b)["ad"] == pytest.approx(1e-12)
    assert "X3 n1 vss vss rppd l=17.3u w=1u" in text
    assert "Cw0 y vss 1.5e-15" in text
    assert text.splitlines()[-1] == ".ends cell"


@pytest.mark.parametrize("change", [("w=4u l=0.26u pre_layout=0\nX2", "w=4u l=0.5u pre_layout=0\nX2"),
                                    ("w=4u l=0.26u pre_layout=0\nX2", "w=2u l=0.26u pre_layout=0\nX2")])
def test_fingers_of_another_length_or_width_stay_apart(change):
    mos = [d for d in devices(merge_fingers.merge(CELL.replace(*change))) if d[5] == "sg13_lv_nmos"]
    assert len(mos) == 3


@pytest.mark.parametrize("broken", [
    CELL.replace("w=4u l=0.26u pre_layout=0\nX1", "w=4u pre_layout=0\nX1"),
    CELL.replace("ad=1p pd=3u as=2p", "ad=1q pd=3u as=2p"),
    CELL.replace("pre_layout=0\nX1", "pre_layout\nX1"),
    CELL.replace(".ends cell\n", ""),
    CELL.replace("w=4u l=0.26u pre_layout=0\nX1", "w=4u l=0.26u m=2 pre_layout=0\nX1"),
])
def test_garbled_netlists_fail(broken):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(broken)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


FINGERS = """* two fingers of one device, the second drawn the other way round
.subckt pair a y vss
X0 y a vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X1 vss a y vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
.ends pair
"""


def drain_current(folder, cell):
    """Current into y with a at 0.6 V and y at 0.3 V, from ngspice and the kit's typical models."""
    (folder / ".spiceinit").write_text(f"osdi '{KIT}/osdi/psp103.osdi'\n")
    deck = (f"* folded against per-finger\n.lib {KIT}/models/cornerMOSlv.lib mos_tt\n{cell}"
            "va a 0 0.6\nvy y 0 0.3\nx1 a y 0 pair\n.control\nop\nprint -i(vy)\n.endc\n.end\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    match = re.search(r"-i\(vy\)\s*=\s*([-+0-9.eE]+)", result.stdout)
    assert match, result.stdout + result.stderr
    return float(match.group(1))


def test_folded_device_draws_the_fingers_current_in_the_kits_model(tmp_path):
    (tmp_path / "fingers").mkdir()
    (tmp_path / "folded").mkdir()
    fingers = drain_current(tmp_path / "fingers", FINGERS)
    folded_text = merge_fingers.merge(FINGERS)
    assert len(devices(folded_text)) == 1
    folded = drain_current(tmp_path / "folded", folded_text)
    # one 4 um finger at this bias draws some hundreds of uA, so a lost m shows as half
    assert fingers > 1e-4
    assert folded == pytest.approx(fingers, rel=1e-6)
