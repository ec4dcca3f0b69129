from pathlib import Path

import numpy as np
import pytest

from tapro import blocks
from tapro.loopdeck import (PERIOD, LagSchedule, band_curve, band_step, detector_deck_at_trim, fb_counts,
                            filter_deck, lag_deck, model_band_points, reference_pwl, slip_edges, supply_power)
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


def pwl_levels(source, times):
    """The PWL source's level at times, with {dvdd} read as 1."""
    words = source[source.index("(") + 1:source.rindex(")")].replace("{dvdd}", "1").split()
    points = np.array(words, float).reshape(-1, 2)
    return np.interp(times, points[:, 0], points[:, 1])


def test_reference_edges_cross_mid_swing_where_asked():
    edges = 10e-9 + PERIOD * np.arange(5)
    edges[3:] -= 100e-12
    source = reference_pwl(edges)
    assert pwl_levels(source, edges) == pytest.approx(np.full(5, 0.5))
    # high over each first half period, low over the second
    assert pwl_levels(source, edges + PERIOD / 4) == pytest.approx(np.ones(5))
    assert pwl_levels(source, edges + 3 * PERIOD / 4) == pytest.approx(np.zeros(5))
    assert pwl_levels(source, [edges[3] - 60e-12])[0] == pytest.approx(0)


def test_reference_edges_must_be_apart_and_after_the_start():
    with pytest.raises(ValueError):
        reference_pwl([10e-9, 10e-9 + PERIOD / 4])
    with pytest.raises(ValueError):
        reference_pwl([])
    with pytest.raises(ValueError):
        reference_pwl([0.0, PERIOD])


def test_detector_deck_at_another_trim_code():
    top = (Path(__file__).resolve().parents[1] / "spice/tapro_pll.spice").read_text()
    standard = blocks.detector_deck([".include x"], top, blocks.Sweep(), 0.6)
    for code in (0, 5, 6):
        text = detector_deck_at_trim([".include x"], top, blocks.Sweep(), 0.6, code)
        sources = [line for line in text.splitlines() if line.startswith("vt")]
        assert sources == [f"vt{k} t{k} 0 {'{dvdd}' if code >> k & 1 else 0}" for k in range(3)]
        assert len(text.splitlines()) == len(standard.splitlines())
    assert detector_deck_at_trim([".include x"], top, blocks.Sweep(), 0.6, blocks.TRIM_CODE) == standard


def test_filter_deck_holds_the_admittance_runs_alone():
    top = (Path(__file__).resolve().parents[1] / "spice/tapro_pll.spice").read_text()
    text = filter_deck([".include x"], top)
    assert "tapro_taps" not in text and "tran" not in text
    assert text.count("tapro_lf") == 2
    assert "cvctrlfilter fv 0 30f" in text
    with pytest.raises(ValueError):
        filter_deck([".include x"], top.replace("cvctrl vctrl", "cvctrl other"))


def test_a_reference_that_starts_high_falls_half_a_period_before_its_first_edge():
    edges = 12e-9 + PERIOD * np.arange(3)
    source = reference_pwl(edges, start_high=True)
    assert pwl_levels(source, [0.0, edges[0] - PERIOD / 2 - 60e-12]) == pytest.approx([1, 1])
    assert pwl_levels(source, [edges[0] - PERIOD / 2, edges[0]]) == pytest.approx([0.5, 0.5])
    assert pwl_levels(source, [edges[0] - 1e-9, edges[1] - 1e-9]) == pytest.approx([0, 0])
    with pytest.raises(ValueError):
        reference_pwl(edges - 5e-9, start_high=True)


def test_lag_deck_steps_vctrl_up_and_back_between_its_windows():
    top = (Path(__file__).resolve().parents[1] / "spice/tapro_pll.spice").read_text()
    schedule = LagSchedule()
    text = lag_deck([".include x"], top, 5, 0.61, 0.02, schedule)
    source = next(line for line in text.splitlines() if line.startswith("vvctrl "))
    up, down = schedule.steps
    levels = pwl_levels(source, [0.0, up - 1e-9, up, up + 1e-9, down - 1e-9, down + 1e-9])
    assert levels == pytest.approx([0.61, 0.61, 0.62, 0.63, 0.63, 0.61])
    assert [line for line in text.splitlines() if line.startswith("vb")] == ["vb0 b0 0 {dvdd}", "vb1 b1 0 0", "vb2 b2 0 {dvdd}"]
    for step, (before, after) in zip(schedule.steps, schedule.windows):
        assert before[0] < before[1] < step < after[0] < after[1] <= schedule.stop


