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


def simulate(folder, osdi, library, cell, body, name):
    """The value that ngspice prints as `name` for body run on cell with one of the kit's models."""
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi '{KIT}/osdi/{osdi}'\n")
    deck = f"* folded against unfolded\n.lib {KIT}/models/{library}\n{cell}{body}.end\n"
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE)
    assert match, result.stdout + result.stderr
    return float(match.group(1))


def drain_current(folder, cell):
    """Current into y with a at 0.6 V and y at 0.3 V, from the kit's typical models."""
    body = "va a 0 0.6\nvy y 0 0.3\nx1 a y 0 pair\n.control\nop\nprint -i(vy)\n.endc\n"
    return simulate(folder, "psp103.osdi", "cornerMOSlv.lib mos_tt", cell, body, "-i(vy)")


def test_folded_device_draws_the_fingers_current_in_the_kits_model(tmp_path):
    fingers = drain_current(tmp_path / "fingers", FINGERS)
    folded_text = merge_fingers.merge(FINGERS)
    assert len(devices(folded_text)) == 1
    folded = drain_current(tmp_path / "folded", folded_text)
    # one 4 um finger at this bias draws some hundreds of uA, so a lost m shows as half
    assert fingers > 1e-4
    assert folded == pytest.approx(fingers, rel=1e-6)


CAPACITOR = """* MOS capacitor as Magic extracts it, the tap's diffusion on one finger's source
.subckt cap vss g
X0 vss g vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=50.5p ps=364.5u w=5u l=4u pre_layout=0
X1 vss g vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=4u pre_layout=0
X2 vss g vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=4u pre_layout=0
X3 vss g vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=4u pre_layout=0
.ends cap
"""


def test_capacitor_fingers_fold_into_one_device_keeping_the_junction_totals():
    mos = devices(merge_fingers.merge(CAPACITOR))
    assert len(mos) == 1
    assert mos[0][1:5] == ["vss", "g", "vss", "vss"]
    found = sizes(mos[0])
    assert found["m"] == 4
    assert found["ad"] * 4 == pytest.approx(1.7e-12 + 3 * 0.95e-12)
    assert found["as"] * 4 == pytest.approx(50.5e-12)
    assert found["ps"] * 4 == pytest.approx(364.5e-6)


def gate_capacitance(folder, cell):
    """Capacitance at g in F, from the current at 1 MHz with g at 0.6 V over vss."""
    body = ("vg g 0 dc 0.6 ac 1\nx1 0 g cap\n.control\nac lin 1 1e6 1e6\n"
            "let c = -imag(i(vg)) / (2 * pi * 1e6)\nprint c\n.endc\n")
    return simulate(folder, "psp103.osdi", "cornerMOSlv.lib mos_tt", cell, body, "c")


def test_folded_capacitor_has_the_fingers_capacitance_in_the_kits_model(tmp_path):
    fingers = gate_capacitance(tmp_path / "fingers", CAPACITOR)
    folded = gate_capacitance(tmp_path / "folded", merge_fingers.merge(CAPACITOR))
    # 80 um2 of gate at about 12 fF/um2, so a lost m shows as a quarter
    assert 0.7e-12 < fingers < 1.2e-12
    assert folded == pytest.approx(fingers, rel=1e-6)


CHAIN = """* high-ohmic chain of three segments in series, and two segments in parallel
.subckt chain a b c vss
X0 a n1 vss rhigh l=20u w=0.5u
X1 n2 n1 vss rhigh l=20u w=0.5u
X2 n2 b vss rhigh l=20u w=0.5u
X3 c vss vss rhigh l=20u w=0.5u
X4 vss c vss rhigh l=20u w=0.5u
.ends chain
"""


def test_series_segments_stay_and_parallel_segments_fold():
    text = merge_fingers.merge(CHAIN)
    for line in CHAIN.splitlines()[2:5]:
        assert line in text
    parallel = [d for d in devices(text) if "c" in d[1:3]]
    assert len(parallel) == 1
    assert sorted(parallel[0][1:3]) == ["c", "vss"]
    assert parallel[0][3:5] == ["vss", "rhigh"]
    assert "m=2" in parallel[0]
    assert "l=20u" in parallel[0] and "w=0.5u" in parallel[0]


def test_parallel_segments_of_another_length_stay_apart():
    text = merge_fingers.merge(CHAIN.replace("X4 vss c vss rhigh l=20u", "X4 vss c vss rhigh l=10u"))
    assert len([d for d in devices(text) if "c" in d[1:3]]) == 2
    assert "m=" not in text


@pytest.mark.parametrize("broken", [
    CELL.replace("w=4u l=0.26u pre_layout=0\nX1", "w=4u pre_layout=0\nX1"),
    CELL.replace("ad=1p pd=3u as=2p", "ad=1q pd=3u as=2p"),
    CELL.replace("pre_layout=0\nX1", "pre_layout\nX1"),
    CELL.replace(".ends cell\n", ""),
    CELL.replace("w=4u l=0.26u pre_layout=0\nX1", "w=4u l=0.26u m=2 pre_layout=0\nX1"),
    CHAIN.replace("X1 n2 n1 vss rhigh l=20u w=0.5u", "X1 n2 n1 vss rhigh w=0.5u"),
    CHAIN.replace("X1 n2 n1 vss rhigh l=20u", "X1 n2 n1 vss rhigh l=20x"),
    CHAIN.replace("X3 c vss vss rhigh l=20u w=0.5u", "X3 c vss vss rhigh l=20u w=0.5u m=2"),
])
def test_garbled_netlists_fail(broken):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(broken)


def current_into_c(folder, cell):
    body = "vc c 0 1\nx1 0 0 c 0 chain\n.control\nop\nprint -i(vc)\n.endc\n"
    return simulate(folder, "r3_cmc.osdi", "cornerRES.lib res_typ", cell, body, "-i(vc)")


def test_folded_resistors_draw_the_parallel_current_in_the_kits_model(tmp_path):
    parallel = current_into_c(tmp_path / "parallel", CHAIN)
    folded = current_into_c(tmp_path / "folded", merge_fingers.merge(CHAIN))
    # two segments of 1360 ohm a square over 20 um by 0.46 um, about 59 kohm each, in parallel
    assert parallel == pytest.approx(2 / 59.1e3, rel=0.15)
    assert folded == pytest.approx(parallel, rel=1e-6)
