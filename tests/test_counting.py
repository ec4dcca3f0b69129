import numpy as np
import pytest

from tapro.counting import (
    code_segments, cycles_per_period, divides_by, duty_cycles, edge_delays, farthest_from,
    preceding_delays, switch_is_clean, worst_levels)
from tapro.waves import WaveformError


def clock(period, count, start=0.0):
    return start + period * np.arange(count)


def test_cycles_per_period_of_a_divide_by_five():
    edges = clock(1e-9, 40)
    out = edges[3::5] + 0.2e-9
    assert list(cycles_per_period(out, edges)) == [5] * 7
    assert divides_by(out, edges, 5)
    assert not divides_by(out, edges, 4)
    assert not divides_by(out, edges, 10)


def test_output_edges_after_the_last_clock_edge():
    edges = clock(1e-9, 10)
    assert list(cycles_per_period([5.2e-9, 7.2e-9, 9.2e-9], edges)) == [2, 2]
    assert list(cycles_per_period([7.2e-9, 9.2e-9, 11.2e-9], edges)) == [2, 0]


def test_one_short_period_is_caught():
    edges = clock(1e-9, 30)
    out = np.array([2, 6, 10, 13, 17, 21]) * 1e-9 + 0.3e-9
    assert list(cycles_per_period(out, edges)) == [4, 4, 3, 4, 4]
    assert not divides_by(out, edges, 4)


def test_counting_needs_enough_periods_and_covering_edges():
    edges = clock(1e-9, 10)
    with pytest.raises(WaveformError):
        divides_by(edges[1::2][:3] + 0.1e-9, edges, 2)
    with pytest.raises(WaveformError):
        cycles_per_period([-0.5e-9, 1.5e-9, 3.5e-9], edges)
    with pytest.raises(WaveformError):
        cycles_per_period([3.5e-9], edges)
    with pytest.raises(WaveformError):
        cycles_per_period([3.5e-9, 2.5e-9, 5.5e-9], edges)


def test_duty_cycle_of_a_known_wave_and_of_its_inverse():
    rises = clock(6e-9, 5)
    falls = rises + 4e-9
    assert np.allclose(duty_cycles(rises, falls), 2 / 3)
    assert np.allclose(duty_cycles(falls, rises + 6e-9), 1 / 3)


def test_duty_cycle_rejects_a_period_without_one_fall():
    rises = clock(6e-9, 4)
    with pytest.raises(WaveformError):
        duty_cycles(rises, rises[:2] + 3e-9)
    with pytest.raises(WaveformError):
        duty_cycles(rises, np.sort(np.concatenate([rises + 1e-9, rises + 2e-9])))
    with pytest.raises(WaveformError):
        duty_cycles(rises[:1], rises + 3e-9)


def test_code_segments_merges_bits_that_cross_together():
    time = np.arange(0, 100e-9, 0.1e-9)
    s0 = np.where((time > 30e-9) & (time < 60e-9), 1.2, 0.0)
    s1 = np.where(time < 60.3e-9, 1.2, 0.0)
    segments = code_segments(time, [s0, s1], 0.6, 1e-9)
    assert [code for _, code in segments] == [2, 3, 0]
    assert segments[1][0] == pytest.approx(30.1e-9, abs=0.1e-9)
    assert segments[2][0] == pytest.approx(60.0e-9, abs=0.1e-9)
    apart = code_segments(time, [s0, s1], 0.6, 0.1e-9)
    assert [code for _, code in apart] == [2, 3, 2, 0]


def test_code_segments_rejects_bad_input():
    time = np.arange(5.0)
    with pytest.raises(WaveformError):
        code_segments(time, [], 0.6, 1.0)
    with pytest.raises(WaveformError):
        code_segments(time, [np.zeros(4)], 0.6, 1.0)


def periods(counts, start=0.0, step=1e-9):
    starts = start + step * np.concatenate([[0], np.cumsum(counts[:-1])])
    return starts, np.array(counts)


