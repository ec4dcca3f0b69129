import re
from pathlib import Path

import numpy as np
import pytest

from tapro.tuning import (SETTLE_LIMIT, SETTLE_PERIODS, SETTLE_TOLERANCE, best_band, fit_vctrl, kvco_per_f,
                          local_fit, pulse_ratio, settled_window, tuning_lag, tuning_pole, vctrl_for)
from tapro.waves import WaveformError

VCTRL = [0.3, 0.45, 0.55, 0.6, 0.65, 0.75, 0.9]


def line(vctrl, f06=500e6, gain=0.6):
    return [f06 * (1 + gain * (v - 0.6)) for v in vctrl]


def clock(period, duty, stop, step=2e-12, delay=0.1e-9, high=1.2, rise=40e-12):
    time = np.arange(0, stop, step)
    phase = np.mod(time - delay, period)
    value = np.clip(phase / rise, 0, 1) - np.clip((phase - duty * period) / rise, 0, 1)
    return time, high * value


def test_vctrl_for_interpolates_a_known_line():
    assert vctrl_for(VCTRL, line(VCTRL), 530e6) == pytest.approx(0.7, abs=1e-9)
    assert vctrl_for(VCTRL, line(VCTRL), 470e6) == pytest.approx(0.5, abs=1e-9)


def test_vctrl_for_takes_points_in_any_order():
    order = [3, 0, 6, 1, 5, 2, 4]
    vctrl = [VCTRL[k] for k in order]
    assert vctrl_for(vctrl, line(vctrl), 530e6) == pytest.approx(0.7, abs=1e-9)


def test_vctrl_for_refuses_a_target_off_the_curve():
    with pytest.raises(ValueError):
        vctrl_for(VCTRL, line(VCTRL), 600e6)
    with pytest.raises(ValueError):
        vctrl_for(VCTRL, line(VCTRL), 400e6)


def test_vctrl_for_refuses_a_falling_or_flat_curve():
    with pytest.raises(ValueError):
        vctrl_for(VCTRL, line(VCTRL, gain=-0.6), 500e6)
    frequencies = line(VCTRL)
    frequencies[2] = frequencies[1]
    with pytest.raises(ValueError):
        vctrl_for(VCTRL, frequencies, 500e6)


def test_vctrl_for_refuses_garbled_input():
    with pytest.raises(ValueError):
        vctrl_for(VCTRL, line(VCTRL)[:-1], 500e6)
    with pytest.raises(ValueError):
        vctrl_for([0.6], [500e6], 500e6)
    with pytest.raises(ValueError):
        vctrl_for(VCTRL, [float("nan")] * len(VCTRL), 500e6)


def test_best_band_picks_the_nearest_in_both_orders():
    assert best_band({0: 400e6, 1: 480e6}, 450e6) == 1
    assert best_band({0: 480e6, 1: 400e6}, 450e6) == 0
    assert best_band({2: 560e6, 3: 650e6}, 600e6) == 2
    assert best_band({2: 650e6, 3: 560e6}, 600e6) == 3


def test_best_band_refuses_missing_or_bad_frequencies():
    with pytest.raises(ValueError):
        best_band({}, 500e6)
    with pytest.raises(ValueError):
        best_band({0: 400e6, 1: float("nan")}, 500e6)


def test_kvco_per_f_of_a_known_line():
    assert kvco_per_f(VCTRL, line(VCTRL, gain=0.6)) == pytest.approx(0.6, rel=1e-9)
    assert kvco_per_f(VCTRL, line(VCTRL, gain=0.3)) == pytest.approx(0.3, rel=1e-9)
    assert kvco_per_f(VCTRL, line(VCTRL, gain=-0.6)) == pytest.approx(-0.6, rel=1e-9)


def test_kvco_per_f_needs_points_on_both_sides():
    with pytest.raises(ValueError):
        kvco_per_f([0.3, 0.45, 0.6], line([0.3, 0.45, 0.6]))
    with pytest.raises(ValueError):
        kvco_per_f([0.6, 0.6, 0.7], [1, 2, 3])


def test_pulse_ratio_of_a_clean_and_a_lopsided_clock():
    time, value = clock(2e-9, 0.5, 20e-9)
    assert pulse_ratio(time, value, 0.6, 2e-9) == pytest.approx(1.0, abs=0.01)
    time, value = clock(2e-9, 0.3, 20e-9)
    assert pulse_ratio(time, value, 0.6, 2e-9) == pytest.approx(0.6, abs=0.01)
    time, value = clock(2e-9, 0.7, 20e-9)
    assert pulse_ratio(time, value, 0.6, 2e-9) == pytest.approx(0.6, abs=0.01)


