import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_parallel  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "merge_parallel.py"

CELL = """* cell, extracted by Magic
.subckt cell a b y vss
X0 y a n1 vss sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=4u l=0.26u pre_layout=0
X1 n1 a y vss sg13_lv_nmos ad=3p pd=7u as=4p ps=9u w=4u l=0.26u pre_layout=0
X2 y b n1 vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=4u l=0.26u pre_layout=0
X3 n1 vss vss rppd l=17.3u w=1u
Cw0 y vss 1.5e-15
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def sizes(words):
    return {k: merge_parallel.value(v) for k, v in (w.split("=") for w in words[6:] if "=" in w)
            if k in ("w", "ad", "as", "pd", "ps", "ng")}


def test_parallel_fingers_become_one_device_with_summed_sizes():
    merged = devices(merge_parallel.merge(CELL))
    mos = [d for d in merged if d[5] == "sg13_lv_nmos"]
    assert len(mos) == 2
    gate_a = next(d for d in mos if d[2] == "a")
    assert gate_a[1:5] == ["y", "a", "n1", "vss"]
    found = sizes(gate_a)
    assert found["w"] == pytest.approx(8e-6)
    assert found["ng"] == 2
    # the second finger runs from n1 to y, so its source junction joins the drain's
    assert found["ad"] == pytest.approx(1e-12 + 4e-12)
    assert found["as"] == pytest.approx(2e-12 + 3e-12)
    assert found["pd"] == pytest.approx(3e-6 + 9e-6)
    assert found["ps"] == pytest.approx(5e-6 + 7e-6)
    assert "pre_layout=1" in gate_a


def test_other_gates_resistors_and_capacitors_stay_apart():
    text = merge_parallel.merge(CELL)
    gate_b = next(d for d in devices(text) if d[2] == "b")
    assert sizes(gate_b)["w"] == pytest.approx(4e-6)
    assert sizes(gate_b)["ng"] == 1
    assert "X3 n1 vss vss rppd l=17.3u w=1u" in text
    assert "Cw0 y vss 1.5e-15" in text
    assert text.splitlines()[-1] == ".ends cell"


def test_different_lengths_are_not_merged():
    text = CELL.replace("w=4u l=0.26u pre_layout=0\nX2", "w=4u l=0.5u pre_layout=0\nX2")
    mos = [d for d in devices(merge_parallel.merge(text)) if d[5] == "sg13_lv_nmos"]
    assert len(mos) == 3


@pytest.mark.parametrize("broken", [
    CELL.replace("w=4u l=0.26u pre_layout=0\nX1", "w=4u pre_layout=0\nX1"),
    CELL.replace("ad=1p pd=3u as=2p", "ad=1q pd=3u as=2p"),
    CELL.replace("pre_layout=0\nX1", "pre_layout\nX1"),
    CELL.replace(".ends cell\n", ""),
    CELL.replace("w=4u l=0.26u pre_layout=0\nX1", "w=4u l=0.26u ng=2 pre_layout=0\nX1"),
])
def test_garbled_netlists_fail(broken):
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(broken)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
