import numpy as np
import pytest

from tapro.powerdown import enable_edges, off_current, off_windows, rail_distance, startup
from tapro.waves import WaveformError

STEP = 10e-12
TIME = np.arange(0, 2.1e-6, STEP)
RISE, FALL = 200e-9, 1.7e-6


def enable(rise=RISE, fall=FALL, level=1.2):
    return np.where((TIME >= rise) & (TIME < fall), level, 0.0)


def clock(periods, start=RISE + 5e-9):
    """A square wave whose successive periods are given, starting at start, flat elsewhere."""
    value = np.zeros_like(TIME)
    edge = start
    for period in periods:
        value[(TIME >= edge) & (TIME < edge + period / 2)] = 1.2
        edge += period
    return value


def ring(settled, early):
    """Early periods 5% long, then the settled period up to en falling."""
    count = int((FALL - RISE - 10e-9 - early * settled * 1.05) / settled)
    return [settled * 1.05] * early + [settled] * count


def test_enable_edges_and_windows():
    rise, fall = enable_edges(TIME, enable(), 0.6)
    assert rise == pytest.approx(RISE, abs=STEP)
    assert fall == pytest.approx(FALL, abs=STEP)
    windows = off_windows(TIME, rise, fall, 100e-9, 50e-9, 20e-9)
    assert windows[0] == pytest.approx((RISE - 70e-9, RISE - 20e-9), abs=STEP)
    assert windows[1] == pytest.approx((TIME[-1] - 50e-9, TIME[-1]), abs=STEP)
    # the first stretch starts settled, from the operating point
    assert off_windows(TIME, rise, fall, 200e-9, 150e-9, 20e-9)[0] == pytest.approx((RISE - 170e-9, RISE - 20e-9),
                                                                                     abs=STEP)


def test_enable_must_start_low_and_pulse_once():
    with pytest.raises(WaveformError):
        enable_edges(TIME, 1.2 - enable(), 0.6)
    twice = enable() + enable(1.8e-6, 1.9e-6)
    with pytest.raises(WaveformError):
        enable_edges(TIME, twice, 0.6)
    with pytest.raises(WaveformError):
        enable_edges(TIME, np.zeros_like(TIME), 0.6)


def test_off_stretch_too_short_to_settle():
    with pytest.raises(WaveformError):
        off_windows(TIME, 60e-9, FALL, 100e-9, 50e-9, 20e-9)
    with pytest.raises(WaveformError):
        off_windows(TIME, RISE, 1.98e-6, 100e-9, 50e-9, 20e-9)


def test_off_current_takes_the_larger_window_in_both_orders():
    windows = [(150e-9, 200e-9), (2.0e-6, 2.1e-6 - STEP)]
    for first, second in ((2e-6, 5e-6), (5e-6, 2e-6)):
        current = np.where(TIME < 1e-6, first, second)
        assert off_current(TIME, current, windows) == pytest.approx(5e-6, rel=1e-6)
    # a running ring between the windows does not count
    current = np.where((TIME > 300e-9) & (TIME < 1.6e-6), 1e-3, 2e-6)
    assert off_current(TIME, current, windows) == pytest.approx(2e-6, rel=1e-6)


def test_rail_distance_from_either_rail():
    windows = [(150e-9, 200e-9)]
    assert rail_distance(TIME, np.full_like(TIME, 0.02), 1.2, windows) == pytest.approx(0.02)
    assert rail_distance(TIME, np.full_like(TIME, 1.16), 1.2, windows) == pytest.approx(0.04)
    assert rail_distance(TIME, np.full_like(TIME, 0.6), 1.2, windows) == pytest.approx(0.6)
    # a glitch inside the window is the worst, one outside is not seen
    node = np.zeros_like(TIME)
    node[(TIME > 170e-9) & (TIME < 171e-9)] = 0.1
    node[(TIME > 500e-9) & (TIME < 501e-9)] = 0.5
    assert rail_distance(TIME, node, 1.2, windows) == pytest.approx(0.1)


def test_startup_of_a_known_ring():
    period = 1 / 600e6
    start, settled = startup(TIME, clock(ring(period, 20)), 1.2, RISE, FALL, 3e-9, 100, 0.01, 0.002)
    assert settled == pytest.approx(period, rel=1e-3)
    assert start == pytest.approx(5e-9 + 20 * 1.05 * period + period, abs=2 * STEP)


def test_startup_doubles_with_twice_the_slow_cycles():
    period = 1 / 600e6
    short, _ = startup(TIME, clock(ring(period, 100)), 1.2, RISE, FALL, 3e-9, 100, 0.01, 0.002)
    long, _ = startup(TIME, clock(ring(period, 200)), 1.2, RISE, FALL, 3e-9, 100, 0.01, 0.002)
    assert long - 5e-9 - period == pytest.approx(2 * (short - 5e-9 - period), rel=0.01)


def test_startup_counts_a_late_excursion_either_side():
    period = 1 / 600e6
    for factor in (0.98, 1.02):
        periods = ring(period, 0)
        periods[300] = period * factor
        start, _ = startup(TIME, clock(periods), 1.2, RISE, FALL, 3e-9, 100, 0.01, 0.002)
        assert start == pytest.approx(5e-9 + 300 * period + period * factor + period, abs=2 * STEP)


def test_startup_needs_a_running_and_settled_ring():
    with pytest.raises(WaveformError):
        startup(TIME, np.zeros_like(TIME), 1.2, RISE, FALL, 3e-9, 100, 0.01, 0.002)
    period = 1 / 600e6
    drifting = list(period * np.linspace(1.05, 1.0, 800))
    with pytest.raises(WaveformError):
        startup(TIME, clock(drifting), 1.2, RISE, FALL, 3e-9, 100, 0.01, 0.002)


def test_startup_leaves_out_periods_ending_near_en_falling():
    period = 1 / 600e6
    periods = ring(period, 0)
    periods[-2] = period * 1.05
    last_edge = RISE + 5e-9 + sum(periods[:-1])
    guard = FALL - last_edge + period
    start, settled = startup(TIME, clock(periods), 1.2, RISE, FALL, guard, 100, 0.01, 0.002)
    assert settled == pytest.approx(period, rel=1e-3)
    assert start < 10e-9
    with pytest.raises(WaveformError):
        startup(TIME, clock(periods), 1.2, RISE, FALL, 0.0, 100, 0.01, 0.002)