def test_pulse_ratio_finds_a_runt():
    time, value = clock(2e-9, 0.5, 20e-9)
    runt = (time > 8.4e-9) & (time < 8.6e-9)
    value = np.where(runt, 0.0, value)
    assert pulse_ratio(time, value, 0.6, 2e-9) == pytest.approx(0.2, abs=0.03)


def test_pulse_ratio_refuses_bad_input():
    time, value = clock(2e-9, 0.5, 20e-9)
    with pytest.raises(ValueError):
        pulse_ratio(time, value, 0.6, 0.0)
    with pytest.raises(WaveformError):
        pulse_ratio(time, np.zeros_like(value), 0.6, 2e-9)
    with pytest.raises(WaveformError):
        pulse_ratio(time[:1], value[:1], 0.6, 2e-9)


def test_pulse_ratio_follows_a_clean_frequency_step():
    slow_time, slow = clock(2e-9, 0.5, 20e-9)
    fast_time, fast = clock(1.6e-9, 0.5, 16e-9, delay=0)
    time = np.concatenate([slow_time, 20e-9 + fast_time])
    value = np.concatenate([slow, fast])
    assert pulse_ratio(time, value, 0.6, 2e-9) == pytest.approx(0.8, abs=0.02)
    assert pulse_ratio(time, value, 0.6, 1.6e-9) == pytest.approx(1.0, abs=0.02)



def test_local_fit_of_a_parabola():
    def curve(v):
        return 600e6 + 1.2e9 * (v - 0.6) - 3e8 * (v - 0.6) ** 2
    points = [0.66, 0.54, 0.6]
    value, slope, curvature = local_fit(points, [curve(v) for v in points], 0.58)
    assert value == pytest.approx(curve(0.58), rel=1e-9)
    assert slope == pytest.approx(1.2e9 + 2 * 3e8 * 0.02, rel=1e-9)
    assert curvature == pytest.approx(-3e8, rel=1e-6)
    target = curve(0.62)
    assert fit_vctrl((value, slope, curvature), 0.58, target) == pytest.approx(0.62, abs=1e-9)
    # a straight line and a target below the centre
    assert fit_vctrl((600e6, 1e9, 0.0), 0.6, 590e6) == pytest.approx(0.59, abs=1e-12)


def test_local_fit_rejects_bad_points():
    with pytest.raises(ValueError):
        local_fit([0.5, 0.6], [5e8, 6e8], 0.55)
    with pytest.raises(ValueError):
        local_fit([0.5, 0.6, 0.7], [6e8, 5.5e8, 5e8], 0.6)
    with pytest.raises(ValueError):
        local_fit([0.5, 0.6, 0.7], [5e8, float("nan"), 7e8], 0.6)
    with pytest.raises(ValueError):
        fit_vctrl((600e6, 1e9, -1e10), 0.6, 700e6)


def lagged_edges(f0, f1, tau, step_at, stop=200e-9):
    """Rising edges of a ring whose frequency moves from f0 to f1 through a first-order lag of tau from step_at."""
    time = np.linspace(0, stop, 2000001)
    after = np.clip(time - step_at, 0, None)
    cycles = f0 * time + (f1 - f0) * (after - tau * (1 - np.exp(-after / tau)))
    return np.interp(np.arange(1, np.floor(cycles[-1]) + 1), cycles, time)


def test_tuning_lag_of_a_known_first_order_lag_either_way():
    for f0, f1 in ((600e6, 607e6), (607e6, 600e6)):
        edges = lagged_edges(f0, f1, 0.6e-9, 100e-9)
        lag, first, second = tuning_lag(edges, 100e-9, (60e-9, 99e-9), (120e-9, 190e-9))
        assert lag == pytest.approx(0.6e-9, rel=0.02)
        assert (first, second) == pytest.approx((f0, f1), rel=1e-7)
    # twice the lag, twice the phase lost
    edges = lagged_edges(600e6, 607e6, 1.2e-9, 100e-9)
    assert tuning_lag(edges, 100e-9, (60e-9, 99e-9), (120e-9, 190e-9))[0] == pytest.approx(1.2e-9, rel=0.02)


def test_tuning_lag_of_a_ring_that_answers_at_once_is_nothing():
    edges = lagged_edges(600e6, 607e6, 1e-15, 100e-9)
    assert abs(tuning_lag(edges, 100e-9, (60e-9, 99e-9), (120e-9, 190e-9))[0]) < 5e-12


