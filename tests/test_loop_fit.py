import math

import numpy as np
import pytest

from tapro import loop_fit

# the plan's centre: N = 12, Kvco = 360 MHz/V, Icp = 13.6 uA, R1 = 20 kohm, C0 = 39.6 pF, C2 = 1 pF
CENTRE = dict(icp_a=13.6e-6, r1_ohm=20e3, c0_f=39.6e-12, c2_f=1e-12, kvco_hz_per_v=360e6, n=12, reference_hz=50e6)


def test_centre_of_the_plan():
    figures = loop_fit.fit_figures(**CENTRE)
    assert figures["crossover_hz"] == pytest.approx(1.27e6, rel=0.01)
    assert figures["bandwidth_hz"] == pytest.approx(1.9e6, rel=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(67.6, abs=0.5)


def test_twice_the_current_moves_the_crossover_up():
    base = loop_fit.fit_figures(**CENTRE)
    doubled = loop_fit.fit_figures(**(CENTRE | {"icp_a": 2 * CENTRE["icp_a"]}))
    assert doubled["crossover_hz"] > 1.6 * base["crossover_hz"]
    assert doubled["bandwidth_hz"] > 1.6 * base["bandwidth_hz"]


def test_the_sampling_delay_costs_margin():
    slow_reference = loop_fit.fit_figures(**(CENTRE | {"reference_hz": 10e6}))
    base = loop_fit.fit_figures(**CENTRE)
    assert slow_reference["phase_margin_deg"] < base["phase_margin_deg"] - 10


def test_delayed_margin_matches_the_fit_at_its_own_crossover():
    figures = loop_fit.fit_figures(**CENTRE)
    margin = loop_fit.delayed_margin(figures["crossover_hz"], CENTRE["r1_ohm"], CENTRE["c0_f"], CENTRE["c2_f"], 50e6)
    assert margin == pytest.approx(figures["phase_margin_deg"], abs=1e-6)


def test_bad_block_figures_fail():
    with pytest.raises(ValueError):
        loop_fit.fit_figures(**(CENTRE | {"icp_a": 0.0}))
    with pytest.raises(ValueError):
        loop_fit.fit_figures(**(CENTRE | {"kvco_hz_per_v": math.nan}))


def test_tone_of_a_known_sinusoid_with_drift():
    times = np.arange(400) * 20e-9
    values = 3e-12 + 1e-9 * times / times[-1] + 15e-12 * np.cos(2 * np.pi * 1e6 * times - 0.4)
    amplitude = loop_fit.tone(times, values, 1e6)
    assert abs(amplitude) == pytest.approx(15e-12, rel=1e-3)
    assert np.angle(amplitude) == pytest.approx(-0.4, abs=1e-3)


def test_tone_refuses_short_or_garbled_samples():
    times = np.arange(20) * 20e-9
    with pytest.raises(ValueError):
        loop_fit.tone(times, np.sin(times), 1e6)
    with pytest.raises(ValueError):
        loop_fit.tone(times[:5], times[:5], 1e9)
    with pytest.raises(ValueError):
        loop_fit.tone(np.append(times, np.nan), np.append(times, 0.0), 1e9)


def sampled(gain_scale=1.0):
    frequencies = 0.5e6 * 2 ** (np.arange(16) / 4)
    gain = loop_fit.open_loop(frequencies, CENTRE["icp_a"] * gain_scale, CENTRE["r1_ohm"], CENTRE["c0_f"],
                              CENTRE["c2_f"], CENTRE["kvco_hz_per_v"], CENTRE["n"], CENTRE["reference_hz"])
    return frequencies, gain / (1 + gain)


def test_measured_figures_recover_a_known_loop():
    exact = loop_fit.fit_figures(**CENTRE)
    found = loop_fit.measured_figures(*sampled())
    assert found["crossover_hz"] == pytest.approx(exact["crossover_hz"], rel=0.01)
    assert found["bandwidth_hz"] == pytest.approx(exact["bandwidth_hz"], rel=0.01)
    assert found["phase_margin_deg"] == pytest.approx(exact["phase_margin_deg"], abs=0.5)


def test_measured_figures_follow_the_gain():
    low, high = loop_fit.measured_figures(*sampled(0.5)), loop_fit.measured_figures(*sampled(2.0))
    assert high["bandwidth_hz"] > 2.5 * low["bandwidth_hz"]


def test_measured_figures_need_a_bracket():
    frequencies, transfer = sampled()
    with pytest.raises(ValueError):
        loop_fit.measured_figures(frequencies[:3], transfer[:3])
    with pytest.raises(ValueError):
        loop_fit.measured_figures(frequencies[::-1], transfer[::-1])
