"""Figures of a closed-loop run: phase per reference cycle, settled cycles and spur."""

import numpy as np

from .waves import WaveformError


def cycle_phases(ref_edges, fb_edges, period):
    """fb edge time minus reference edge time for each reference edge, in seconds.

    Each reference edge is paired with the fb edge nearest to it within half a period.
    A cycle with no fb edge there (a slip, or fb not yet running) gets NaN.
    """
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if ref_edges.size == 0:
        raise WaveformError("there is no reference edge")
    if period <= 0:
        raise ValueError("the period must be positive")
    phases = np.full(ref_edges.size, np.nan)
    if fb_edges.size == 0:
        return phases
    index = np.clip(np.searchsorted(fb_edges, ref_edges), 1, max(fb_edges.size - 1, 1))
    before, after = fb_edges[index - 1], fb_edges[np.minimum(index, fb_edges.size - 1)]
    nearest = np.where(np.abs(after - ref_edges) < np.abs(before - ref_edges), after, before)
    close = np.abs(nearest - ref_edges) < period / 2
    phases[close] = (nearest - ref_edges)[close]
    return phases


def final_phase(phases, last=20):
    """Mean phase over the last `last` cycles; NaN among them means the loop never settled."""
    phases = np.asarray(phases, float)
    if phases.size < last:
        raise WaveformError(f"{phases.size} cycles are fewer than the {last} that the final phase is taken over")
    tail = phases[-last:]
    if np.any(np.isnan(tail)):
        raise WaveformError("fb has no edge near the reference in the last cycles")
    return float(np.mean(tail))


def locked_cycles(phases, tolerance=20e-12, last=20):
    """Reference cycles, counted back from the end, whose fb edge lies within tolerance of the final mean phase."""
    phases = np.asarray(phases, float)
    try:
        settled = final_phase(phases, last)
    except WaveformError:
        return 0
    count = 0
    for phase in phases[::-1]:
        if np.isnan(phase) or abs(phase - settled) > tolerance:
            break
        count += 1
    return count


def spur_dbc(edges, carrier, offset):
    """Level of the phase-modulation sidebands at `offset` from the carrier, in dBc.

    The edges are one direction of the output, covering a whole number of periods of
    `offset`. A straight line is fitted through edge time against edge count, and the
    Fourier component of what remains at `offset` is the timing deviation a. The phase
    deviation is beta = 2 pi carrier a, and each sideband of a small sinusoidal phase
    modulation stands beta / 2 below the carrier.
    """
    edges = np.asarray(edges, float)
    if edges.size < 8:
        raise WaveformError(f"{edges.size} edges are too few for a spur")
    span = edges[-1] - edges[0]
    cycles = span * offset
    if abs(cycles - round(cycles)) > 0.05 or round(cycles) < 1:
        raise WaveformError(f"the edges span {cycles:.3f} periods of the offset, not a whole number")
    count = np.arange(edges.size)
    slope, intercept = np.polyfit(count, edges, 1)
    deviation = edges - (intercept + slope * count)
    # the last edge closes the window, so it is left out of the sum
    phase = 2 * np.pi * offset * edges[:-1]
    amplitude = 2 * abs(np.mean(deviation[:-1] * np.exp(-1j * phase)))
    beta = 2 * np.pi * carrier * amplitude
    return 20 * np.log10(max(beta / 2, 1e-15))


def settling_time(references, phases, tolerance=10e-12, last=20):
    """Time from the first reference edge to the edge from which every fb edge stays within
    tolerance of the final mean phase; NaN when the run ends before that has held for `last` cycles."""
    references, phases = np.asarray(references, float), np.asarray(phases, float)
    if references.size != phases.size:
        raise WaveformError("there must be one phase for each reference edge")
    settled = final_phase(phases, last)
    outside = np.flatnonzero(np.isnan(phases) | (np.abs(phases - settled) > tolerance))
    first = 0 if outside.size == 0 else outside[-1] + 1
    if phases.size - first < last:
        return float("nan")
    return float(references[first] - references[0])


def response_gap(first, second, step):
    """Largest difference between two phase-step responses, cycle by cycle from the step, in % of the step."""
    first, second = np.asarray(first, float), np.asarray(second, float)
    if step == 0:
        raise ValueError("the step must not be zero")
    cycles = min(first.size, second.size)
    if cycles < 2:
        raise WaveformError("a phase-step response needs two or more cycles")
    if np.any(np.isnan(first[:cycles])) or np.any(np.isnan(second[:cycles])):
        raise WaveformError("a phase-step response has a cycle without an fb edge")
    return float(100 * np.max(np.abs(first[:cycles] - second[:cycles])) / abs(step))


def trend(phases):
    """Slope of a least-squares line through phases taken one reference cycle apart, per cycle."""
    phases = np.asarray(phases, float)
    if phases.size < 3:
        raise WaveformError(f"{phases.size} phases are too few for a trend")
    if np.any(np.isnan(phases)):
        raise WaveformError("a cycle without an fb edge lies where the phase must be flat")
    return float(np.polyfit(np.arange(phases.size), phases, 1)[0])


def step_response(phases, step_index, cycles=10, flat=6):
    """The response to a phase step from the flat phase before it.

    Returns fb minus reference at the step's edge and the `cycles` - 1 edges after it, less the
    mean of the `flat` phases before the step, and the trend of those flat phases per cycle.
    """
    phases = np.asarray(phases, float)
    if step_index < flat or step_index + cycles > phases.size:
        raise WaveformError(f"the run holds {phases.size} cycles, too few for {flat} flat cycles before a step at "
                            f"cycle {step_index} and {cycles} after it")
    before = phases[step_index - flat:step_index]
    slope = trend(before)
    response = phases[step_index:step_index + cycles] - np.mean(before)
    if np.any(np.isnan(response)):
        raise WaveformError("a cycle after the step has no fb edge near the reference")
    return response, slope
