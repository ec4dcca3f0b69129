"""Counting clock cycles in divider outputs and checking their moduli."""

import numpy as np

from tapro.waves import WaveformError


def cycles_per_period(out_edges, clock_edges):
    """Number of clock edges inside each output period.

    Each output period runs from one output edge up to the next. The output edge lags the
    clock edge that caused it by less than a clock period, so the count is exact. A clock
    that stops early gives low counts, not an error.
    """
    out_edges = np.asarray(out_edges, float)
    clock_edges = np.asarray(clock_edges, float)
    if out_edges.size < 2:
        raise WaveformError(f"{out_edges.size} output edges give no whole period")
    if np.any(np.diff(out_edges) <= 0) or np.any(np.diff(clock_edges) <= 0):
        raise WaveformError("edge times are not increasing")
    if clock_edges.size == 0 or clock_edges[0] > out_edges[0]:
        raise WaveformError("no clock edge comes before the first output edge")
    before = np.searchsorted(clock_edges, out_edges)
    return np.diff(before)


def divides_by(out_edges, clock_edges, ratio, least=4):
    """True when every output period holds exactly ratio clock edges, over least periods or more."""
    counts = cycles_per_period(out_edges, clock_edges)
    if counts.size < least:
        raise WaveformError(f"{counts.size} output periods are fewer than the {least} asked for")
    return bool(np.all(counts == ratio))


def duty_cycles(rises, falls):
    """High time over period for each period from one rise to the next."""
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    if rises.size < 2:
        raise WaveformError(f"{rises.size} rising edges give no whole period")
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise WaveformError(f"the period from {start:.4g} s has {inside.size} falling edges, not one")
        duties.append((inside[0] - start) / (stop - start))
    return np.array(duties)


def code_segments(time, bits, level, merge):
    """Steady stretches of a control code given by logic waveforms, least significant bit first.

    Returns (start, code) pairs, the first at time[0]. Bits that cross within merge of one
    another make one change, timed at the first crossing and giving the code after the last.
    """
    time = np.asarray(time, float)
    if not bits:
        raise WaveformError("no control bits given")
    states = np.zeros(time.size, dtype=int)
    for weight, bit in enumerate(bits):
        bit = np.asarray(bit, float)
        if bit.shape != time.shape:
            raise WaveformError("control waveforms and time differ in length")
        states += (bit > level).astype(int) << weight
    segments = [(time[0], int(states[0]))]
    last_change = None
    for index in np.nonzero(np.diff(states))[0] + 1:
        if last_change is not None and time[index] - last_change <= merge:
            segments[-1] = (segments[-1][0], int(states[index]))
        else:
            segments.append((time[index], int(states[index])))
        last_change = time[index]
    return [segment for number, segment in enumerate(segments)
            if number == 0 or segment[1] != segments[number - 1][1]]


def switch_is_clean(starts, counts, switch_time, old, new):
    """True when a modulus change gives whole old periods and then whole new periods.

    starts and counts describe consecutive output periods up to the next change. The
    period under way at the switch must be old, and the old modulus may last for one more
    period begun after the switch, since the change is taken only at the terminal count.
    """
    starts, counts = np.asarray(starts, float), np.asarray(counts, int)
    if starts.shape != counts.shape:
        raise WaveformError("periods and counts must be equal arrays")
    later = np.nonzero(starts > switch_time)[0]
    if later.size < 2 or later[0] == 0:
        raise WaveformError("the periods do not span the switch with two or more after it")
    seen = counts[later[0] - 1:]
    if seen[0] != old or seen[-1] != new:
        return False
    first_new = int(np.argmax(seen == new))
    return bool(np.all(seen[:first_new] == old) and np.all(seen[first_new:] == new) and first_new <= 2)


def edge_delays(causes, effects):
    """Delay from each cause edge to the first effect edge after it, before the next cause edge."""
    causes, effects = np.asarray(causes, float), np.sort(np.asarray(effects, float))
    if causes.size == 0:
        raise WaveformError("no cause edges")
    limits = np.append(causes[1:], np.inf)
    delays = []
    for cause, limit in zip(causes, limits):
        later = effects[(effects > cause) & (effects < limit)]
        if later.size == 0:
            raise WaveformError(f"no effect edge follows the cause edge at {cause:.4g} s")
        delays.append(later[0] - cause)
    return np.array(delays)


def preceding_delays(causes, effects):
    """Delay to each effect edge from the last cause edge before it.

    This is the delay of a chain whose stages are each faster than one period of their
    input, as a divider's are: the cause of an output edge is the latest input edge.
    """
    causes, effects = np.sort(np.asarray(causes, float)), np.asarray(effects, float)
    if effects.size == 0:
        raise WaveformError("no effect edges")
    before = np.searchsorted(causes, effects) - 1
    if np.any(before < 0):
        raise WaveformError("an effect edge comes before every cause edge")
    return effects - causes[before]


def farthest_from(values, centre):
    """The value farthest from centre, so that one figure bounds a spread on either side."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise WaveformError("no finite values to judge")
    return float(values[np.argmax(np.abs(values - centre))])


def worst_levels(time, value, rises, falls, guard):
    """Lowest high level and highest low level, each taken away from the edges by guard.

    High stretches run from each rise to the next fall, low stretches from each fall to
    the next rise. A node that droops while it is held shows here before it miscounts.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    highs, lows = [], []
    for edges, others, store in ((rises, falls, highs), (falls, rises, lows)):
        for start in edges:
            later = others[others > start]
            if later.size == 0:
                continue
            inside = (time > start + guard) & (time < later[0] - guard)
            if np.any(inside):
                store.append(value[inside].min() if store is highs else value[inside].max())
    if not highs or not lows:
        raise WaveformError("no whole high and low stretch to judge")
    return float(min(highs)), float(max(lows))
