import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pump_post  # noqa: E402
from tapro import pump  # noqa: E402
from tapro.waves import WaveformError, read_wrdata  # noqa: E402

PERIOD = 20e-9


def pulse_train(phases, current=10e-6, step=1e-12, start=5e-9):
    """Pump current of an ideal detector: +current for a leading reference, -current for a lagging one."""
    time = np.arange(0, start + (len(phases) + 1) * PERIOD, step)
    value = np.zeros_like(time)
    ref_edges = start + PERIOD * np.arange(len(phases))
    fb_edges = ref_edges + np.array(phases)
    for ref, fb in zip(ref_edges, fb_edges):
        low, high = min(ref, fb), max(ref, fb)
        value[(time >= low) & (time < high)] = current if fb > ref else -current
    return time, value, ref_edges, fb_edges


def test_net_charge_of_a_known_pulse_and_its_sign():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time >= 2e-9) & (time < 3e-9), 5e-6, 0.0)
    assert pump.net_charge(time, current, 0, 10e-9) == pytest.approx(5e-15, rel=2e-3)
    assert pump.net_charge(time, -current, 0, 10e-9) == pytest.approx(-5e-15, rel=2e-3)
    assert pump.net_charge(time, current, 2.5e-9, 10e-9) == pytest.approx(2.5e-15, rel=2e-3)


def test_net_charge_rejects_a_window_outside_the_waveform_and_garbled_input():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(WaveformError):
        pump.net_charge(time, np.zeros(11), -1e-9, 5e-9)
    with pytest.raises(WaveformError):
        pump.net_charge(time, np.zeros(11), 5e-9, 5e-9)
    with pytest.raises(WaveformError):
        pump.net_charge(time, np.zeros(10), 0, 5e-9)
    with pytest.raises(WaveformError):
        pump.net_charge(time, np.full(11, np.nan), 0, 5e-9)


def test_cycle_charges_give_phase_and_charge_of_each_cycle():
    time, current, ref, fb = pulse_train([0, 100e-12, -50e-12])
    phase, charge = pump.cycle_charges(time, current, ref, fb, PERIOD)
    assert np.allclose(phase, [0, 100e-12, -50e-12], atol=1e-15)
    assert np.allclose(charge, [0, 1e-15, -0.5e-15], atol=2e-17)


def test_cycle_charges_fail_without_a_nearby_fb_edge():
    time, current, ref, fb = pulse_train([0, 0])
    with pytest.raises(WaveformError):
        pump.cycle_charges(time, current, ref, fb + 8e-9, PERIOD)
    with pytest.raises(WaveformError):
        pump.cycle_charges(time, current, ref, [], PERIOD)


def test_zero_crossing_is_interpolated_in_either_order_of_points():
    phase = np.array([-100, -50, 0, 50, 100]) * 1e-12
    charge = (phase + 30e-12) * 1e-2
    assert pump.zero_crossing(phase, charge) == pytest.approx(-30e-12, abs=1e-16)
    assert pump.zero_crossing(phase[::-1], charge[::-1]) == pytest.approx(-30e-12, abs=1e-16)


def test_zero_crossing_takes_the_rising_crossing_nearest_zero_phase():
    phase = np.array([-300, -200, -100, 0, 100, 200]) * 1e-12
    charge = np.array([-1, 1, -1, -1, 1, 1]) * 1e-15
    assert pump.zero_crossing(phase, charge) == pytest.approx(50e-12, abs=1e-16)
    assert pump.zero_crossing(phase[::-1], charge[::-1]) == pytest.approx(50e-12, abs=1e-16)


def test_zero_crossing_fails_without_a_sign_change_or_with_garbled_input():
    phase = np.array([-100, 0, 100]) * 1e-12
    with pytest.raises(WaveformError):
        pump.zero_crossing(phase, np.array([1, 2, 3]) * 1e-15)
    with pytest.raises(WaveformError):
        pump.zero_crossing(phase, np.array([3, 2, -1]) * 1e-15)
    with pytest.raises(WaveformError):
        pump.zero_crossing(phase, np.array([-1, np.nan, 1]))
    with pytest.raises(WaveformError):
        pump.zero_crossing(phase[:2], np.array([-1, 0, 1]))


