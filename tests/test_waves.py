import numpy as np
import pytest

from tapro.waves import WaveformError, crossings, frequency, mean_over, read_wrdata

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def square(period, duty, delay, stop, rise=100e-12, step=5e-12, high=1.2):
    time = np.arange(0, stop, step)
    phase = np.mod(time - delay, period)
    value = np.clip(phase / rise, 0, 1) - np.clip((phase - duty * period) / rise, 0, 1)
    return time, high * value


def test_rising_and_falling_edges_of_a_known_clock():
    time, value = square(2e-9, 0.25, 0.3e-9, 20e-9)
    rises = crossings(time, value, 0.6, "rise", 0.1)
    falls = crossings(time, value, 0.6, "fall", 0.1)
    assert rises[0] == pytest.approx(0.35e-9, abs=1e-13)
    assert falls[0] == pytest.approx(0.85e-9, abs=1e-13)
    assert np.allclose(np.diff(rises), 2e-9, atol=1e-13)
    assert frequency(rises) == pytest.approx(500e6, rel=1e-6)


def test_hysteresis_ignores_ringing_at_the_level():
    time = np.array([0, 1, 2, 3, 4, 5, 6.0])
    value = np.array([0, 0.62, 0.58, 0.63, 1.2, 1.2, 0.0])
    assert crossings(time, value, 0.6, "rise", 0.1).size == 1
    assert crossings(time, value, 0.6, "rise", 0.0).size == 2


def test_frequency_over_the_last_periods():
    edges = np.concatenate([np.arange(5) * 2e-9, 8e-9 + np.arange(1, 6) * 1e-9])
    assert frequency(edges, last=4) == pytest.approx(1e9)
    with pytest.raises(WaveformError):
        frequency(edges[:2])
    with pytest.raises(WaveformError):
        frequency([0, 2e-9, 1e-9])


def test_read_wrdata_case():
    columns = read_wrdata(CASES / "wrdata_two_vectors.txt", ["v(a)", "v(b)"])
    assert columns["time"][-1] == pytest.approx(3e-9)
    assert columns["v(b)"][1] == pytest.approx(0.6)


@pytest.mark.parametrize("text", ["", "1e-9 0.5\n2e-9 0.6\n", "time v(a)\n0 0\n1e-9 x\n", "time v(a)\n0 0 1\n1e-9 1\n",
                                  "time v(a)\n0 0\n"])
def test_read_wrdata_rejects_garbled_tables(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_read_wrdata_missing_file_and_column(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt")
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "wrdata_two_vectors.txt", ["v(c)"])


def test_mean_over_a_window():
    time = np.linspace(0, 10e-9, 101)
    ramp = time / 10e-9
    assert mean_over(time, ramp, 2e-9, 6e-9) == pytest.approx(0.4)
    assert mean_over(time, np.where(time < 5e-9, 1.0, 3.0), 0, 10e-9) == pytest.approx(2.0, abs=0.02)
    with pytest.raises(WaveformError):
        mean_over(time, ramp, 5e-9, 11e-9)
    with pytest.raises(WaveformError):
        mean_over(time, ramp[:-1], 0, 1e-9)


def test_mean_over_a_window_of_a_ramp():
    time = np.linspace(0, 10e-9, 11)
    value = np.linspace(0, 10e-6, 11)
    assert mean_over(time, value, 2.5e-9, 6.5e-9) == pytest.approx(4.5e-6)
    with pytest.raises(WaveformError):
        mean_over(time, value, 5e-9, 11e-9)
