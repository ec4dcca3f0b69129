import pytest

from tapro import detector_events as events

PERIOD = 20e-9


@pytest.mark.parametrize("lag", [0.1e-9, 2e-9, 7e-9])
def test_a_lagging_fb_gives_up_pulses_as_wide_as_the_lag(lag):
    mean = events.mean_current(PERIOD, 0.5, PERIOD, 0.5, lag, 50 * PERIOD)
    assert mean == pytest.approx(lag / PERIOD, rel=1e-9)


@pytest.mark.parametrize("lead", [0.1e-9, 2e-9, 7e-9])
def test_a_leading_fb_gives_dn_pulses_as_wide_as_the_lead(lead):
    mean = events.mean_current(PERIOD, 0.5, PERIOD, 0.5, PERIOD - lead, 50 * PERIOD)
    assert mean == pytest.approx(-lead / PERIOD, rel=1e-9)


def test_fb_high_through_the_reference_edge_sets_nothing():
    # fb rises 1 ns before each reference edge and stays high through it, so UP never sets
    mean = events.mean_current(PERIOD, 0.5, PERIOD, 0.9, PERIOD - 1e-9, 50 * PERIOD)
    assert mean == pytest.approx(-1e-9 / PERIOD, rel=1e-9)
    # the same fb lagging by 1 ns gives UP pulses of 1 ns
    mean = events.mean_current(PERIOD, 0.5, PERIOD, 0.9, 1e-9, 50 * PERIOD)
    assert mean == pytest.approx(1e-9 / PERIOD, rel=1e-9)


def test_swapping_reference_and_fb_swaps_the_sign():
    forward = events.swept_mean(PERIOD, 0.5, PERIOD / 1.2, 4 / 6)
    backward = events.swept_mean(PERIOD / 1.2, 4 / 6, PERIOD, 0.5)
    assert forward < 0
    assert backward == pytest.approx(-forward, rel=0.05)


def test_fast_and_slow_fb_at_half_duty_push_the_right_way():
    assert events.swept_mean(PERIOD, 0.5, PERIOD / 1.2, 0.5) < -0.02
    assert events.swept_mean(PERIOD, 0.5, PERIOD / 0.8, 0.5) > 0.02


def test_fb_high_for_four_of_six_cycles_discharges_both_ways():
    assert events.swept_mean(PERIOD, 0.5, PERIOD / 1.2, 4 / 6) < -0.05
    assert events.swept_mean(PERIOD, 0.5, PERIOD / 0.8, 4 / 6) < 0


@pytest.mark.parametrize("args", [(0, 0.5, PERIOD, 0.5), (PERIOD, 1.0, PERIOD, 0.5), (PERIOD, 0.5, PERIOD, 0),
                                  (PERIOD, 0.5, float("nan"), 0.5)])
def test_garbled_waves_fail(args):
    with pytest.raises(ValueError):
        events.mean_current(*args, 0.0, 10 * PERIOD)


def test_equal_periods_have_no_beat_to_sweep():
    with pytest.raises(ValueError):
        events.swept_mean(PERIOD, 0.5, PERIOD, 0.5)
