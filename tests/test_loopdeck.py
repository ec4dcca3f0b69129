import numpy as np
import pytest

from tapro.loopdeck import PERIOD, fb_counts, slip_edges, supply_power
from tapro.waves import WaveformError


def test_power_over_the_tail_of_a_run_that_stops_short():
    # the last sample falls a little before a round stop time, as ngspice's often does
    time = np.linspace(0, 4.609e-6 * (1 - 1e-9), 20001)
    current = np.where(time > 4.609e-6 - 20 * PERIOD, -1e-3, -5e-3)
    assert supply_power({"time": time, "i(vavdd)": current}, "i(vavdd)", 1.2) == pytest.approx(1.2e-3, rel=1e-3)
    assert supply_power({"time": time, "i(vavdd)": 2 * current}, "i(vavdd)", 1.2) == pytest.approx(2.4e-3, rel=1e-3)


def test_power_needs_a_run_longer_than_its_window():
    time = np.linspace(0, 10 * PERIOD, 101)
    with pytest.raises(WaveformError):
        supply_power({"time": time, "i(vavdd)": -np.ones_like(time)}, "i(vavdd)", 1.2)


def test_clkout_edges_from_a_settling_run():
    # fb's phase slips a quarter cycle over the run, so the ring runs 1/80 faster than 600 MHz
    time = np.linspace(0, 400e-9, 4001)
    slip = 0.25 * time / 400e-9
    edges = slip_edges({"time": time, "v(xpll.slip)": slip}, 12)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 1 / (600e6 * (1 + 1 / 80))), rel=1e-6)
    assert edges[0] == 0
    # the same slip at N = 6 gives half as many edges
    assert slip_edges({"time": time, "v(xpll.slip)": slip}, 6).size == (edges.size - 1) // 2 + 1


def test_clkout_edges_need_an_advancing_phase():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(WaveformError):
        slip_edges({"time": time, "v(xpll.slip)": -50e6 * time * 2}, 12)
    with pytest.raises(KeyError):
        slip_edges({"time": time}, 12)


def test_counts_between_fb_edges():
    clock = np.arange(0, 100) * 1.0
    assert list(fb_counts(clock, [0.5, 12.5, 24.5, 35.5])) == [12, 12, 11]
    # a clock twice as fast doubles every count
    assert list(fb_counts(np.arange(0, 200) * 0.5, [0.5, 12.5, 24.5])) == [24, 24]


def test_counts_need_clock_across_the_fb_edges():
    with pytest.raises(WaveformError):
        fb_counts(np.arange(10, 100) * 1.0, [0.5, 12.5])
    with pytest.raises(WaveformError):
        fb_counts(np.arange(0, 100) * 1.0, [0.5])
    with pytest.raises(WaveformError):
        fb_counts([], [0.5, 12.5])
