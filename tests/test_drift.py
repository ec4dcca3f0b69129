import math
from pathlib import Path

import numpy as np
import pytest

from tapro import drift, loop_fit
from tapro.waves import WaveformError

CASES = Path(__file__).resolve().parent / "cases"
TOP = (Path(__file__).resolve().parents[1] / "spice/tapro_pll.spice").read_text()
FILTER = dict(r1_ohm=20e3, c0_f=39.6e-12, c2_f=1e-12)


def line(levels, slope, at=0.6, f06=500e6):
    return [f06 + slope * (v - at) for v in levels]


def write_ring(path, frequencies, changes, stop, step=10e-12, vdd=1.2):
    """ph4 as ngspice would write it, at frequencies[k] from changes[k] on."""
    time = np.arange(0, stop, step)
    hz = np.array(frequencies)[np.searchsorted(changes, time, side="right") - 1]
    phase = 2 * np.pi * np.cumsum(hz) * step
    value = vdd / 2 * (1 - np.cos(phase))
    rows = "\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, value))
    path.write_text(" time v(ph4)\n" + rows + "\n")


def test_a_straight_curve_gives_the_secant():
    levels = [0.55, 0.6, 0.65]
    vctrl, slope = drift.lock_point(levels, line(levels, 300e6), 512e6)
    assert vctrl == pytest.approx(0.64, abs=1e-9)
    assert slope == pytest.approx(300e6, rel=1e-9)


def test_a_quadratic_gives_its_local_slope():
    # f = 500 MHz + 300 MHz/V x (v - 0.7) - 400 MHz/V^2 x (v - 0.7)^2 reaches 510 MHz at the root below
    levels = [0.65, 0.7, 0.75]
    hz = [500e6 + 300e6 * (v - 0.7) - 400e6 * (v - 0.7) ** 2 for v in levels]
    offset = (300 - math.sqrt(300 ** 2 - 4 * 400 * 10)) / (2 * 400)
    vctrl, slope = drift.lock_point(levels, hz, 510e6)
    assert vctrl == pytest.approx(0.7 + offset, abs=1e-9)
    assert slope == pytest.approx(300e6 - 2 * 400e6 * offset, rel=1e-9)
    secant = (hz[2] - hz[0]) / 0.1
    assert slope < 0.95 * secant


def test_lock_point_takes_points_in_any_order():
    levels = [0.65, 0.55, 0.6]
    vctrl, slope = drift.lock_point(levels, line(levels, 300e6), 488e6)
    assert vctrl == pytest.approx(0.56, abs=1e-9)
    assert slope == pytest.approx(300e6, rel=1e-9)


def test_lock_point_refuses_a_falling_or_garbled_curve():
    levels = [0.55, 0.6, 0.65]
    with pytest.raises(ValueError):
        drift.lock_point(levels, line(levels, -300e6), 495e6)
    with pytest.raises(ValueError):
        drift.lock_point(levels, [500e6, math.nan, 520e6], 510e6)
    with pytest.raises(ValueError):
        drift.lock_point(levels[:2], line(levels[:2], 300e6), 500e6)


def test_points_about_stay_inside_the_supply():
    assert drift.points_about(0.7, 1.2) == pytest.approx([0.65, 0.7, 0.75])
    assert drift.points_about(0.01, 1.2) == pytest.approx([0.0, 0.05, 0.1])
    assert drift.points_about(1.19, 1.2) == pytest.approx([1.1, 1.15, 1.2])


def test_trim_follows_the_count_difference():
    # N = 12: 85 and 132 fb cycles in 128 reference cycles, a difference of 47, so 9.5 x 46.08 / 47 = 9.3 units
    assert drift.trim_for(400e6, 620e6, 12) == 3
    # a difference of 23 asks for 19 units, past the top code
    assert drift.trim_for(455e6, 565e6, 12) == 7
    with pytest.raises(ValueError):
        drift.trim_for(620e6, 400e6, 12)


