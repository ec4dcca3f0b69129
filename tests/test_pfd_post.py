import re
import sys
from pathlib import Path

import numpy as np
import pytest

import bench_scripts
from tapro.waves import WaveformError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
pfd_post = bench_scripts.load("pfd_post")
import pfd_sweep  # noqa: E402

VDD = 1.2
CURRENT = 10e-6
EDGE = 100e-12
RAMP = 1e-12


def test_read_phases_are_held_twice_and_the_rest_once():
    phases = pfd_sweep.cycle_phases()
    last = pfd_sweep.last_cycles()
    assert [phases[index] for index in last] == pfd_sweep.PHASES_PS
    for phase, index in zip(pfd_sweep.PHASES_PS, last):
        twice = index > 0 and phases[index - 1] == phase
        assert twice == any(low <= phase <= high for low, high in pfd_sweep.READ_PS)
    # a phase near the crossing and one at each end of the wide slope twice, the sweep's ends and 0 ps once
    assert pfd_sweep.cycles_held(100) == pfd_sweep.cycles_held(-100) == pfd_sweep.cycles_held(300) == 2
    assert pfd_sweep.cycles_held(-400) == pfd_sweep.cycles_held(500) == pfd_sweep.cycles_held(0) == 1


def test_deck_holds_the_generated_source_and_stop():
    deck = (ROOT / "benches" / "pfd.sp").read_text()
    values, stop = pfd_sweep.points()
    written = re.search(r"vfbsweep fbmid 0 pwl\((.*?)\)", deck, re.S).group(1).replace("+", " ").split()
    assert written == " ".join(values).split()
    assert re.search(r"^tran 1p (\d+)n ", deck, re.M).group(1) == f"{stop:.0f}"


def write_sweep(folder, phases_ps, offset_ps=60, first_extra_ps=0):
    """An ideal detector and pump: Icp for the time between the edges, less a fixed charge of
    offset_ps worth, so the net charge crosses zero at offset_ps. The first of two cycles of a
    phase gets first_extra_ps worth more."""
    cycles = [0] * pfd_sweep.WARM + list(phases_ps)
    stop = pfd_sweep.FIRST * 1e-9 + len(cycles) * pfd_sweep.PERIOD * 1e-9
    points = {name: ([0.0], [start]) for name, start in (("ref", 0.0), ("fb", 0.0), ("up", VDD), ("dn", 0.0),
                                                           ("i", 0.0))}

    def pulse(name, start, width, high):
        times, values = points[name]
        base = values[-1]
        times += [start, start + RAMP, start + width, start + width + RAMP]
        values += [base, high, high, base]

    for index, phase in enumerate(cycles):
        edge = pfd_sweep.FIRST * 1e-9 + index * pfd_sweep.PERIOD * 1e-9
        late = phase * 1e-12
        pulse("ref", edge - EDGE / 2, pfd_sweep.PERIOD * 1e-9 / 2, VDD)
        pulse("fb", edge + late - EDGE / 2, pfd_sweep.PERIOD * 1e-9 / 2, VDD)
        width = abs(late)
        extra = first_extra_ps if index + 1 < len(cycles) and cycles[index + 1] == phase and index >= pfd_sweep.WARM else 0
        if width > 0:
            pulse("up" if late > 0 else "dn", edge + min(0, late), width, 0.0 if late > 0 else VDD)
            pulse("i", edge + min(0, late), width, CURRENT if late > 0 else -CURRENT)
        pulse("i", edge + 5e-9, (offset_ps - extra) * 1e-12, -CURRENT)
    grid = np.unique(np.concatenate([np.array(times) for times, _ in points.values()] + [[stop]]))
    columns = [np.interp(grid, times, values) for times, values in points.values()]
    header = " time v(ref) v(fb) v(up) v(dn) i(vhold)"
    np.savetxt(folder / "sweep.txt", np.column_stack([grid] + columns), header=header, comments="")


def test_figures_of_an_ideal_detector(tmp_path):
    write_sweep(tmp_path, pfd_sweep.cycle_phases(), offset_ps=60, first_extra_ps=40)
    offset, ratio, slopes, leads, up_width, dn_width = pfd_post.phase_sweep(tmp_path, VDD)
    assert offset == pytest.approx(60e-12, abs=0.1e-12)
    assert ratio == pytest.approx(1.0, abs=0.01)
    assert slopes == pytest.approx([CURRENT, CURRENT], rel=0.01)
    assert (leads, dn_width) == (1, 0.0)
    assert up_width == pytest.approx(100e-12, abs=2e-12)


def test_a_sweep_of_another_schedule_fails(tmp_path):
    write_sweep(tmp_path, [phase for phase in pfd_sweep.PHASES_PS for _ in range(2)])
    with pytest.raises(WaveformError, match="cycles"):
        pfd_post.phase_sweep(tmp_path, VDD)


def test_a_missing_sweep_fails(tmp_path):
    with pytest.raises(WaveformError):
        pfd_post.phase_sweep(tmp_path, VDD)
