"""Off current, phase levels and start-up of the oscillator core around its enable."""

import numpy as np

from tapro.waves import WaveformError, crossings, mean_over


def enable_edges(time, enable, level):
    """Rising and falling times of en, which must start low, rise once and fall once."""
    rises = crossings(time, enable, level, "rise", 0.1 * level)
    falls = crossings(time, enable, level, "fall", 0.1 * level)
    if enable[0] > level:
        raise WaveformError("en does not start low")
    if rises.size != 1 or falls.size != 1 or not rises[0] < falls[0]:
        raise WaveformError(f"en must rise once and then fall once, it rises {rises.size} and falls {falls.size} times")
    return float(rises[0]), float(falls[0])


def off_windows(time, rise, fall, settle, length, guard):
    """A window of `length` seconds in each stretch with en low.

    The first stretch starts from the operating point with en low, which is already settled, and
    its window ends guard before en rises, since the supply current moves as soon as en starts to
    rise. The window of the last stretch ends the run and begins at least settle after en falls.
    """
    if rise - guard - length < time[0]:
        raise WaveformError(f"en is low for {1e9 * (rise - time[0]):.4g} ns before it rises, "
                            f"{1e9 * (guard + length):.4g} ns are needed to measure")
    if time[-1] - length < fall + settle:
        raise WaveformError(f"en is low for {1e9 * (time[-1] - fall):.4g} ns at the end, "
                            f"{1e9 * (settle + length):.4g} ns are needed to settle and measure")
    return [(rise - guard - length, rise - guard), (time[-1] - length, time[-1])]


def off_current(time, current, windows):
    """Largest mean supply current over the windows, by magnitude."""
    return max(abs(mean_over(time, current, start, stop)) for start, stop in windows)


def rail_distance(time, value, vdd, windows):
    """Largest distance of a node from its nearer rail over the windows."""
    worst = 0.0
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise WaveformError(f"the window {start:.4g} to {stop:.4g} s holds fewer than two samples")
        samples = value[inside]
        worst = max(worst, float(np.max(np.minimum(np.abs(samples), np.abs(vdd - samples)))))
    return worst


def startup(time, clock, vdd, rise, fall, guard, settled_cycles, tolerance, drift):
    """Time from en rising to the end of the first period after which every period is within
    tolerance of the settled one, and the settled period itself.

    Periods end at least guard before en falls, because the pulls start to slow the ring while en
    is still on its way down. The settled period is the mean of the last settled_cycles periods.
    Its two halves must agree within drift, or the ring has not settled and nothing can be measured.
    """
    edges = crossings(time, clock, vdd / 2, "rise", 0.1 * vdd)
    edges = edges[(edges > rise) & (edges < fall - guard)]
    if edges.size < settled_cycles + 2:
        raise WaveformError(f"the ring gives {max(edges.size - 1, 0)} periods with en high, "
                            f"{settled_cycles + 1} are needed")
    periods = np.diff(edges)
    last = periods[-settled_cycles:]
    half = settled_cycles // 2
    early, late = float(np.mean(last[:half])), float(np.mean(last[half:]))
    if abs(late - early) > drift * late:
        raise WaveformError(f"the period still drifts by {100 * (late - early) / late:.3g}% over the "
                            f"last {settled_cycles} cycles, so the ring has not settled")
    settled = float(np.mean(last))
    outside = np.flatnonzero(np.abs(periods - settled) > tolerance * settled)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if first >= periods.size:
        raise WaveformError("the last period before en falls is off the settled one by more than the tolerance")
    return float(edges[first + 1] - rise), settled
