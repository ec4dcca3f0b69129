"""Oscillator tuning curves: band choice, control voltage for a frequency, gain and runt pulses."""

import numpy as np

from tapro.waves import WaveformError, crossings


def _curve(vctrl_points, frequencies):
    vctrl = np.asarray(vctrl_points, float)
    frequency = np.asarray(frequencies, float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape or vctrl.size < 2:
        raise ValueError("a tuning curve needs two or more points, as equal arrays of vctrl and frequency")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise ValueError("a tuning curve holds a value that is not finite")
    order = np.argsort(vctrl)
    vctrl, frequency = vctrl[order], frequency[order]
    if np.any(np.diff(vctrl) == 0):
        raise ValueError("a tuning curve repeats a control voltage")
    return vctrl, frequency


def vctrl_for(vctrl_points, frequencies, target):
    """Control voltage at which a rising tuning curve reaches target, by linear interpolation."""
    vctrl, frequency = _curve(vctrl_points, frequencies)
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the tuning curve does not rise monotonically")
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(
            f"target {target:.4g} lies outside the curve, {frequency[0]:.4g} to {frequency[-1]:.4g}")
    return float(np.interp(target, frequency, vctrl))


def local_fit(vctrl_points, frequencies, centre):
    """Frequency, slope and curvature of the parabola through three tuning points, about centre.

    The parabola is f(v) = frequency + slope (v - centre) + curvature (v - centre)^2.
    """
    vctrl, frequency = _curve(vctrl_points, frequencies)
    if vctrl.size != 3:
        raise ValueError("a local fit takes three tuning points")
    if np.any(frequency <= 0):
        raise ValueError("a tuning point has no frequency")
    curvature, slope, value = np.polyfit(vctrl - centre, frequency, 2)
    if not slope > 0:
        raise ValueError(f"the tuning slope about {centre} V is {slope:.4g} Hz/V, not positive")
    return float(value), float(slope), float(curvature)


def fit_vctrl(fit, centre, target):
    """Control voltage at which a local fit reaches target, on the root nearest centre."""
    value, slope, curvature = fit
    offset = (target - value) / slope
    if curvature != 0:
        discriminant = slope ** 2 + 4 * curvature * (target - value)
        if discriminant < 0:
            raise ValueError(f"the local fit does not reach {target:.4g} Hz")
        offset = 2 * (target - value) / (slope + np.sqrt(discriminant))
    return float(centre + offset)


def best_band(frequency_at_mid, target):
    """The band code whose frequency at vctrl = 0.6 V is nearest target (the lower code on a tie)."""
    if not frequency_at_mid:
        raise ValueError("no band frequencies given")
    for code, frequency in frequency_at_mid.items():
        if not np.isfinite(frequency) or frequency <= 0:
            raise ValueError(f"band {code} has no valid frequency ({frequency})")
    return min(sorted(frequency_at_mid), key=lambda code: abs(frequency_at_mid[code] - target))


def kvco_per_f(vctrl_points, frequencies, at=0.6):
    """Local tuning slope over frequency at vctrl = at, from the two points on either side of it."""
    vctrl, frequency = _curve(vctrl_points, frequencies)
    below, above = vctrl[vctrl < at], vctrl[vctrl > at]
    if below.size == 0 or above.size == 0:
        raise ValueError(f"the curve does not straddle {at} V")
    low, high = np.searchsorted(vctrl, below[-1]), np.searchsorted(vctrl, above[0])
    slope = (frequency[high] - frequency[low]) / (vctrl[high] - vctrl[low])
    return float(slope / np.interp(at, vctrl, frequency))


def secant_slope(vctrl_points, frequencies, low, high):
    """Slope of the line through the tuning points at low and high, as the trim counts it between its taps."""
    vctrl, frequency = _curve(vctrl_points, frequencies)
    ends = [np.flatnonzero(np.isclose(vctrl, end, rtol=0, atol=1e-4)) for end in (low, high)]
    if any(found.size == 0 for found in ends):
        raise ValueError(f"the curve has no point at the secant's ends, {low} and {high} V")
    slope = (frequency[ends[1][0]] - frequency[ends[0][0]]) / (vctrl[ends[1][0]] - vctrl[ends[0][0]])
    if not slope > 0:
        raise ValueError(f"the secant from {low} to {high} V is {slope:.4g} Hz/V, not positive")
    return float(slope)


def gain_ratios(vctrl_points, frequencies, secant, span, spacing):
    """Local tuning slope over secant at every tuning point from span[0] to span[1].

    The local slope at a point is that of the parabola through it and its two neighbours, so it
    is exact on a quadratic curve. Both ends of span must be points, with one more beyond each,
    and no two neighbours over that reach may lie more than spacing apart.
    Returns the control voltages and the ratios at them.
    """
    vctrl, frequency = _curve(vctrl_points, frequencies)
    if not secant > 0:
        raise ValueError(f"the secant slope must be positive, not {secant}")
    inside = np.flatnonzero((vctrl >= span[0] - 1e-4) & (vctrl <= span[1] + 1e-4))
    if (inside.size < 2 or not np.isclose(vctrl[inside[0]], span[0], rtol=0, atol=1e-4)
            or not np.isclose(vctrl[inside[-1]], span[1], rtol=0, atol=1e-4)):
        raise ValueError(f"the curve has no point at {span[0]} or {span[1]} V")
    if inside[0] == 0 or inside[-1] == vctrl.size - 1:
        raise ValueError(f"the curve needs a point beyond each end of {span[0]} to {span[1]} V")
    reach = vctrl[inside[0] - 1:inside[-1] + 2]
    if np.any(np.diff(reach) > spacing + 1e-4):
        raise ValueError(f"the curve leaves a gap over {spacing} V between {reach[0]} and {reach[-1]} V")

    # three-point derivative on an uneven grid
    before, after = vctrl[inside] - vctrl[inside - 1], vctrl[inside + 1] - vctrl[inside]
    slope = (-after / (before * (before + after)) * frequency[inside - 1]
             + (after - before) / (before * after) * frequency[inside]
             + before / (after * (before + after)) * frequency[inside + 1])
    return vctrl[inside], slope / secant


def pulse_ratio(time, value, level, steady_period):
    """Shortest high or low time of a clock, over half of steady_period (1 for a clean 50% clock)."""
    if not np.isfinite(steady_period) or steady_period <= 0:
        raise ValueError(f"steady period must be positive, not {steady_period}")
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if rises.size < 2 or falls.size < 2:
        raise WaveformError("too few edges to time a pulse")
    edges = np.sort(np.concatenate([rises, falls]))
    # pulses between alternate edges only, so a missed edge shows as a garbled clock
    kinds = np.isin(edges, rises)
    if np.any(kinds[1:] == kinds[:-1]):
        raise WaveformError("rising and falling edges do not alternate")
    return float(np.min(np.diff(edges)) / (0.5 * steady_period))



def _steady_line(edges, window):
    """Frequency and offset of the line through the edges inside window, numbered as in edges."""
    edges = np.asarray(edges, float)
    inside = np.flatnonzero((edges > window[0]) & (edges < window[1]))
    if inside.size < 5:
        raise WaveformError(f"{inside.size} edges between {window[0]:.4g} and {window[1]:.4g} s are too few for a frequency")
    periods = np.diff(edges[inside])
    if np.ptp(periods) > 0.2 * np.median(periods):
        raise WaveformError(f"the ring's period is not steady between {window[0]:.4g} and {window[1]:.4g} s")
    frequency, offset = np.polyfit(edges[inside], inside.astype(float), 1)
    return float(frequency), float(offset)


def tuning_lag(edges, step_at, before, after):
    """Time constant of the lag from a vctrl step to the ring's frequency, and the frequencies on either side.

    edges are the ring's rising edges, each cycle's, and before and after are windows (start,
    stop) of steady frequency on either side of the vctrl step at step_at. A line through the
    edge count against time in each window gives the frequencies f0 and f1. Had the ring
    answered the step at once, the two lines would meet at step_at, so the cycles that the
    ring has lost there, over f1 - f0, are the time constant of a first-order lag. It comes
    out positive for a step of either sign.
    """
    if not before[0] < before[1] <= step_at <= after[0] < after[1]:
        raise ValueError("the windows must lie before and after the step, in order")
    first, first_offset = _steady_line(edges, before)
    second, second_offset = _steady_line(edges, after)
    if abs(second - first) < 1e-4 * first:
        raise WaveformError(f"the ring moved {second - first:.4g} Hz, too little to time its lag")
    lost = (first * step_at + first_offset) - (second * step_at + second_offset)
    return float(lost / (second - first)), first, second


def tuning_pole(lags):
    """Pole of the tuning path, 1/(2 pi tau), from the slowest of the lags measured."""
    lags = np.asarray(lags, float)
    if lags.ndim != 1 or lags.size == 0:
        raise ValueError("the tuning pole needs one lag or more")
    if not np.all(np.isfinite(lags)) or np.any(lags <= 0):
        raise ValueError(f"a lag of the tuning path is not a positive time: {lags}")
    return float(1 / (2 * np.pi * np.max(lags)))
