"""Settling of vctrl after a tap is selected, and what the taps draw and kick when released."""

import numpy as np

from tapro.counting import code_segments
from tapro.waves import WaveformError, mean_over

TAPS = {0: "0v", 1: "lo", 2: "mid", 4: "hi"}


def select_holds(time, lo, mid, hi, level, merge=1e-9):
    """(start, stop, code) of each stretch with one select steady, code 0 when none is high.

    Selects that change within merge of one another make one transition, so a tap-to-tap
    change driven from one clock edge is not split. The last stretch ends with the run.
    Two selects high at once is an error, because the taps would short each other.
    """
    segments = code_segments(time, [lo, mid, hi], level, merge)
    stops = [start for start, _ in segments[1:]] + [float(time[-1])]
    holds = []
    for (start, code), stop in zip(segments, stops):
        if code not in TAPS:
            raise WaveformError(f"two selects are high together from {start:.4g} s")
        holds.append((float(start), float(stop), code))
    return holds


def settling(time, value, start, stop, tolerance, at, still, window=100e-9, guard=10e-9):
    """Final value, error at start + at and settle time of one hold from start to stop.

    The final value is the mean over a window that ends guard before the hold does, because
    the next change of the selects already moves the value at its mid-point. If the value
    still moves by more than a tenth of tolerance over the last still of the hold, the final
    value is not known and the hold is too short, which is an error. The settle time is the
    last moment at which the value lies outside tolerance of the final value, 0 if it never does.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    end_time = stop - guard
    if not start + at < end_time - window or not start + still < end_time:
        raise WaveformError(f"the hold from {start:.4g} s to {stop:.4g} s is too short to judge")
    final = mean_over(time, value, end_time - window, end_time)
    end, earlier = np.interp([end_time, end_time - still], time, value)
    if abs(end - earlier) > tolerance / 10:
        raise WaveformError(f"the hold from {start:.4g} s still moves by {1e3 * abs(end - earlier):.3g} mV at its end")
    error = abs(float(np.interp(start + at, time, value)) - final)

    inside = (time > start) & (time < end_time)
    samples_time = np.concatenate([[start], time[inside]])
    samples = np.concatenate([[np.interp(start, time, value)], value[inside]])
    outside = np.nonzero(np.abs(samples - final) > tolerance)[0]
    if outside.size == 0:
        return final, error, 0.0
    last = outside[-1]
    if last + 1 < samples.size:
        # interpolate the crossing of the tolerance band between the last sample outside and the next
        t0, t1 = samples_time[last], samples_time[last + 1]
        d0, d1 = abs(samples[last] - final), abs(samples[last + 1] - final)
        crossing = t0 + (d0 - tolerance) * (t1 - t0) / (d0 - d1) if d0 != d1 else t0
    else:
        crossing = samples_time[last]
    return final, error, float(crossing - start)


def transitions(holds):
    """Name (from, to) of each hold that follows a change onto a tap."""
    named = []
    for previous, hold in zip(holds[:-1], holds[1:]):
        if hold[2] != 0:
            named.append(((TAPS[previous[2]], TAPS[hold[2]]), hold))
    return named


def release_step(time, value, release, final, settle):
    """Change of value from the forced final value to settle after the release of the last tap."""
    time = np.asarray(time, float)
    if release + settle > time[-1]:
        raise WaveformError("the run ends before the release has settled")
    return float(np.interp(release + settle, time, value)) - final


def mean_current(time, current, start, stop):
    """Mean current drawn from a supply, positive out of its positive terminal."""
    return -mean_over(time, current, start, stop)
