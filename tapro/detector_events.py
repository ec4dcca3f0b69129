"""Event simulation of the reset-free detector's set and clear rules with ideal square waves."""

import numpy as np

REF_RISE, REF_FALL, FB_RISE, FB_FALL = range(4)


def _check(period, duty):
    if not (np.isfinite(period) and period > 0):
        raise ValueError(f"a period must be positive, not {period}")
    if not (np.isfinite(duty) and 0 < duty < 1):
        raise ValueError(f"a duty cycle must lie between 0 and 1, not {duty}")


def _edges(period, duty, phase, stop, rise, fall):
    """Edges of a square wave that rises at phase + k period, as (time, kind) pairs up to stop."""
    first = phase - period * np.ceil(phase / period)
    starts = first + period * np.arange(int(np.ceil((stop - first) / period)) + 1)
    events = [(t, rise) for t in starts if 0 <= t < stop]
    events += [(t + duty * period, fall) for t in starts if 0 <= t + duty * period < stop]
    return events


def _level(period, duty, phase, time):
    return int(((time - phase) % period) < duty * period)


def mean_current(ref_period, ref_duty, fb_period, fb_duty, fb_phase, stop, start=0.0):
    """Mean pump current over start to stop, as a fraction of Icp (UP positive).

    UP is set at a reference edge only while fb is low and released once fb is high. DN is
    set at an fb edge only while the reference is low and released once the reference is
    high. The reference rises at 0, 1, 2 ... periods and fb at fb_phase plus whole periods.
    Both outputs are released at time 0, which may lie before the averaging window.
    """
    _check(ref_period, ref_duty)
    _check(fb_period, fb_duty)
    if not (np.isfinite(start) and np.isfinite(stop) and 0 <= start < stop):
        raise ValueError("the averaging window must satisfy 0 <= start < stop")
    events = _edges(ref_period, ref_duty, 0.0, stop, REF_RISE, REF_FALL)
    events += _edges(fb_period, fb_duty, fb_phase, stop, FB_RISE, FB_FALL)
    # at equal times the falling edges go first, so a rising edge sees the other input's new level
    events.sort(key=lambda event: (event[0], event[1] in (REF_RISE, FB_RISE)))
    ref = _level(ref_period, ref_duty, 0.0, 0.0)
    fb = _level(fb_period, fb_duty, fb_phase, 0.0)
    up = dn = 0
    now, net = 0.0, 0.0
    for time, kind in events:
        net += (up - dn) * max(0.0, time - max(now, start))
        now = time
        if kind == REF_RISE:
            ref, dn = 1, 0
            if not fb:
                up = 1
        elif kind == REF_FALL:
            ref = 0
        elif kind == FB_RISE:
            fb, up = 1, 0
            if not ref:
                dn = 1
        else:
            fb = 0
    net += (up - dn) * (stop - max(now, start))
    return net / (stop - start)


def swept_mean(ref_period, ref_duty, fb_period, fb_duty, beats=8, phases=64):
    """Mean pump current over whole beats, averaged over fb start phases across one fb period."""
    _check(ref_period, ref_duty)
    _check(fb_period, fb_duty)
    if fb_period == ref_period:
        raise ValueError("equal periods have no beat")
    if beats < 1 or phases < 1:
        raise ValueError("beats and phases must be at least 1")
    beat = 1 / abs(1 / ref_period - 1 / fb_period)
    # the start phases are offset by an odd fraction of a step, so no edge lands on another
    starts = (np.arange(phases) + 0.381966) * fb_period / phases
    return float(np.mean([mean_current(ref_period, ref_duty, fb_period, fb_duty, start, beats * beat)
                          for start in starts]))


def main():
    period = 20e-9
    print("fb high of N  fb 20% fast  fb 20% slow")
    for high, count in ((2, 4), (3, 5), (4, 6), (1, 2)):
        duty = high / count
        fast = swept_mean(period, 0.5, period / 1.2, duty)
        slow = swept_mean(period, 0.5, period / 0.8, duty)
        print(f"{high} of {count}        {100 * fast:+6.2f} %     {100 * slow:+6.2f} %")


if __name__ == "__main__":
    main()