def test_gain_ratio_is_one_for_a_linear_detector_and_zero_in_a_dead_zone():
    phase = np.arange(-300, 301, 5) * 1e-12
    linear = phase * 1e-5
    assert pump.gain_ratio(phase, linear, 0, 10e-12, 200e-12) == pytest.approx(1.0, rel=1e-9)
    dead = np.sign(phase) * np.clip(np.abs(phase) - 20e-12, 0, None) * 1e-5
    assert pump.gain_ratio(phase, dead, 0, 10e-12, 200e-12) == pytest.approx(0.0, abs=1e-12)


def test_gain_ratio_catches_a_factor_of_two_near_zero():
    phase = np.arange(-300, 301, 5) * 1e-12
    doubled = np.where(np.abs(phase) <= 20e-12, 2 * phase, phase + np.sign(phase) * 20e-12) * 1e-5
    assert pump.gain_ratio(phase, doubled, 0, 10e-12, 200e-12) == pytest.approx(2 / 1.1, rel=1e-6)


def test_gain_ratio_fails_outside_the_sweep_or_on_a_falling_curve():
    phase = np.arange(-100, 101, 5) * 1e-12
    with pytest.raises(WaveformError):
        pump.gain_ratio(phase, phase * 1e-5, 0, 10e-12, 200e-12)
    wide = np.arange(-300, 301, 5) * 1e-12
    with pytest.raises(WaveformError):
        pump.gain_ratio(wide, -wide * 1e-5, 0, 10e-12, 200e-12)


def test_pulse_width_of_active_low_and_active_high_pulses():
    time = np.linspace(0, 2e-9, 2001)
    high = np.where((time >= 0.5e-9) & (time < 0.6e-9), 1.2, 0.0)
    assert pump.pulse_width(time, high, 0.6, False, 0, 2e-9) == pytest.approx(100e-12, abs=2e-12)
    assert pump.pulse_width(time, 1.2 - high, 0.6, True, 0, 2e-9) == pytest.approx(100e-12, abs=2e-12)
    assert pump.pulse_width(time, high, 0.6, True, 0, 2e-9) == pytest.approx(1.9e-9, abs=2e-12)
    with pytest.raises(WaveformError):
        pump.pulse_width(time, high, 0.6, False, 0, 3e-9)


def test_up_is_wider_in_both_orders_and_rejects_bad_widths():
    assert pump.up_is_wider(120e-12, 20e-12) == 1
    assert pump.up_is_wider(20e-12, 120e-12) == 0
    assert pump.up_is_wider(50e-12, 50e-12) == 0
    with pytest.raises(WaveformError):
        pump.up_is_wider(-1e-12, 0)
    with pytest.raises(WaveformError):
        pump.up_is_wider(np.nan, 0)


def test_frequency_detector_sign_needs_both_cases_right():
    assert pump.frequency_detector_sign(-1e-15, 2e-15) == 1
    assert pump.frequency_detector_sign(2e-15, -1e-15) == -1
    assert pump.frequency_detector_sign(-1e-15, -2e-15) == -1
    assert pump.frequency_detector_sign(1e-15, 2e-15) == -1
    with pytest.raises(WaveformError):
        pump.frequency_detector_sign(np.nan, 1e-15)


def square_pulse(start, width, current, stop=40e-9, step=1e-12):
    time = np.arange(0, stop, step)
    return time, np.where((time >= start) & (time < start + width), current, 0.0)


def test_pulse_charge_takes_away_the_steady_current():
    time, current = square_pulse(10e-9, 100e-12, 10e-6)
    bleed = -50e-9
    charge = pump.pulse_charge(time, current + bleed, 10e-9, PERIOD, 4e-9, 9e-9)
    assert charge == pytest.approx(1e-15, rel=1e-3)
    assert pump.pulse_charge(time, -current + bleed, 10e-9, PERIOD, 4e-9, 9e-9) == pytest.approx(-1e-15, rel=1e-3)
    with pytest.raises(ValueError):
        pump.pulse_charge(time, current, 10e-9, PERIOD, 9e-9, 4e-9)
    with pytest.raises(WaveformError):
        pump.pulse_charge(time, current, 30e-9, PERIOD, 4e-9, 9e-9)