def test_clean_switch_in_both_directions():
    starts, counts = periods([4, 4, 4, 6, 6, 6])
    assert switch_is_clean(starts, counts, 9.5e-9, 4, 6)
    starts, counts = periods([6, 6, 6, 4, 4, 4])
    assert switch_is_clean(starts, counts, 13.5e-9, 6, 4)


def test_switch_taken_one_count_late_is_still_clean():
    starts, counts = periods([4, 4, 4, 4, 6, 6])
    assert switch_is_clean(starts, counts, 11.9e-9, 4, 6)


def test_short_or_mixed_cycles_fail_the_switch():
    starts, counts = periods([6, 6, 5, 4, 4])
    assert not switch_is_clean(starts, counts, 10e-9, 6, 4)
    starts, counts = periods([4, 4, 3, 6, 6])
    assert not switch_is_clean(starts, counts, 6e-9, 4, 6)
    starts, counts = periods([4, 4, 6, 4, 6, 6])
    assert not switch_is_clean(starts, counts, 6e-9, 4, 6)
    starts, counts = periods([4, 4, 4, 4, 4, 6])
    assert not switch_is_clean(starts, counts, 6e-9, 4, 6)


def test_switch_needs_periods_on_both_sides():
    starts, counts = periods([4, 4, 6])
    with pytest.raises(WaveformError):
        switch_is_clean(starts, counts, 6e-9, 4, 6)
    with pytest.raises(WaveformError):
        switch_is_clean(starts, counts, -1e-9, 4, 6)
    with pytest.raises(WaveformError):
        switch_is_clean(starts, counts[:2], 1e-9, 4, 6)


def test_edge_delays_picks_the_next_effect():
    causes = clock(20e-9, 4, 1e-9)
    assert np.allclose(edge_delays(causes, causes + 70e-12), 70e-12)
    assert np.allclose(edge_delays(causes, np.concatenate([causes - 10e-12, causes + 90e-12])), 90e-12)
    with pytest.raises(WaveformError):
        edge_delays(causes, causes[:2] + 70e-12)


def test_worst_levels_finds_a_drooping_high():
    time = np.arange(0, 40e-9, 0.1e-9)
    value = np.where(np.mod(time, 10e-9) < 5e-9, 1.2, 0.02)
    value[(time > 12e-9) & (time < 14e-9)] = 0.9
    value[(time > 26e-9) & (time < 27e-9)] = 0.2
    high, low = worst_levels(time, value, clock(10e-9, 4), clock(10e-9, 4, 5e-9), 0.5e-9)
    assert high == pytest.approx(0.9)
    assert low == pytest.approx(0.2)
    with pytest.raises(WaveformError):
        worst_levels(time, value, [35e-9], [], 0.5e-9)


def test_preceding_delays_take_the_latest_cause():
    clock = np.arange(20) * 1e-9
    fb = clock[2::6] + 230e-12
    assert np.allclose(preceding_delays(clock, fb), 230e-12)
    # causes and effects swapped give the rest of the clock period
    assert np.allclose(preceding_delays(fb, clock[3::6]), 770e-12)


def test_preceding_delays_need_a_cause_first():
    with pytest.raises(WaveformError):
        preceding_delays([1e-9, 2e-9], [0.5e-9, 1.5e-9])
    with pytest.raises(WaveformError):
        preceding_delays([1e-9], [])


def test_farthest_from_keeps_the_worse_side_in_either_order():
    assert farthest_from([50.2, 49.1, 51.0], 50) == pytest.approx(51.0)
    assert farthest_from([51.0, 49.1, 50.2], 50) == pytest.approx(51.0)
    assert farthest_from([49.1, 50.5], 50) == pytest.approx(49.1)
    assert farthest_from([50.5, 49.1], 50) == pytest.approx(49.1)
    with pytest.raises(WaveformError):
        farthest_from([], 50)
    with pytest.raises(WaveformError):
        farthest_from([50.0, float("nan")], 50)
