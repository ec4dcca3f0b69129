"""Reading ngspice waveform tables and timing their edges."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform is missing, garbled or too short for the measurement asked of it."""


def read_wrdata(path, names=None):
    """Columns of a table that ngspice wrote with wr_singlescale and wr_vecnames set.

    Returns a dict from column name (as ngspice wrote it, lower case) to a numpy array.
    The first column is the scale and is also returned as "time".
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path} is empty")
    header = lines[0].split()
    if not header or any(_is_number(word) for word in header):
        raise WaveformError(f"{path} has no header of vector names (set wr_vecnames)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise WaveformError(f"{path}:{number} has {len(words)} columns, the header names {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}:{number} is not numeric: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path} holds fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path} holds a value that is not finite")
    columns = {word.lower(): table[:, index] for index, word in enumerate(header)}
    columns["time"] = table[:, 0]
    if np.any(np.diff(columns["time"]) < 0):
        raise WaveformError(f"{path}: the scale column is not increasing")
    for name in names or ():
        if name.lower() not in columns:
            raise WaveformError(f"{path} has no column {name}")
    return columns


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def crossings(time, value, level, edge="rise", hysteresis=0.0):
    """Times at which value crosses level in the direction edge ("rise" or "fall").

    A crossing counts only once the signal has left the band level ± hysteresis on the
    other side, so ringing near the level is not taken as an edge. Each time is found by
    linear interpolation between the two samples around the level.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal arrays of two samples or more")
    sign = 1.0 if edge == "rise" else -1.0
    signal, threshold = sign * value, sign * level
    low, high = threshold - hysteresis, threshold + hysteresis
    found, armed = [], bool(signal[0] < low)
    for index in range(1, signal.size):
        if signal[index] < low:
            armed = True
        elif armed and signal[index] >= high:
            # the last sample below the level, then interpolate across it
            start = index
            while start > 0 and signal[start - 1] >= threshold:
                start -= 1
            start = max(start - 1, 0)
            stop = start + 1
            while signal[stop] < threshold:
                start, stop = stop, stop + 1
            t0, t1, v0, v1 = time[start], time[stop], signal[start], signal[stop]
            found.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t0)
            armed = False
    return np.array(found)


def frequency(edges, last=None):
    """Mean frequency from a list of same-direction edge times, over the last `last` periods if given."""
    edges = np.asarray(edges, float)
    if last is not None:
        edges = edges[-(last + 1):]
    if edges.size < 3:
        raise WaveformError(f"{edges.size} edges are too few to give a frequency")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise WaveformError("edge times are not increasing")
    return (edges.size - 1) / (edges[-1] - edges[0])


def mean_over(time, value, start, stop):
    """Time average of value from start to stop, by the trapezoid rule on the samples between."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal arrays of two samples or more")
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"the window {start:.4g} to {stop:.4g} s is not inside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))