def test_transfer_fit_gives_slope_and_intercept_within_the_range():
    widths = np.array([10, 20, 40, 100, 200, 400]) * 1e-12
    charges = 12e-6 * widths + 0.2e-15
    charges[0] = 0.0
    slope, intercept = pump.transfer_fit(widths, charges, 20e-12, 400e-12)
    assert slope == pytest.approx(12e-6, rel=1e-9)
    assert intercept == pytest.approx(0.2e-15, rel=1e-6)
    slope, _ = pump.transfer_fit(widths[::-1], -charges[::-1], 20e-12, 400e-12)
    assert slope == pytest.approx(-12e-6, rel=1e-9)


def test_transfer_fit_fails_with_too_few_points_or_garbled_input():
    widths = np.array([10, 20, 40]) * 1e-12
    with pytest.raises(WaveformError):
        pump.transfer_fit(widths, widths * 1e-5, 20e-12, 400e-12)
    with pytest.raises(WaveformError):
        pump.transfer_fit(widths, np.array([0, np.nan, 1]), 0, 400e-12)
    with pytest.raises(WaveformError):
        pump.transfer_fit(widths, widths[:2], 0, 400e-12)


def test_worst_mismatch_in_both_orders():
    vctrl = np.array([0.25, 0.6, 0.95])
    up = np.array([10.0, 10.0, 10.0])
    dn = np.array([10.0, 10.5, 9.0])
    assert pump.worst_mismatch(vctrl, up, dn) == pytest.approx(100 / 9.5, rel=1e-9)
    assert pump.worst_mismatch(vctrl, dn, up) == pytest.approx(100 / 9.5, rel=1e-9)
    with pytest.raises(WaveformError):
        pump.worst_mismatch(vctrl, up, -dn)
    with pytest.raises(WaveformError):
        pump.worst_mismatch(vctrl, up, dn[:2])


def test_start_time_finds_the_first_settled_pulse():
    edges = 1e-9 + PERIOD * np.arange(6)
    charges = np.array([0.3, 0.97, 1.0, 1.0, 1.0, 1.0]) * 1e-15
    assert pump.start_time(0.5e-9, edges, charges, 3, 0.05) == pytest.approx(edges[1] - 0.5e-9)
    late = np.array([0.3, 0.5, 0.9, 1.0, 1.0, 1.0]) * 1e-15
    assert pump.start_time(0.5e-9, edges, late, 3, 0.05) == pytest.approx(edges[3] - 0.5e-9)
    assert pump.start_time(0.5e-9, edges, -late, 3, 0.05) == pytest.approx(edges[3] - 0.5e-9)
    with pytest.raises(WaveformError):
        pump.start_time(2e-9, edges, charges, 3, 0.05)
    with pytest.raises(WaveformError):
        pump.start_time(0.5e-9, edges[:3], charges[:3], 3, 0.05)


def test_beat_mean_gives_the_mean_current_and_fb_duty():
    time = np.linspace(0, 200e-9, 200001)
    current = np.where(time < 100e-9, -1e-6, 3e-6)
    rises = 5e-9 + 25e-9 * np.arange(8)
    falls = rises + 10e-9
    mean, duty = pump.beat_mean(time, current, 50e-9, 100e-9, rises, falls, 4)
    assert mean == pytest.approx(1e-6, rel=1e-3)
    assert duty == pytest.approx(0.4, rel=1e-9)
    mean, _ = pump.beat_mean(time, -current, 50e-9, 100e-9, rises, falls, 4)
    assert mean == pytest.approx(-1e-6, rel=1e-3)


def test_beat_mean_fails_on_a_wrong_fb_count_or_a_missing_fall():
    time = np.linspace(0, 200e-9, 2001)
    rises = 5e-9 + 25e-9 * np.arange(8)
    with pytest.raises(WaveformError):
        pump.beat_mean(time, np.zeros_like(time), 50e-9, 100e-9, rises, rises + 10e-9, 5)
    with pytest.raises(WaveformError):
        pump.beat_mean(time, np.zeros_like(time), 50e-9, 100e-9, rises, [], 4)


SWEEP = np.round(np.arange(0.25, 0.95 + 1e-9, 0.05), 3)
CASES = Path(__file__).parent / "cases"


def test_open_bleed_error_of_a_known_bump():
    current = np.full(SWEEP.size, -100e-9)
    current[0] += 10e-9
    assert pump.open_bleed_error(SWEEP, current) == (pytest.approx(10.0), 0.25)
    current[0] += 10e-9
    assert pump.open_bleed_error(SWEEP, current)[0] == pytest.approx(20.0)