def test_scaled_figures_move_the_model_by_the_fit_ratio():
    measured = {"bandwidth_hz": 2.0e6, "crossover_hz": 1.4e6}
    nominal = {"bandwidth_hz": 2.2e6, "crossover_hz": 1.5e6}
    drifted = {"bandwidth_hz": 1.1e6, "crossover_hz": 0.75e6}
    case = drift.scaled_figures(measured, nominal, drifted, **FILTER)
    assert case["bandwidth_hz"] == pytest.approx(1.0e6)
    assert case["crossover_hz"] == pytest.approx(0.7e6)
    assert case["margin_deg"] == pytest.approx(loop_fit.delayed_margin(0.7e6, **FILTER, reference_hz=50e6))
    higher = drift.scaled_figures(measured, nominal, {"bandwidth_hz": 4.4e6, "crossover_hz": 3.0e6}, **FILTER)
    assert higher["bandwidth_hz"] == pytest.approx(4.0e6)
    assert higher["margin_deg"] < case["margin_deg"]


def test_scaled_figures_refuse_a_missing_figure():
    good = {"bandwidth_hz": 2.0e6, "crossover_hz": 1.4e6}
    with pytest.raises(ValueError):
        drift.scaled_figures(good, good, {"bandwidth_hz": math.nan, "crossover_hz": 1.4e6}, **FILTER)
    with pytest.raises(ValueError):
        drift.scaled_figures(good, {"bandwidth_hz": 0.0, "crossover_hz": 1.4e6}, good, **FILTER)


def test_worst_takes_each_extreme_in_both_orders():
    cold = {"bandwidth_hz": 1.1e6, "margin_deg": 70.0}
    hot = {"bandwidth_hz": 2.9e6, "margin_deg": 58.0}
    assert drift.worst([cold, hot]) == (1.1e6, 2.9e6, 58.0)
    assert drift.worst([hot, cold]) == (1.1e6, 2.9e6, 58.0)
    with pytest.raises(ValueError):
        drift.worst([])


def test_runs_refuse_a_wrong_end_or_estimate():
    with pytest.raises(ValueError):
        drift.Run("warm", "warm", 3, [0.6], [500e6])
    with pytest.raises(ValueError):
        drift.Run("cold", "cold", 3, [0.6], [0.0])
    with pytest.raises(ValueError):
        drift.Run("cold", "cold", 3, [0.55, 0.6], [500e6])


def test_deck_sets_band_levels_and_temperature_for_each_run():
    runs = [drift.Run("first", "hot", 5, [0.35], [450e6]), drift.Run("second", "cold", 2, [0.9, 0.8], [560e6, 540e6])]
    text = drift.deck([".include header.spice"], TOP, 1.2, runs).splitlines()
    trans = [k for k, line in enumerate(text) if line.startswith("tran ")]
    assert len(trans) == 2
    first, second = text[trans[0] - 5:trans[0]], text[trans[1] - 5:trans[1]]
    assert first[:3] == ["alter @vb0[pwl] = [ 0.000000e+00 1.200000 1.000000e+00 1.200000 ]",
                         "alter @vb1[pwl] = [ 0.000000e+00 0.000000 1.000000e+00 0.000000 ]",
                         "alter @vb2[pwl] = [ 0.000000e+00 1.200000 1.000000e+00 1.200000 ]"]
    assert first[3:] == ["alter @vvctrl[pwl] = [ 0.000000e+00 0.350000 1.000000e+00 0.350000 ]", "option temp=125"]
    assert second[:3] == ["alter @vb0[pwl] = [ 0.000000e+00 0.000000 1.000000e+00 0.000000 ]",
                          "alter @vb1[pwl] = [ 0.000000e+00 1.200000 1.000000e+00 1.200000 ]",
                          "alter @vb2[pwl] = [ 0.000000e+00 0.000000 1.000000e+00 0.000000 ]"]
    # the levels rise, and the step waits for the first plateau's end
    step = runs[1].plateaus[1][0]
    assert second[3] == (f"alter @vvctrl[pwl] = [ 0.000000e+00 0.800000 {step:.6e} 0.800000 "
                         f"{step + drift.STEP_EDGE:.6e} 0.900000 1.000000e+00 0.900000 ]")
    assert second[4] == "option temp=-40"
    assert text[trans[0] + 1] == "wrdata first.txt v(ph4)"
    with pytest.raises(ValueError):
        drift.deck([], TOP, 1.2, [])