def test_a_band_through_the_grid_is_the_model_benchs_deck_at_its_step():
    top = (Path(__file__).resolve().parents[1] / "spice/tapro_pll.spice").read_text()
    for band, half in ((1, (0, 1, 2, 3)), (5, (4, 5, 6, 7))):
        ours, plateaus = blocks.plateau_deck([".include x"], top, 1.2, [(band, share) for share in blocks.RING_SHARES],
                                   band_step([band]))
        alone, theirs = blocks.oscillator_deck([".include x"], top, 1.2, (band,))
        step = next(line for line in blocks.oscillator_deck([".include x"], top, 1.2, half)[0].splitlines()
                    if line.startswith("tran")).split()[1]
        tran = next(line for line in ours.splitlines() if line.startswith("tran"))
        assert tran.split()[1] == tran.split()[4] == step
        assert [line for line in ours.splitlines() if not line.startswith("tran")] == \
            [line for line in alone.splitlines() if not line.startswith("tran")]
        assert [(p.band, p.share, p.start, p.stop) for p in plateaus] == [(p.band, p.share, p.start, p.stop)
                                                                           for p in theirs]


def test_the_model_benchs_deck_up_to_the_chosen_band():
    top = (Path(__file__).resolve().parents[1] / "spice/tapro_pll.spice").read_text()
    whole, _ = blocks.oscillator_deck([".include x"], top, 1.2, (0, 1, 2, 3))
    assert blocks.plateau_deck([".include x"], top, 1.2, model_band_points(3), band_step([3]))[0] == whole
    ours, plateaus = blocks.plateau_deck([".include x"], top, 1.2, model_band_points(5), band_step([5]))
    theirs, model_plateaus = blocks.oscillator_deck([".include x"], top, 1.2, (4, 5, 6, 7))
    assert [(p.band, p.share, p.start, p.stop) for p in plateaus] == \
        [(p.band, p.share, p.start, p.stop) for p in model_plateaus[:14]]
    times = np.linspace(0, plateaus[-1].stop - 1e-12, 2001)
    for name in ("ven ", "vb0 ", "vb1 ", "vb2 ", "vvctrl "):
        source, model_source = [next(line for line in text.splitlines() if line.startswith(name)) for text in (ours, theirs)]
        assert list(pwl_levels(source, times)) == pytest.approx(list(pwl_levels(model_source, times)))
    assert [line for line in ours.splitlines() if line.startswith("tran")] == [f"tran {band_step([5]):.4e} 6.740000e-07 0 {band_step([5]):.4e}"]
    with pytest.raises(ValueError):
        model_band_points(8)


def test_the_band_step_is_the_finest_of_the_model_decks_it_spans():
    assert band_step([2]) == pytest.approx(1 / (50 * 1.3e9 * 8 / 12))
    assert band_step([4]) == pytest.approx(1 / (50 * 1.3e9))
    assert band_step(range(8)) == band_step([7]) < band_step([0, 3])


def test_every_band_at_the_mid_tap_in_one_deck():
    top = (Path(__file__).resolve().parents[1] / "spice/tapro_pll.spice").read_text()
    text, plateaus = blocks.plateau_deck([".include x"], top, 1.2, [(band, 0.5) for band in range(8)], band_step(range(8)))
    assert [p.band for p in plateaus] == list(range(8))
    assert plateaus[0].start == blocks.EN_AT
    assert plateaus[0].stop - plateaus[0].start == pytest.approx(blocks.FIRST_PLATEAU + blocks.RING_MEASURE)
    assert plateaus[-1].stop - plateaus[-1].start == pytest.approx(blocks.RING_SETTLE + blocks.RING_MEASURE)
    source = next(line for line in text.splitlines() if line.startswith("vvctrl "))
    assert pwl_levels(source, [0.0, 50e-9, plateaus[-1].stop]) == pytest.approx([0.6, 0.6, 0.6])
    for k in range(3):
        source = next(line for line in text.splitlines() if line.startswith(f"vb{k} "))
        middles = [(p.start + p.stop) / 2 for p in plateaus]
        assert list(pwl_levels(source, middles)) == pytest.approx([band >> k & 1 for band in range(8)])


def test_a_band_curve_holds_every_share_of_its_band():
    frequencies = {(5, share): 500e6 + 200e6 * share for share in blocks.RING_SHARES}
    values = band_curve(frequencies | {(4, 0.5): 1.0}, 5, 1.2)
    assert values["ring_v_3"] == pytest.approx(0.6)
    assert values["ring_hz_5_3"] == pytest.approx(600e6)
    assert values["ring_hz_5_6"] == pytest.approx(700e6)
    assert not any(name.startswith("ring_hz_4_") for name in values)
    del frequencies[(5, 0.75)]
    with pytest.raises(WaveformError):
        band_curve(frequencies, 5, 1.2)
