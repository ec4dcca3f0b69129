import shutil
from pathlib import Path

import numpy as np
import pytest

import bench_scripts
from tapro.powerdown import enable_edges, off_current, off_windows, rail_distance, startup
from tapro.waves import WaveformError, read_wrdata

powerdown_post = bench_scripts.load("powerdown_post")
CASES = Path(__file__).resolve().parent / "cases"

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


def case(name, columns=None):
    return read_wrdata(CASES / f"powerdown_{name}.txt", columns)


def first_count_cases(**chosen):
    """The four first count cases, settled unless chosen otherwise."""
    return {name: case(chosen.get(name, "first_count_settled")) for name in powerdown_post.CASES}


def test_first_count_error_of_a_known_shift():
    table = case("first_count_fast")
    shift, settled, plateau = powerdown_post.first_count(table, 1.2, 1.2)
    assert 100 * shift == pytest.approx(0.3, abs=0.005)
    assert settled == pytest.approx(600e6, rel=1e-5)
    assert plateau == pytest.approx(0, abs=1e-5)
    shift, _, _ = powerdown_post.first_count(case("first_count_slow"), 1.2, 1.2)
    assert 100 * shift == pytest.approx(-0.8, abs=0.005)


def test_first_count_takes_the_worst_case_in_both_orders():
    for fast, slow in (("cold_avdd_high", "hot_avdd_low"), ("hot_avdd_low", "cold_avdd_high")):
        found = powerdown_post.first_count_figures(first_count_cases(**{fast: "first_count_fast",
                                                                         slow: "first_count_slow"}))
        assert found["first_count_error_pct"] == pytest.approx(0.8, abs=0.005)
        assert found[f"first_count_shift_pct_{fast}"] == pytest.approx(0.3, abs=0.005)
        assert found[f"first_count_shift_pct_{slow}"] == pytest.approx(-0.8, abs=0.005)
    found = powerdown_post.first_count_figures(first_count_cases(cold_avdd_low="first_count_fast"))
    assert found["first_count_error_pct"] == pytest.approx(0.3, abs=0.005)


def test_first_count_needs_a_settled_plateau():
    with pytest.raises(WaveformError, match="no settled plateau"):
        powerdown_post.first_count(case("first_count_drifting"), 1.2, 1.2)


def test_first_count_needs_a_free_settled_ring():
    table = case("first_count_settled")
    held = dict(table, **{"v(hold)": np.ones_like(table["time"])})
    with pytest.raises(WaveformError, match="held"):
        powerdown_post.first_count(held, 1.2, 1.2)
    # periods that grow through the stretch, as a ring let go too late
    time, clock = table["time"], table["v(clkout)"].copy()
    stretch = (time > 10e-9 + 0.99e-6 + 5e-9) & (time < 10e-9 + 0.99e-6 + 10e-9)
    clock[stretch] = 0.0
    with pytest.raises(WaveformError):
        powerdown_post.first_count(dict(table, **{"v(clkout)": clock}), 1.2, 1.2)


def test_fast_pulses_counted_over_the_enable():
    one = powerdown_post.fast_pulses(case("release_one_pulse"), 1.2, 1.2)
    assert one["fast_pulses"] == 1
    assert one["release_ns"] == pytest.approx(290, abs=0.2)
    assert one["fast_after_release_mv"] == pytest.approx(0, abs=1e-6)
    assert one["release_fall_ns"] == pytest.approx(0.06, abs=0.002)
    two = powerdown_post.fast_pulses(case("release_two_pulses"), 1.2, 1.2)
    assert two["fast_pulses"] == 2
    assert two["release_ns"] == pytest.approx(311, abs=0.2)
    # a second pulse that stays under mid-rail is not counted, but its level is printed
    table = case("release_one_pulse")
    weak = table["v(xbands.fast)"] + np.where((table["time"] > 318e-9) & (table["time"] < 321e-9), 0.4, 0.0)
    found = powerdown_post.fast_pulses(dict(table, **{"v(xbands.fast)": weak}), 1.2, 1.2)
    assert found["fast_pulses"] == 1
    assert found["fast_after_release_mv"] == pytest.approx(400, abs=1e-6)
    # a release that wanders 50 mV back over mid-rail counts twice
    wander = table["v(xbands.fast)"] + np.where((table["time"] > 303e-9) & (table["time"] < 306e-9), 0.65, 0.0)
    assert powerdown_post.fast_pulses(dict(table, **{"v(xbands.fast)": wander}), 1.2, 1.2)["fast_pulses"] == 2


def test_fast_must_release_well_before_en_falls():
    table = case("release_one_pulse")
    fast = np.where(table["time"] > 700e-9, 1.2, 0.0)
    fast[(table["time"] > 15e-9) & (table["time"] < 300e-9)] = 1.2
    with pytest.raises(WaveformError, match="fallen for good"):
        powerdown_post.fast_pulses(dict(table, **{"v(xbands.fast)": fast}), 1.2, 1.2)


def write_main_table(folder):
    """A settled ring with en high from 200 ns to 1.7 us, phases at their rails with en low."""
    en, clkout = enable(), clock(ring(1 / 600e6, 20))
    columns = {"v(en)": en, "v(clkout)": clkout, "i(vcore)": np.full_like(TIME, 1e-8)}
    for name in ("ph0", "ph1", "ph2", "ph3", "ph4", "xbuffer.a"):
        columns[f"v({name})"] = np.where(en > 0.6, clkout, 0.0)
    names = list(columns)
    table = np.column_stack([TIME, *(columns[name] for name in names)])
    np.savetxt(folder / "powerdown.txt", table, header=" ".join(["time", *names]), comments="")


def test_missing_fast_column_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(WaveformError, match="no column"):
        case("release_no_fast", powerdown_post.RELEASE_COLUMNS)
    write_main_table(tmp_path)
    for name in powerdown_post.CASES:
        shutil.copy(CASES / "powerdown_first_count_settled.txt", tmp_path / f"powerdown_{name}.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    shutil.copy(CASES / "powerdown_release_one_pulse.txt", tmp_path / "powerdown_release.txt")
    assert powerdown_post.main() == 0
    assert "fast_pulses = 1\n" in capsys.readouterr().out
    shutil.copy(CASES / "powerdown_release_no_fast.txt", tmp_path / "powerdown_release.txt")
    assert powerdown_post.main() != 0
    assert "v(xbands.fast)" in capsys.readouterr().err