def test_plateaus_wait_for_the_ring_and_hold_their_periods():
    run = drift.Run("stair", "cold", 3, [0.65, 0.55, 0.6], [520e6, 480e6, 500e6])
    assert run.levels == [0.55, 0.6, 0.65]
    (start, settled, stop), second = run.plateaus[0], run.plateaus[1]
    assert start == 0.0
    assert settled == pytest.approx(drift.KICK_PERIODS / (drift.SLOW * 480e6))
    assert stop - settled == pytest.approx((drift.READ_PERIODS + 1) / (drift.SLOW * 480e6))
    assert second[0] == stop
    assert second[1] - second[0] == pytest.approx(drift.STEP_PERIODS / (drift.SLOW * 500e6))
    assert run.stop == run.plateaus[2][2]


def test_read_run_measures_each_settled_plateau(tmp_path):
    run = drift.Run("settled", "cold", 3, [0.55, 0.6], [480e6, 500e6])
    # 10% fast until each plateau has settled
    changes = [0.0, run.plateaus[0][1], run.plateaus[1][0], run.plateaus[1][1]]
    write_ring(tmp_path / "settled.txt", [528e6, 480e6, 550e6, 500e6], changes, run.stop + 0.1e-9)
    measured = drift.read_run(tmp_path, run, 1.2)
    assert list(measured) == [0.55, 0.6]
    assert measured[0.55] == pytest.approx(480e6, rel=1e-4)
    assert measured[0.6] == pytest.approx(500e6, rel=1e-4)


def test_read_run_refuses_too_few_settled_edges(tmp_path):
    run = drift.Run("slow", "hot", 3, [0.6], [500e6])
    write_ring(tmp_path / "slow.txt", [300e6], [0.0], run.stop + 0.1e-9)
    with pytest.raises(WaveformError):
        drift.read_run(tmp_path, run, 1.2)


def test_read_run_refuses_a_missing_short_or_garbled_table():
    for name in ("drift_none", "drift_short", "drift_garbled"):
        with pytest.raises(WaveformError):
            drift.read_run(CASES, drift.Run(name, "cold", 0, [0.6], [500e6]), 1.2)


def test_bracket_takes_the_bands_on_both_sides_of_the_target():
    middle = {band: 400e6 + 60e6 * band for band in range(8)}
    assert drift.bracket(middle, 530e6) == [2, 3]
    assert drift.bracket(middle, 520e6) == [2]
    assert drift.bracket(middle, 380e6) == [0]
    assert drift.bracket(middle, 900e6) == [7]
    assert drift.bracket(dict(reversed(middle.items())), 530e6) == [2, 3]


def test_missing_band_extends_the_measured_bands_until_they_bracket():
    assert drift.missing_band({2: 520e6, 3: 580e6}, 500e6) == 1
    assert drift.missing_band({2: 520e6, 3: 580e6}, 600e6) == 4
    assert drift.missing_band({2: 520e6, 3: 580e6}, 550e6) is None
    assert drift.missing_band({0: 420e6, 1: 480e6}, 400e6) is None
    with pytest.raises(ValueError):
        drift.missing_band({2: 520e6, 4: 640e6}, 600e6)
    with pytest.raises(ValueError):
        drift.missing_band({2: 580e6, 3: 520e6}, 600e6)
    with pytest.raises(ValueError):
        drift.missing_band({}, 600e6)
