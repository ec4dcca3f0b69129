import numpy as np
import pytest

from tapro.taps import mean_current, release_step, select_holds, settling, transitions
from tapro.waves import WaveformError

TIME = np.arange(0, 10e-6, 1e-9)


def select(*windows):
    value = np.zeros_like(TIME)
    for start, stop in windows:
        value[(TIME >= start) & (TIME < stop)] = 1.2
    return value


def exponential(start, before, final, tau):
    value = np.full_like(TIME, before)
    after = TIME >= start
    value[after] = final + (before - final) * np.exp(-(TIME[after] - start) / tau)
    return value


def test_select_holds_of_a_tap_sequence():
    lo = select((1e-6, 4e-6))
    hi = select((4e-6, 7e-6))
    holds = select_holds(TIME, lo, np.zeros_like(TIME), hi, 0.6)
    assert [code for _, _, code in holds] == [0, 1, 4, 0]
    assert holds[1][0] == pytest.approx(1e-6, abs=2e-9)
    assert holds[2][0] == pytest.approx(4e-6, abs=2e-9)
    assert holds[-1][1] == TIME[-1]
    assert [names for names, _ in transitions(holds)] == [("0v", "lo"), ("lo", "hi")]


def test_select_holds_merges_edges_a_little_apart_but_not_an_overlap():
    lo = select((1e-6, 4e-6))
    mid = select((4e-6 - 0.5e-9, 6e-6))
    assert [code for _, _, code in select_holds(TIME, lo, mid, np.zeros_like(TIME), 0.6)] == [0, 1, 2, 0]
    mid = select((3e-6, 6e-6))
    with pytest.raises(WaveformError):
        select_holds(TIME, lo, mid, np.zeros_like(TIME), 0.6)


def test_settling_of_a_known_exponential_both_ways():
    tau = 120e-9
    for before, final in ((0.0, 0.9), (0.9, 0.3)):
        value = exponential(1e-6, before, final, tau)
        measured, error, settle = settling(TIME, value, 1e-6, 4e-6, 3e-3, 1e-6, 1e-6)
        assert measured == pytest.approx(final, abs=1e-6)
        assert error == pytest.approx(abs(final - before) * np.exp(-1e-6 / tau), rel=0.02)
        assert settle == pytest.approx(tau * np.log(abs(final - before) / 3e-3), abs=2e-9)


def test_settling_catches_a_slower_tap():
    fast = settling(TIME, exponential(1e-6, 0.0, 0.6, 100e-9), 1e-6, 4e-6, 3e-3, 1e-6, 1e-6)
    slow = settling(TIME, exponential(1e-6, 0.0, 0.6, 200e-9), 1e-6, 4e-6, 3e-3, 1e-6, 1e-6)
    assert slow[2] == pytest.approx(2 * fast[2], rel=0.02)
    assert slow[1] > 3e-3 > fast[1]


def test_settling_of_a_step_inside_the_tolerance_is_zero():
    value = exponential(1e-6, 0.600, 0.601, 100e-9)
    assert settling(TIME, value, 1e-6, 4e-6, 3e-3, 1e-6, 1e-6)[2] == 0.0


def test_settling_refuses_a_hold_that_still_moves_or_is_too_short():
    value = exponential(1e-6, 0.0, 0.6, 1e-6)
    with pytest.raises(WaveformError):
        settling(TIME, value, 1e-6, 4e-6, 3e-3, 1e-6, 1e-6)
    value = exponential(1e-6, 0.0, 0.6, 100e-9)
    with pytest.raises(WaveformError):
        settling(TIME, value, 1e-6, 1.5e-6, 3e-3, 1e-6, 1e-6)


def test_release_step_and_current_sign():
    value = np.where(TIME < 5e-6, 0.3, 0.3012)
    assert release_step(TIME, value, 5e-6, 0.3, 100e-9) == pytest.approx(1.2e-3)
    assert release_step(TIME, 0.6 - value, 5e-6, 0.3, 100e-9) == pytest.approx(-1.2e-3)
    with pytest.raises(WaveformError):
        release_step(TIME, value, 9.95e-6, 0.3, 100e-9)
    # ngspice gives the current into the positive terminal of a source that feeds a load
    assert mean_current(TIME, np.full_like(TIME, -150e-6), 1e-6, 2e-6) == pytest.approx(150e-6)


def test_the_post_fails_without_its_tables(tmp_path, monkeypatch):
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parents[1] / "benches" / "taps_post.py"
    spec = importlib.util.spec_from_file_location("taps_post", path)
    post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(post)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    assert post.main() == 1
    monkeypatch.delenv("SIGNOFF_DVDD")
    assert post.main() == 1
