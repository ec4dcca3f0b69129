import numpy as np
import pytest

from tapro import jitter_transfer

PERIOD = 20e-9


def test_schedule_measures_whole_tone_periods_of_150_cycles_or_more():
    segments = jitter_transfer.schedule(200)
    assert segments[0].first == 200
    for segment, after in zip(segments, segments[1:]):
        assert after.first == segment.first + segment.cycles
    for segment in segments:
        periods = segment.measure * PERIOD * segment.frequency_hz
        # rounding to whole reference cycles leaves at most half a cycle of a tone period
        assert segment.measure >= 150 and round(periods) >= 3
        assert abs(periods - round(periods)) <= 0.5 * PERIOD * segment.frequency_hz


def test_modulation_file_lists_the_lead_and_the_tones(tmp_path):
    segments = jitter_transfer.schedule(50)
    total = jitter_transfer.write_modulation(tmp_path / "tones.txt", 50, segments, 12e-12)
    lines = (tmp_path / "tones.txt").read_text().split("\n")
    assert lines[0] == "0 0 50"
    assert lines[1].split()[1] == "1.200000e-11"
    assert total == 50 + sum(segment.cycles for segment in segments)


def edges(segments, gain, delay):
    """Reference edges with 15 ps tones, and fb edges that follow each tone with a gain and a delay."""
    count = segments[-1].first + segments[-1].cycles
    ideal = 1e-6 + PERIOD * np.arange(count)
    reference, fb = ideal.copy(), ideal + 40e-12
    for segment in segments:
        part = slice(segment.first, segment.first + segment.cycles)
        angle = 2 * np.pi * segment.frequency_hz * ideal[part]
        reference[part] += 15e-12 * np.sin(angle)
        fb[part] += gain * 15e-12 * np.sin(angle - 2 * np.pi * segment.frequency_hz * delay)
    return reference, fb


def test_transfer_of_a_known_gain_and_delay():
    segments = jitter_transfer.schedule(10)
    reference, fb = edges(segments, 0.5, 50e-9)
    frequencies, transfer = jitter_transfer.transfer(reference, fb, segments)
    assert np.allclose(np.abs(transfer), 0.5, rtol=2e-3)
    assert np.allclose(np.angle(transfer), -2 * np.pi * frequencies * 50e-9, atol=2e-3)
    assert jitter_transfer.reference_amplitude(reference, segments[3]) == pytest.approx(15e-12, rel=2e-3)


def test_transfer_fails_on_a_short_run_or_a_slip():
    segments = jitter_transfer.schedule(10)
    reference, fb = edges(segments, 1.0, 0.0)
    with pytest.raises(ValueError):
        jitter_transfer.transfer(reference[:-50], fb[:-50], segments)
    fb[segments[2].first + 120] += 15e-9
    with pytest.raises(ValueError):
        jitter_transfer.transfer(reference, fb, segments)
