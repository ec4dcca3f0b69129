import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from osc_post import nearest_band, vctrl_600  # noqa: E402
from tapro.waves import WaveformError  # noqa: E402

VDD = 1.2
STEP = 5e-12


def write_table(path, plateaus):
    """A clock whose frequency and vctrl step through (level, frequency) plateaus, as osc.sp writes it."""
    rows, time, phase, previous = [], 0.0, 0.0, None
    for level, frequency in plateaus:
        settle = 3e-9 + 20e-9 * (0 if previous is None else abs(level - previous))
        stop = time + settle + 8 / frequency
        while time < stop:
            clock = VDD if phase % 1.0 < 0.5 else 0.0
            rows.append(f"{time:.6e} {clock:.4f} {level:.4f} -1.0e-3")
            time += STEP
            phase += frequency * STEP
        previous = level
    path.write_text("time v(clkout) v(vctrl) i(vring)\n" + "\n".join(rows) + "\n")


def write_walk(folder, mid, curve_code, curve):
    for code, frequency in mid.items():
        write_table(folder / f"scan_b{code}.txt", [(0.6, frequency)])
    write_table(folder / f"curve_b{curve_code}.txt", curve)


def test_nearest_band_on_either_side_of_the_target():
    assert nearest_band({3: 494e6, 4: 543e6, 5: 589e6, 6: 635e6}, 600e6) == 5
    assert nearest_band({3: 580e6, 4: 640e6}, 600e6) == 3
    assert nearest_band({3: 560e6, 4: 605e6}, 600e6) == 4
    assert nearest_band({6: 560e6, 7: 583e6}, 600e6) == 7
    assert nearest_band({0: 700e6, 1: 750e6}, 600e6) == 0


def test_nearest_band_needs_the_band_beyond_the_target():
    with pytest.raises(ValueError, match="band 4 was not scanned"):
        nearest_band({2: 520e6, 3: 580e6}, 600e6)
    with pytest.raises(ValueError, match="band 2 was not scanned"):
        nearest_band({3: 610e6, 4: 660e6}, 600e6)


@pytest.mark.parametrize("mid", [{}, {3: 500e6, 5: 600e6}, {3: 600e6, 4: 590e6}, {7: 580e6, 8: 620e6}])
def test_nearest_band_refuses_a_broken_walk(mid):
    with pytest.raises(ValueError):
        nearest_band(mid, 600e6)


def test_vctrl_600_below_the_middle(tmp_path):
    write_walk(tmp_path, {3: 520e6, 4: 570e6, 5: 620e6}, 5, [(0.45, 560e6), (0.3, 500e6)])
    mid, code, voltage = vctrl_600(tmp_path, VDD)
    assert code == 5
    assert mid[4] == pytest.approx(570e6, rel=1e-3)
    assert voltage == pytest.approx(0.55, abs=2e-3)


def test_vctrl_600_above_the_middle(tmp_path):
    write_walk(tmp_path, {3: 560e6, 4: 590e6, 5: 640e6}, 4, [(0.75, 620e6), (0.9, 650e6)])
    mid, code, voltage = vctrl_600(tmp_path, VDD)
    assert code == 4
    assert voltage == pytest.approx(0.65, abs=2e-3)


def test_vctrl_600_fails_without_its_curve_or_with_a_wrong_scan(tmp_path):
    write_walk(tmp_path, {3: 560e6, 4: 590e6, 5: 640e6}, 3, [(0.75, 620e6), (0.9, 650e6)])
    with pytest.raises(WaveformError, match="no curve table"):
        vctrl_600(tmp_path, VDD)
    write_table(tmp_path / "curve_b4.txt", [(0.45, 560e6), (0.3, 500e6)])
    with pytest.raises(WaveformError, match="no plateau"):
        vctrl_600(tmp_path, VDD)
    write_table(tmp_path / "scan_b4.txt", [(0.6, 590e6), (0.75, 620e6)])
    with pytest.raises(WaveformError, match="not 0.6 V alone"):
        vctrl_600(tmp_path, VDD)


def test_vctrl_600_fails_when_600_mhz_is_out_of_reach(tmp_path):
    write_walk(tmp_path, {6: 520e6, 7: 550e6}, 7, [(0.75, 570e6), (0.9, 590e6)])
    with pytest.raises(ValueError, match="outside the curve"):
        vctrl_600(tmp_path, VDD)
