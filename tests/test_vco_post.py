import numpy as np
import pytest

from bench_scripts import load
from tapro.tuning import gain_ratios, secant_slope
from tapro.waves import WaveformError

vco_post = load("vco_post")

CASES = vco_post.Path(__file__).resolve().parent / "cases"
LEVELS = list(vco_post.GAIN_LEVELS)


def quadratic(vctrl, curvature):
    return [500e6 + 300e6 * v + curvature * v ** 2 for v in vctrl]


def expected_ratios(vctrl, curvature, low=0.3, high=0.9):
    secant = 300e6 + curvature * (low + high)
    return [(300e6 + 2 * curvature * v) / secant for v in vctrl]


# settle check

def test_settled_staircase_gives_each_plateau_its_last_window():
    points = vco_post.settled(CASES / "vco_settled.txt", 1.2)
    assert sorted(points) == [0.3, 0.45]
    assert points[0.3][0] == pytest.approx(400e6, rel=1e-6)
    # the second plateau still creeps up by about 140 ppm a window, inside the tolerance
    assert 430e6 < points[0.45][0] < 430e6 * (1 + 400e-6)
    assert points[0.3][1] == pytest.approx(1.5e-3)


def test_drifting_plateau_fails_with_its_drift():
    with pytest.raises(WaveformError, match=r"0\.450 V moved \+5\d\d ppm"):
        vco_post.settled(CASES / "vco_drifting.txt", 1.2)


def test_table_the_deck_gave_up_on_fails():
    with pytest.raises(WaveformError, match="still drifted"):
        vco_post.settled(CASES / "vco_unsettled.txt", 1.2)


def test_table_without_the_settled_column_fails():
    with pytest.raises(WaveformError, match="no column settled"):
        vco_post.settled(CASES / "vco_no_settled_column.txt", 1.2)


def test_windows_come_earlier_first():
    edges = np.concatenate([np.arange(5) * 2.5e-9, 10e-9 + np.arange(1, 5) * 2e-9])
    first, last = vco_post.windows(edges)
    assert first == pytest.approx(400e6)
    assert last == pytest.approx(500e6)


def test_windows_need_two_full_windows():
    with pytest.raises(WaveformError, match="9 needed"):
        vco_post.windows(np.arange(8) * 2e-9)


# gain ratio

def test_straight_line_gives_one_everywhere():
    levels, ratios = gain_ratios(LEVELS, quadratic(LEVELS, 0), secant_slope(LEVELS, quadratic(LEVELS, 0), 0.3, 0.9),
                                 vco_post.LOCK_SPAN, vco_post.GAIN_SPACING)
    assert list(levels) == [0.35, 0.45, 0.6, 0.75, 0.85]
    assert ratios == pytest.approx(np.ones(5), abs=1e-9)


@pytest.mark.parametrize("curvature", [-150e6, 150e6])
def test_quadratic_gives_its_ratios_in_either_bend(curvature):
    frequency = quadratic(LEVELS, curvature)
    levels, ratios = gain_ratios(LEVELS, frequency, secant_slope(LEVELS, frequency, 0.3, 0.9),
                                 vco_post.LOCK_SPAN, vco_post.GAIN_SPACING)
    assert ratios == pytest.approx(expected_ratios(levels, curvature), rel=1e-9)
    # the secant is 120 or 480 MHz/V, the local slope 195 to 45 or 405 to 555 MHz/V
    low, high = vco_post.extremes([(levels, ratios)])
    if curvature < 0:
        assert low == pytest.approx((0.375, 0.85)) and high == pytest.approx((1.625, 0.35))
    else:
        assert low == pytest.approx((0.84375, 0.35)) and high == pytest.approx((1.15625, 0.85))


def test_quadratic_given_backwards_gives_the_same_ratios():
    backwards = LEVELS[::-1]
    frequency = quadratic(backwards, 150e6)
    levels, ratios = gain_ratios(backwards, frequency, secant_slope(backwards, frequency, 0.3, 0.9),
                                 vco_post.LOCK_SPAN, vco_post.GAIN_SPACING)
    assert ratios == pytest.approx(expected_ratios(levels, 150e6), rel=1e-9)


def test_extremes_pick_across_curves_in_either_order():
    steep = ([0.35, 0.85], [1.25, 0.72])
    gentle = ([0.35, 0.85], [1.05, 0.95])
    for ratios in ([steep, gentle], [gentle, steep]):
        assert vco_post.extremes(ratios) == ((0.72, 0.85), (1.25, 0.35))


@pytest.mark.parametrize("dropped", [0.45, 0.85, 0.9, 0.35])
def test_curve_with_too_few_points_fails(dropped):
    levels = [v for v in LEVELS if v != dropped]
    with pytest.raises(ValueError):
        gain_ratios(levels, quadratic(levels, 0), 300e6, vco_post.LOCK_SPAN, vco_post.GAIN_SPACING)


def test_secant_needs_both_taps():
    with pytest.raises(ValueError, match="secant's ends"):
        secant_slope(LEVELS, quadratic(LEVELS, 0), 0.285, 0.855)


def test_taps_follow_avdd():
    # at 1.14 V the trim's taps sit at 0.285 and 0.855 V, where the secant of this bend is lower
    avdd, curvature = 1.14, -150e6
    levels = sorted(LEVELS + [0.285, 0.855])
    points = {3: {v: (f, 1e-3) for v, f in zip(levels, quadratic(levels, curvature))}}
    found, ratios = vco_post.gain_ratio(points, 3, avdd, "at the corner")
    assert ratios == pytest.approx(expected_ratios(found, curvature, 0.285, 0.855), rel=1e-9)
    del points[3][0.855]
    with pytest.raises(WaveformError, match="within 1 mV of 0.8550"):
        vco_post.gain_ratio(points, 3, avdd, "at the corner")
