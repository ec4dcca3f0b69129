import numpy as np
import pytest

from tapro.lock import (cycle_phases, final_phase, locked_cycles, response_gap, settling_time, spur_dbc,
                        step_response, trend)
from tapro.waves import WaveformError

PERIOD = 20e-9


def test_phases_take_sign_of_fb_minus_reference():
    ref = np.arange(10) * PERIOD
    phases = cycle_phases(ref, ref + 30e-12, PERIOD)
    assert np.allclose(phases, 30e-12)
    phases = cycle_phases(ref, ref - 45e-12, PERIOD)
    assert np.allclose(phases, -45e-12)


def test_a_missing_fb_edge_gives_nan():
    ref = np.arange(6) * PERIOD
    fb = np.delete(ref + 1e-9, 3)
    phases = cycle_phases(ref, fb, PERIOD)
    assert np.isnan(phases[3]) and np.allclose(np.delete(phases, 3), 1e-9)


def settling(count, error=500e-12, final=-12e-12, decay=0.9):
    return final + error * decay ** np.arange(count)


def test_locked_cycles_counts_back_to_the_first_edge_outside_tolerance():
    phases = settling(100)
    # |500 ps * 0.9^k| <= 20 ps from k = 31 on
    assert locked_cycles(phases) == 100 - 31
    assert final_phase(phases) == pytest.approx(-12e-12, abs=1e-13)


def test_locked_cycles_is_zero_for_a_loop_that_never_settles():
    phases = np.where(np.arange(100) % 2, 1e-9, -1e-9)
    assert locked_cycles(phases) == 0
    assert locked_cycles(np.append(settling(60), np.nan)) == 0
    assert locked_cycles(settling(10)) == 0


def test_one_late_outlier_stops_the_count():
    phases = np.full(100, 5e-12)
    phases[90] = 40e-12
    assert locked_cycles(phases) == 9


def test_final_phase_rejects_short_or_unsettled_runs():
    with pytest.raises(WaveformError):
        final_phase(np.zeros(5))
    with pytest.raises(WaveformError):
        final_phase(np.append(np.zeros(30), np.nan))


def modulated_edges(deviation, carrier=600e6, offset=50e6, cycles=20):
    count = np.arange(int(round(carrier / offset)) * cycles + 1)
    ideal = count / carrier + 1.234e-9
    return ideal + deviation * np.sin(2 * np.pi * offset * ideal + 0.7)


def test_spur_of_a_known_phase_modulation():
    # 1 ps of timing deviation at 600 MHz is beta = 3.77 mrad, sidebands at beta/2
    expected = 20 * np.log10(2 * np.pi * 600e6 * 1e-12 / 2)
    assert spur_dbc(modulated_edges(1e-12), 600e6, 50e6) == pytest.approx(expected, abs=0.05)
    assert spur_dbc(modulated_edges(2e-12), 600e6, 50e6) == pytest.approx(expected + 6.02, abs=0.05)


def test_spur_ignores_a_steady_frequency_error_and_other_tones():
    edges = modulated_edges(1e-12) * 1.001
    edges += 3e-12 * np.sin(2 * np.pi * 100e6 * edges)
    expected = 20 * np.log10(2 * np.pi * 600e6 * 1e-12 * 1.001 / 2)
    assert spur_dbc(edges, 600e6, 50e6) == pytest.approx(expected, abs=0.3)


def test_spur_needs_whole_offset_periods():
    with pytest.raises(WaveformError):
        spur_dbc(modulated_edges(1e-12)[:-7], 600e6, 50e6)
    with pytest.raises(WaveformError):
        spur_dbc([0, 1e-9], 600e6, 50e6)


def test_settling_time_is_the_edge_after_the_last_one_outside_tolerance():
    references = np.arange(100) * PERIOD
    # |500 ps * 0.9^k| <= 10 ps from k = 38 on, and <= 20 ps from k = 31 on
    assert settling_time(references, settling(100)) == pytest.approx(38 * PERIOD)
    assert settling_time(references, settling(100), tolerance=20e-12) == pytest.approx(31 * PERIOD)


def test_settling_time_follows_the_sign_of_the_error():
    references = np.arange(100) * PERIOD
    early = settling(100, error=-500e-12, final=12e-12)
    assert settling_time(references, early) == pytest.approx(38 * PERIOD)


def test_settling_time_is_nan_when_the_run_ends_too_soon():
    references = np.arange(50) * PERIOD
    assert np.isnan(settling_time(references, settling(50, decay=0.95)))


def test_settling_time_needs_a_phase_for_every_reference_edge():
    with pytest.raises(WaveformError):
        settling_time(np.arange(10) * PERIOD, settling(9))


def test_response_gap_is_the_largest_difference_in_percent_of_the_step():
    transistor = settling(60, error=500e-12, final=50e-12, decay=0.8)
    model = settling(60, error=500e-12, final=40e-12, decay=0.7)
    gap = response_gap(transistor, model, 500e-12)
    expected = 100 * np.max(np.abs(transistor - model)) / 500e-12
    assert gap == pytest.approx(expected)
    assert response_gap(model, transistor, 500e-12) == pytest.approx(gap)
    assert 15 < gap < 25


def test_response_gap_compares_the_common_cycles_only():
    long, short = settling(80), settling(50) + 25e-12
    assert response_gap(long, short, 500e-12) == pytest.approx(5.0)


def test_response_gap_fails_on_a_missing_edge_or_too_few_cycles():
    with pytest.raises(WaveformError):
        response_gap(np.append(settling(10), np.nan), settling(11), 500e-12)
    with pytest.raises(WaveformError):
        response_gap(settling(1), settling(1), 500e-12)


def test_trend_of_a_known_ramp_in_either_direction():
    ramp = 100e-12 + 0.8e-12 * np.arange(6)
    assert trend(ramp) == pytest.approx(0.8e-12)
    assert trend(ramp[::-1]) == pytest.approx(-0.8e-12)
    assert trend(np.full(6, 90e-12)) == pytest.approx(0, abs=1e-18)


def test_trend_fails_on_a_missing_edge_or_too_few_cycles():
    with pytest.raises(WaveformError):
        trend([1e-12, np.nan, 2e-12, 3e-12])
    with pytest.raises(WaveformError):
        trend([1e-12, 2e-12])


def test_step_response_from_the_flat_phase_before_the_step():
    flat = 100e-12 + 0.5e-12 * np.arange(8)
    after = 103e-12 + 100e-12 * 0.8 ** np.arange(10)
    response, slope = step_response(np.concatenate([flat, after]), 8, cycles=10, flat=6)
    assert slope == pytest.approx(0.5e-12)
    # measured from the mean of the six flat phases, 102.25 ps
    assert response[0] == pytest.approx(100.75e-12)
    assert response[-1] == pytest.approx(after[-1] - 102.25e-12)
    lead, _ = step_response(np.concatenate([flat, 206e-12 - after]), 8)
    assert lead[0] == pytest.approx(3e-12 - 102.25e-12)


def test_step_response_needs_its_cycles_and_every_edge():
    phases = np.full(18, 100e-12)
    with pytest.raises(WaveformError):
        step_response(phases, 4)
    with pytest.raises(WaveformError):
        step_response(phases, 9)
    phases[12] = np.nan
    with pytest.raises(WaveformError):
        step_response(phases, 8)
