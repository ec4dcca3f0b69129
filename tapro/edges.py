"""Deviation of clock edges from an ideal clock of the same mean frequency."""

import numpy as np

from tapro.waves import WaveformError


def window(edges, start, period, count):
    """Edges from start over count whole periods of a disturbance of this period."""
    edges = np.asarray(edges, float)
    if count < 1 or period <= 0:
        raise ValueError("the window needs a positive period and at least one whole period")
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise WaveformError("edge times must be two or more and increasing")
    stop = start + count * period
    if edges[-1] < stop - period / 2 or edges[0] > start + period / 2:
        raise WaveformError(f"the edges from {edges[0]:.4g} to {edges[-1]:.4g} s do not cover "
                            f"{count} periods from {start:.4g} s")
    return edges[(edges >= start) & (edges < stop)]


def deviation(edges):
    """Each edge's time less the least-squares line through all of them, and the line's period.

    The line is the ideal clock of the same mean frequency and phase, so a steady frequency
    offset leaves no deviation.
    """
    edges = np.asarray(edges, float)
    if edges.size < 4:
        raise WaveformError(f"{edges.size} edges are too few for a deviation")
    index = np.arange(edges.size, dtype=float)
    slope, offset = np.polyfit(index, edges, 1)
    if slope <= 0:
        raise WaveformError("edge times are not increasing")
    return edges - (offset + slope * index), slope


def peak_to_peak(edges):
    """Peak-to-peak deviation of the edges from the ideal clock."""
    residual, _ = deviation(edges)
    return float(np.max(residual) - np.min(residual))


def tone(edges, frequency):
    """In-phase and quadrature amplitude of the deviation at a disturbance of this frequency.

    A supply term k, f = f0 + k a sin(wt), moves the edges by (k a / (f0 w)) cos(wt), so the
    in-phase part here is the cosine one and has the sign of k.
    """
    residual, _ = deviation(edges)
    edges = np.asarray(edges, float)
    angle = 2 * np.pi * frequency * edges
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, residual, rcond=None)
    return float(cosine), float(sine)


def supply_gain(edges, frequency, amplitude):
    """Frequency change per volt of a sinusoidal supply term of this amplitude, in phase and in quadrature."""
    if amplitude <= 0:
        raise ValueError("the disturbance amplitude must be positive")
    cosine, sine = tone(edges, frequency)
    _, period = deviation(edges)
    scale = 2 * np.pi * frequency / (period * amplitude)
    return cosine * scale, sine * scale