def test_tuning_lag_refuses_bad_windows_and_input():
    edges = lagged_edges(600e6, 607e6, 0.6e-9, 100e-9)
    with pytest.raises(ValueError):
        tuning_lag(edges, 100e-9, (120e-9, 190e-9), (60e-9, 99e-9))
    with pytest.raises(WaveformError):
        tuning_lag(edges, 100e-9, (98e-9, 99e-9), (120e-9, 190e-9))
    with pytest.raises(WaveformError):
        tuning_lag(np.delete(edges, 45), 100e-9, (60e-9, 99e-9), (120e-9, 190e-9))
    with pytest.raises(WaveformError):
        tuning_lag(lagged_edges(600e6, 600.01e6, 0.6e-9, 100e-9), 100e-9, (60e-9, 99e-9), (120e-9, 190e-9))


def test_tuning_pole_takes_the_slower_step_in_either_order():
    # 2.6 ns is 61.2 MHz and 4.4 ns is 36.2 MHz
    assert tuning_pole([2.6e-9, 4.4e-9]) == pytest.approx(36.17e6, rel=1e-3)
    assert tuning_pole([4.4e-9, 2.6e-9]) == pytest.approx(36.17e6, rel=1e-3)
    assert tuning_pole([2.6e-9]) == pytest.approx(61.21e6, rel=1e-3)


def test_tuning_pole_of_a_lag_from_its_own_measure():
    lags = [tuning_lag(lagged_edges(f0, f1, tau, 100e-9), 100e-9, (60e-9, 99e-9), (120e-9, 190e-9))[0]
            for f0, f1, tau in ((600e6, 607e6, 2e-9), (607e6, 600e6, 4e-9))]
    assert tuning_pole(lags) == pytest.approx(1 / (2 * np.pi * 4e-9), rel=0.03)


def test_tuning_pole_refuses_missing_or_garbled_lags():
    for lags in ([], [3e-9, 0.0], [3e-9, -1e-9], [float("nan")], [[3e-9, 4e-9]]):
        with pytest.raises(ValueError):
            tuning_pole(lags)


def edges_of(periods):
    return np.concatenate([[1e-9], 1e-9 + np.cumsum(periods)])


def test_settled_window_after_a_lagged_step_either_way():
    for f0, f1 in ((450e6, 500e6), (500e6, 450e6)):
        edges = lagged_edges(f0, f1, 4e-9, 0.0, stop=300e-9)
        middle, last = settled_window(edges)
        # a 10% step under a 4 ns lag needs about 20 ns, ten periods, to come within 0.1%
        assert last > 2 * SETTLE_PERIODS
        assert last - middle == SETTLE_PERIODS
        assert SETTLE_PERIODS / (edges[last] - edges[middle]) == pytest.approx(f1, rel=SETTLE_TOLERANCE)
        # the check one edge earlier failed
        windows = np.diff(edges[last - 1 - 2 * SETTLE_PERIODS:last:SETTLE_PERIODS])
        assert abs(windows[1] - windows[0]) > SETTLE_TOLERANCE * windows[0]


def test_settled_window_of_a_steady_ring_is_the_first_check():
    assert settled_window(edges_of(np.full(30, 2e-9))) == (5, 10)


def test_settled_window_waits_out_a_move_of_either_sign():
    for move in (1.5e-3, -1.5e-3):
        periods = np.full(30, 2e-9)
        periods[5:] *= 1 + move
        # windows that hold four and then three of the old periods still differ by more than 0.1%
        assert settled_window(edges_of(periods)) == (7, 12)
    for move in (0.5e-3, -0.5e-3):
        periods = np.full(30, 2e-9)
        periods[5:] *= 1 + move
        assert settled_window(edges_of(periods)) == (5, 10)


def test_settled_window_fails_at_the_limit_on_a_drifting_ring():
    periods = 2e-9 * (1 + 5e-4) ** np.arange(200)
    with pytest.raises(WaveformError, match=f"within {SETTLE_LIMIT} periods"):
        settled_window(edges_of(periods))
    with pytest.raises(WaveformError, match="before it settled"):
        settled_window(edges_of(periods[:40]))


def test_settled_window_refuses_garbled_edges():
    edges = edges_of(np.full(30, 2e-9))
    with pytest.raises(WaveformError):
        settled_window(edges[::-1])
    with pytest.raises(ValueError):
        settled_window(np.where(np.arange(edges.size) == 7, np.nan, edges))
    with pytest.raises(WaveformError):
        settled_window(edges[:8])


def test_the_vco_deck_checks_the_same_rule():
    deck = (Path(__file__).resolve().parent.parent / "benches" / "vco.sp").read_text()
    values = {name: float(re.search(rf"^let {name} = (\S+)$", deck, re.M).group(1))
              for name in ("periods", "tolerance", "limit")}
    assert values == {"periods": SETTLE_PERIODS, "tolerance": SETTLE_TOLERANCE, "limit": SETTLE_LIMIT}
