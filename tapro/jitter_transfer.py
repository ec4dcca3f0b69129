"""Jitter transfer of the model from a reference whose phase is modulated one tone at a time."""

import math
from pathlib import Path

import numpy as np

from . import lock
from .loop_fit import tone
from .presets import REFERENCE_HZ

# tones from 0.5 to 6.7 MHz, a quarter octave apart, around the 1.2 to 3 MHz of the bandwidth row
TONES_HZ = tuple(0.5e6 * 2 ** (k / 4) for k in range(16))
AMPLITUDE = 15e-12
SETTLE_CYCLES = 100
LEAST_CYCLES = 150


class Segment:
    """One tone: the first reference cycle of its segment, and the cycles it settles and is measured."""

    def __init__(self, frequency_hz, first, settle, measure):
        self.frequency_hz, self.first, self.settle, self.measure = frequency_hz, first, settle, measure

    @property
    def cycles(self):
        return self.settle + self.measure


def schedule(lead_cycles, tones=TONES_HZ, reference_hz=REFERENCE_HZ):
    """Segments after lead_cycles of clean reference, each measured over whole periods of its tone."""
    segments, first = [], lead_cycles
    for frequency in tones:
        per_period = reference_hz / frequency
        periods = max(3, math.ceil(LEAST_CYCLES / per_period))
        measure = int(round(periods * per_period))
        segments.append(Segment(frequency, first, SETTLE_CYCLES, measure))
        first += SETTLE_CYCLES + measure
    return segments


def write_modulation(path, lead_cycles, segments, amplitude=AMPLITUDE):
    """The reference source's file: a clean lead, then each tone, one "hz amplitude cycles" a line."""
    lines = [f"0 0 {lead_cycles}"] if lead_cycles > 0 else []
    lines += [f"{segment.frequency_hz:.6f} {amplitude:.6e} {segment.cycles}" for segment in segments]
    Path(path).write_text("\n".join(lines) + "\n")
    return segments[-1].first + segments[-1].cycles


def transfer(references, fb_edges, segments, period=1 / REFERENCE_HZ):
    """fb's phase over the reference's at each tone, complex, from the measured part of each segment."""
    references = np.asarray(references, float)
    phases = lock.cycle_phases(references, fb_edges, period)
    result = []
    for segment in segments:
        start, stop = segment.first + segment.settle, segment.first + segment.cycles
        if stop > references.size:
            raise ValueError(f"the run ends before the tone at {segment.frequency_hz / 1e6:.2f} MHz is measured")
        window = slice(start, stop)
        if np.any(np.isnan(phases[window])):
            raise ValueError(f"fb slipped against the reference at {segment.frequency_hz / 1e6:.2f} MHz")
        times, clean = references[window], _clean(references[window])
        source = tone(clean, times, segment.frequency_hz)
        if abs(source) == 0:
            raise ValueError(f"the reference carries no tone at {segment.frequency_hz / 1e6:.2f} MHz")
        result.append(tone(clean, times + phases[window], segment.frequency_hz) / source)
    return np.array([segment.frequency_hz for segment in segments]), np.array(result)


def _clean(edges):
    """A straight line through edge time against edge count, to sample the tone on.

    The tone must be sampled on unmodulated times, since a fitted drift on the modulated
    times themselves would soak up the whole modulation.
    """
    count = np.arange(edges.size)
    return np.polyval(np.polyfit(count, edges, 1), count)


def reference_amplitude(references, segment):
    """Peak phase modulation of the reference over a segment's measured part, in seconds."""
    references = np.asarray(references, float)
    times = references[segment.first + segment.settle:segment.first + segment.cycles]
    return abs(tone(_clean(times), times, segment.frequency_hz))
