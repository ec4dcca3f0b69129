import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from vco_post import measure_settled  # noqa: E402
from tapro.waves import WaveformError  # noqa: E402

VDD = 1.2
STEP = 5e-12
LAG = 3e-9


def write_run(path, levels, hold=60e-9, drift=0.0, record=None):
    """A clock whose frequency follows each (level, frequency) through a first-order lag, held for
    `hold` each, and the record of levels that benches/vco.sp writes beside it."""
    time = np.arange(0, hold * len(levels), STEP)
    index = np.minimum((time // hold).astype(int), len(levels) - 1)
    target = np.array([frequency for _, frequency in levels])[index]
    frequency = np.empty_like(time)
    frequency[0] = target[0]
    for k in range(1, time.size):
        frequency[k] = frequency[k - 1] + (target[k] - frequency[k - 1]) * STEP / LAG
    frequency *= 1 + drift * time / 1e-9
    phase = np.cumsum(frequency) * STEP
    clock = np.where(phase % 1.0 < 0.5, VDD, 0.0)
    vctrl = np.array([level for level, _ in levels])[index]
    rows = [f"{t:.9e} {c:.4f} {v:.4f} {-0.5e-3 * f / 5e8:.6e}" for t, c, v, f in zip(time, clock, vctrl, frequency)]
    path.write_text("time v(clkout) v(vctrl) i(vring)\n" + "\n".join(rows) + "\n")
    if record is None:
        record = []
        for number, (level, _) in enumerate(levels):
            start = 0.0 if number == 0 else time[np.searchsorted(time, number * hold) - 1]
            falls = np.flatnonzero((clock[1:] > 0) & (clock[:-1] == 0) & (time[1:] > start))
            record.append(f"{level} {start:.6e} {time[falls[0] + 1]:.6e} 1")
    path.with_suffix(".plateaus").write_text("level start origin state\n" + "\n".join(record) + "\n")


def test_each_level_is_measured_once_settled(tmp_path):
    path = tmp_path / "corner_b3.txt"
    write_run(path, [(0.55, 450e6), (0.6, 500e6), (0.3, 400e6)])
    points = measure_settled(path, VDD)
    assert list(points) == [0.55, 0.6, 0.3]
    for level, frequency in ((0.55, 450e6), (0.6, 500e6), (0.3, 400e6)):
        assert points[level][0] == pytest.approx(frequency, rel=1e-3)
        assert points[level][1] == pytest.approx(0.5e-3 * frequency / 5e8, rel=2e-3)


def test_a_level_that_never_settles_fails(tmp_path):
    path = tmp_path / "corner_b3.txt"
    write_run(path, [(0.6, 500e6)], hold=200e-9, drift=2e-4)
    with pytest.raises(WaveformError, match="did not settle"):
        measure_settled(path, VDD)


def test_a_level_the_deck_gave_up_on_fails(tmp_path):
    path = tmp_path / "corner_b3.txt"
    write_run(path, [(0.6, 500e6)], record=["0.6 0 1e-9 2"])
    with pytest.raises(WaveformError, match="gave up"):
        measure_settled(path, VDD)


def test_a_missing_or_garbled_record_fails(tmp_path):
    path = tmp_path / "corner_b3.txt"
    write_run(path, [(0.55, 450e6), (0.6, 500e6)])
    text = path.with_suffix(".plateaus").read_text()
    path.with_suffix(".plateaus").unlink()
    with pytest.raises(WaveformError, match="does not exist"):
        measure_settled(path, VDD)
    for garbled in (text.replace("level start", "start level"), text.replace(" 1\n", " one\n", 1),
                    text.replace("0.6 ", "0.65 "), "level start origin state\n"):
        path.with_suffix(".plateaus").write_text(garbled)
        with pytest.raises(WaveformError):
            measure_settled(path, VDD)


def test_a_first_edge_off_the_record_fails(tmp_path):
    path = tmp_path / "corner_b3.txt"
    write_run(path, [(0.6, 500e6)], record=["0.6 0 1.3e-9 1"])
    with pytest.raises(WaveformError, match="recorded first edge"):
        measure_settled(path, VDD)
