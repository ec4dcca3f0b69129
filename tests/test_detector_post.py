import numpy as np
import pytest

import bench_scripts
from tapro.waves import WaveformError

detector_post = bench_scripts.load("detector_post")

VDD = 1.2
REF_FIRST = 4.045e-9
BEAT = 100e-9
# the fb edges of the N = 8 runs at tt, and the reference edges that start the later beats there
CASES = {"fast": (19.125e-9, 24.045e-9), "slow": (27.458e-9, 24.045e-9)}


def ref_rises(stop):
    return REF_FIRST + 20e-9 * np.arange(int((stop - REF_FIRST) / 20e-9) + 1)


def fb_edges(case, first_rise, boundaries, stop):
    """fb's rises and falls from 2 ns on, with each gap around a boundary stretched by a quarter step."""
    half = BEAT / detector_post.FB_EDGES[case] / 2
    slip = 20e-9 / detector_post.FB_EDGES[case] / 4
    edges = [first_rise - 2 * half * np.floor((first_rise - 2e-9) / (2 * half))]
    while edges[-1] < stop:
        gap = half + slip * any(edges[-1] < boundary <= edges[-1] + half for boundary in boundaries)
        edges.append(edges[-1] + gap)
    edges = np.array(edges)
    return edges[0::2], edges[1::2]


def beats_of(case, offset=0.0, boundaries=None):
    first_rise, first_boundary = CASES[case]
    boundaries = [first_boundary + BEAT * k for k in (1, 2, 3)] if boundaries is None else boundaries
    stop = first_boundary + 4 * BEAT + 1e-9
    rises, falls = fb_edges(case, first_rise + offset, boundaries, stop)
    half = BEAT / detector_post.FB_EDGES[case] / 2
    slip = 20e-9 / detector_post.FB_EDGES[case] / 4
    return detector_post.beat_starts(ref_rises(stop), rises, falls, half, slip)


@pytest.mark.parametrize("case", ["fast", "slow"])
def test_beats_start_at_the_reference_edges_inside_the_stretched_gaps(case):
    starts = beats_of(case)
    assert starts == pytest.approx(CASES[case][1] + BEAT * np.arange(4), abs=1e-15)


def test_beats_fail_where_a_later_phase_moves_an_fb_edge_past_the_reference_edge():
    # fb's edge before 124 ns lies 2.2 ns ahead, and three quarter steps are 2.5 ns
    with pytest.raises(WaveformError, match="more than"):
        beats_of("fast", offset=2.72e-9)


def test_beats_fail_without_a_stretch():
    with pytest.raises(WaveformError, match="2 stretched"):
        beats_of("fast", boundaries=[124.045e-9, 224.045e-9])


def test_beats_fail_with_a_stretch_inside_a_beat():
    with pytest.raises(WaveformError):
        beats_of("fast", boundaries=[124.045e-9, 224.045e-9, 270e-9])


def test_beats_fail_when_the_first_would_start_in_the_warm_up():
    with pytest.raises(WaveformError, match="warm-up"):
        beats_of("fast", boundaries=[84.045e-9, 184.045e-9, 284.045e-9])


def square(time, rises, falls, edge=50e-12):
    """A rail-to-rail wave with the given rising and falling edges, low before the first rise."""
    corners = sorted([(rise, 0.0) for rise in rises] + [(rise + edge, VDD) for rise in rises]
                     + [(fall, VDD) for fall in falls] + [(fall + edge, 0.0) for fall in falls])
    times, values = zip(*corners)
    return np.interp(time, times, values, left=0.0, right=values[-1])


def write_table(path, case, currents):
    """A run as the deck writes it, with a steady current in each beat."""
    first_rise, first_boundary = CASES[case]
    starts = first_boundary + BEAT * np.arange(4)
    stop = starts[-1] + BEAT + 1e-9
    time = np.arange(0, stop, 10e-12)
    ref = ref_rises(stop)
    rises, falls = fb_edges(case, first_rise, starts[1:], stop)
    # the current steps between beats, where a run's would step with the phase
    current = np.select([time < start for start in starts[1:]], currents[:-1], currents[-1])
    columns = [time, square(time, ref, ref + 10e-9), square(time, rises, falls), current]
    np.savetxt(path, np.column_stack(columns), header=" time v(ref) v(fb) i(vhold)", comments="")


@pytest.mark.parametrize("case", ["fast", "slow"])
def test_beat_means_give_each_beat_its_own_current(tmp_path, case):
    currents = [-400e-9, 300e-9, -200e-9, 100e-9]
    write_table(tmp_path / "run.txt", case, currents)
    values = detector_post.beat_means(tmp_path / "run.txt", case, VDD)
    assert [value[0] for value in values] == pytest.approx(currents, rel=1e-3)
    assert [value[1] for value in values] == pytest.approx([0.5] * 4, abs=1e-3)


def test_beat_means_fail_on_the_wrong_case(tmp_path):
    write_table(tmp_path / "run.txt", "fast", [1e-7] * 4)
    with pytest.raises(WaveformError, match="run.txt"):
        detector_post.beat_means(tmp_path / "run.txt", "slow", VDD)


def test_post_fails_without_the_runs(tmp_path):
    result = bench_scripts.run("detector_post", tmp_path)
    assert result.returncode != 0
    assert "fd_n8_fast.txt" in result.stderr


def test_post_fails_on_a_garbled_run(tmp_path):
    write_table(tmp_path / "fd_n8_fast.txt", "fast", [-1e-7] * 4)
    text = (tmp_path / "fd_n8_fast.txt").read_text().splitlines()
    (tmp_path / "fd_n8_fast.txt").write_text("\n".join(text[:5000] + ["1e-7 0.1"] + text[5001:]))
    result = bench_scripts.run("detector_post", tmp_path)
    assert result.returncode != 0
    assert "columns" in result.stderr