def test_open_bleed_error_picks_the_worst_end_in_both_orders():
    current = np.full(SWEEP.size, -100e-9)
    current[0], current[-1] = -95e-9, -112e-9
    assert pump.open_bleed_error(SWEEP, current) == (pytest.approx(12.0), 0.95)
    current[0], current[-1] = -88e-9, -105e-9
    assert pump.open_bleed_error(SWEEP, current) == (pytest.approx(12.0), 0.25)


def test_open_bleed_error_takes_its_reference_at_0_6_v():
    current = -100e-9 - 50e-9 * (SWEEP - 0.6)
    assert pump.open_bleed_error(SWEEP, current) == (pytest.approx(17.5), 0.25)


def test_open_bleed_error_needs_a_bleed_out_of_the_filter():
    with pytest.raises(WaveformError):
        pump.open_bleed_error(SWEEP, np.full(SWEEP.size, 100e-9))
    with pytest.raises(WaveformError):
        pump.open_bleed_error(SWEEP, np.zeros(SWEEP.size))


def test_open_sweeps_must_span_the_range_and_be_clean():
    current = np.full(SWEEP.size, -100e-9)
    with pytest.raises(WaveformError):
        pump.open_bleed_error(SWEEP[1:], current[1:])
    with pytest.raises(WaveformError):
        pump.off_leak(SWEEP[:-1], current[:-1])
    with pytest.raises(WaveformError):
        pump.off_leak(SWEEP[::-1], current)
    current[3] = np.nan
    with pytest.raises(WaveformError):
        pump.off_leak(SWEEP, current)
    with pytest.raises(WaveformError):
        pump.off_leak(SWEEP, current[:-1])


def test_off_leak_is_the_largest_magnitude_in_both_orders():
    current = np.zeros(SWEEP.size)
    current[0], current[-1] = 30e-9, -45e-9
    assert pump.off_leak(SWEEP, current) == (pytest.approx(45e-9), 0.95)
    current[0], current[-1] = -45e-9, 30e-9
    assert pump.off_leak(SWEEP, current) == (pytest.approx(45e-9), 0.25)


def test_open_case_sums_the_currents_into_vctrl_and_zero():
    table = read_wrdata(CASES / "pump_open_on.txt", ["i(vdcctrl)", "i(vdczero)"])
    into_filter = table["i(vdcctrl)"] + table["i(vdczero)"]
    error, vctrl = pump.open_bleed_error(table["time"], into_filter)
    assert error == pytest.approx(5.4 / 54.7 * 100, rel=1e-6)
    assert vctrl == 0.25
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "pump_open_garbled.txt")


def write_open_tables(folder, worst=None):
    """Every open sweep of the pump bench from the case table, with one code and supply made worse."""
    case = (CASES / "pump_open_on.txt").read_text().splitlines()
    for code in range(8):
        for level in (1, 2):
            for state in ("on", "off"):
                rows = [case[0]]
                for line in case[1:]:
                    vctrl, into_vctrl, into_zero = (float(word) for word in line.split())
                    if state == "off":
                        into_vctrl = 1e-9
                    if (code, level) == worst and vctrl == 0.95:
                        into_zero -= 20e-9
                    rows.append(f" {vctrl:.8e} {into_vctrl:.8e} {into_zero:.8e}")
                (folder / f"open_{state}{code}_{level}.txt").write_text("\n".join(rows) + "\n")


def test_pump_post_finds_the_worst_code_and_supply(tmp_path):
    write_open_tables(tmp_path, worst=(5, 2))
    (bleed_error, bleed_where), (leak, leak_where) = pump_post.open_currents(tmp_path)
    assert bleed_where == (5, 1.26, 0.95)
    assert bleed_error == pytest.approx((57.7 - 1.6 + 20 - 54.7) / 54.7 * 100, rel=1e-6)
    assert leak_where == (5, 1.26, 0.95)
    assert leak == pytest.approx(20e-9 - 1.6e-9 - 1e-9, rel=1e-6)


def test_pump_post_fails_on_a_missing_sweep(tmp_path):
    write_open_tables(tmp_path)
    (tmp_path / "open_off3_2.txt").unlink()
    with pytest.raises(WaveformError):
        pump_post.open_currents(tmp_path)
