"""Figures of the oscillator bench from the tables that benches/vco.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tapro.tuning import best_band, gain_ratios, kvco_per_f, pulse_ratio, secant_slope, vctrl_for  # noqa: E402
from tapro.waves import WaveformError, crossings, read_wrdata  # noqa: E402

BANDS = range(8)
TARGETS = (400e6, 500e6, 600e6)
CYCLES = 5
CURVE = (0.3, 0.45, 0.6, 0.75, 0.9)
# Each plateau ends in two windows of WINDOW periods whose frequencies agree within TOLERANCE.
# 300 ppm is 0.5 mV of control voltage at a Kvco/f of 0.6 /V and at most 0.007 of a gain ratio
# taken over 0.15 V, and about four times the scatter that the deck's time step leaves between
# two windows.
WINDOW = 4
TOLERANCE = 300e-6
# full curves: the local slope at every lock point from 0.35 to 0.85 V, over neighbours at most
# 0.15 V apart, against the secant between the trim's taps at a quarter and three quarters of AVDD
GAIN_LEVELS = (0.3, 0.35, 0.45, 0.6, 0.75, 0.85, 0.9)
LOCK_SPAN = (0.35, 0.85)
GAIN_SPACING = 0.15
TAPS = (0.25, 0.75)
ENDS = {"cold": -40.0, "hot": 125.0}
# switching run: the first band code event and the end of the run
FIRST_EVENT = 20.37e-9
STEADY_CYCLES = 5


def settle(step):
    """Settling time that a deck with fixed plateaus leaves after a vctrl step of this size."""
    return 3e-9 + 20e-9 * abs(step)


def plateaus(time, vctrl):
    """Start, stop, level and step size of each flat stretch of the vctrl staircase."""
    steps = np.flatnonzero(np.abs(np.diff(vctrl)) > 1e-4)
    bounds, start = [], 0
    for index in steps:
        if index > start:
            bounds.append((start, index))
        start = index + 1
    bounds.append((start, time.size - 1))
    found, previous = [], None
    for a, b in bounds:
        level = float(np.median(vctrl[a:b + 1]))
        if time[b] - time[a] > 1e-9:
            found.append((time[a], time[b], level, 0.0 if previous is None else level - previous))
        previous = level
    return found


def measure(path, vdd):
    """Frequency and mean ring current on each plateau of one table, over its last CYCLES periods."""
    table = read_wrdata(path, ["v(clkout)", "v(vctrl)", "i(vring)"])
    time, clkout, vctrl, ring = table["time"], table["v(clkout)"], table["v(vctrl)"], table["i(vring)"]
    rises = crossings(time, clkout, vdd / 2, "rise", 0.1 * vdd)
    points = {}
    for start, stop, level, step in plateaus(time, vctrl):
        edges = rises[(rises > start + settle(step)) & (rises <= stop)]
        if edges.size < CYCLES + 1:
            raise WaveformError(f"{path.name}: {edges.size - 1} settled cycles at vctrl = {level:.3f} V, "
                                f"{CYCLES} needed")
        edges = edges[-(CYCLES + 1):]
        window = (time >= edges[0]) & (time <= edges[-1])
        points[round(level, 4)] = (CYCLES / (edges[-1] - edges[0]), abs(float(np.mean(ring[window]))))
    return points


def windows(edges, count=WINDOW):
    """Frequencies over the last two windows of count periods each, the earlier first."""
    if edges.size < 2 * count + 1:
        raise WaveformError(f"{edges.size} edges, {2 * count + 1} needed for two windows of {count} periods")
    last = edges[-(2 * count + 1):]
    return count / (last[count] - last[0]), count / (last[-1] - last[count])


def settled(path, vdd):
    """Frequency and mean ring current on each plateau of one table, over its last window.

    The plateau counts only where the deck found every plateau of the table settled and the
    frequencies over its last two windows agree within TOLERANCE.
    """
    table = read_wrdata(path, ["v(clkout)", "v(vctrl)", "i(vring)", "settled"])
    time, clkout, vctrl, ring = table["time"], table["v(clkout)"], table["v(vctrl)"], table["i(vring)"]
    if not np.all(table["settled"] == 1):
        raise WaveformError(f"{path.name}: a plateau still drifted after the deck's longest settling time")
    rises = crossings(time, clkout, vdd / 2, "rise", 0.1 * vdd)
    points = {}
    for start, stop, level, _ in plateaus(time, vctrl):
        edges = rises[(rises > start) & (rises <= stop)]
        try:
            first, last = windows(edges)
        except WaveformError as error:
            raise WaveformError(f"{path.name} at vctrl = {level:.3f} V: {error}") from None
        drift = last / first - 1
        if abs(drift) > TOLERANCE:
            raise WaveformError(f"{path.name}: the frequency at vctrl = {level:.3f} V moved {drift * 1e6:+.0f} ppm "
                                f"between its last two windows, {TOLERANCE * 1e6:.0f} ppm allowed")
        window = (time >= edges[-(WINDOW + 1)]) & (time <= edges[-1])
        points[round(level, 4)] = (last, abs(float(np.mean(ring[window]))))
    return points


def gather(folder, pattern, vdd):
    """Settled plateaus of every table matching pattern, merged by band code."""
    merged = {}
    for code in BANDS:
        for path in sorted(folder.glob(pattern.format(code=code))):
            merged.setdefault(code, {}).update(settled(path, vdd))
    return merged


def merge(into, more):
    for code, points in more.items():
        into.setdefault(code, {}).update(points)
    return into


def curve(points, code, where, needed=CURVE, span=(CURVE[0], CURVE[-1])):
    """The tuning curve of one band over span, with at least the levels needed."""
    if code not in points:
        raise WaveformError(f"band {code} has no table {where}")
    missing = [v for v in needed if v not in points[code]]
    if missing:
        raise WaveformError(f"band {code} has no plateau at {missing} V {where}")
    levels = sorted(v for v in points[code] if span[0] <= v <= span[1])
    return levels, [points[code][v][0] for v in levels]


def side(points, code, target):
    """The levels a drift curve needs: 0.6 V and the two on the side of it where target lies."""
    if code not in points or 0.6 not in points[code]:
        raise WaveformError(f"band {code} has no plateau at 0.6 V")
    return (0.3, 0.45, 0.6) if target < points[code][0.6][0] else (0.6, 0.75, 0.9)


def at_mid(points, where):
    if sorted(points) != list(BANDS) or any(0.6 not in points[c] for c in BANDS):
        raise WaveformError(f"not every band has a plateau at 0.6 V {where}")
    return {code: points[code][0.6][0] for code in BANDS}


def level_near(points, wanted):
    found = [v for v in points if abs(v - wanted) < 1e-3]
    if not found:
        raise WaveformError(f"no plateau within 1 mV of {wanted:.4f} V")
    return found[0]


def gain_ratio(points, code, vdd, where):
    """Local-to-secant gain ratios of one band over the lock points, and the lock points."""
    if code not in points:
        raise WaveformError(f"band {code} has no table {where}")
    missing = [v for v in GAIN_LEVELS if v not in points[code]]
    if missing:
        raise WaveformError(f"band {code} has no plateau at {missing} V {where}")
    try:
        low, high = (level_near(points[code], share * vdd) for share in TAPS)
    except WaveformError as error:
        raise WaveformError(f"band {code} {where}: {error}") from None
    levels = sorted(points[code])
    secant = secant_slope(levels, [points[code][v][0] for v in levels], low, high)
    return gain_ratios(GAIN_LEVELS, [points[code][v][0] for v in GAIN_LEVELS], secant, LOCK_SPAN, GAIN_SPACING)


def extremes(ratios):
    """Lowest and highest gain ratio over every curve, each with the control voltage where it lies."""
    if not ratios:
        raise ValueError("no gain ratios to judge")
    pairs = [(float(r), float(v)) for levels, values in ratios for v, r in zip(levels, values)]
    return min(pairs), max(pairs)


def switching(folder, vdd):
    """Shortest output pulse while the band code and the taps switch, over half the shorter steady period."""
    table = read_wrdata(folder / "switching.txt", ["v(clkout)"])
    time, clkout = table["time"], table["v(clkout)"]
    rises = crossings(time, clkout, vdd / 2, "rise", 0.1 * vdd)
    before = rises[rises < FIRST_EVENT]
    if before.size < STEADY_CYCLES + 1 or rises.size < STEADY_CYCLES + 1:
        raise WaveformError("too few output cycles around the switching events")
    periods = (np.mean(np.diff(before[-(STEADY_CYCLES + 1):])), np.mean(np.diff(rises[-(STEADY_CYCLES + 1):])))
    start = before[-(STEADY_CYCLES + 1)]
    window = time >= start
    return pulse_ratio(time[window], clkout[window], vdd / 2, min(periods))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    top = read_wrdata(folder / "corner_b7.txt", ["v(vctrl)"])["v(vctrl)"]
    vdd = float(np.max(top))
    if not 1.0 < vdd < 1.4:
        raise WaveformError(f"band 7 reached no plateau at AVDD (highest vctrl {vdd:.3f} V)")

    temperature = float(os.environ["SIGNOFF_TEMP"])

    # corner sweep
    corner = gather(folder, "corner_b{code}.txt", vdd)
    merge(corner, gather(folder, "corner_curve_b{code}.txt", vdd))
    for code in BANDS:
        points = corner.get(code, {})
        for level in (0.0, 0.55, 0.6, 0.65):
            if level not in points:
                raise WaveformError(f"band {code} has no plateau at vctrl = {level} V")
        middle = [(v, points[v][0]) for v in (0.55, 0.6, 0.65)]
        print(f"f06_mhz_b{code} = {points[0.6][0] / 1e6:.2f}")
        print(f"f0_mhz_b{code} = {points[0.0][0] / 1e6:.2f}")
        print(f"kvco_per_f_b{code} = {kvco_per_f(*zip(*middle)):.4f}")
    fmax = [f for v, (f, _) in corner[7].items() if abs(v - vdd) < 0.01]
    if not fmax:
        raise WaveformError("band 7 has no plateau at AVDD")
    print(f"fmax_mhz = {fmax[0] / 1e6:.2f}")

    mid = at_mid(corner, "at the corner")
    ratios = []
    for target in TARGETS:
        code = best_band(mid, target)
        ratios.append(gain_ratio(corner, code, vdd, "at the corner"))
        levels, frequency = curve(corner, code, "at the corner")
        voltage = vctrl_for(levels, frequency, target)
        name = f"{target / 1e6:.0f}"
        print(f"best_band_{name} = {code}")
        print(f"vctrl_{name}_v = {voltage:.4f}")
        if target == 600e6:
            currents = [corner[code][v][1] for v in levels]
            print(f"ring_ma_600 = {np.interp(voltage, levels, currents) * 1e3:.4f}")

    # Each end holds the full curves of its own bands and the drift curves. An end at the
    # corner's own temperature shares the corner's tables, so the deck runs only what they lack.
    ends, middles = {}, {}
    for name, degrees in ENDS.items():
        points = gather(folder, f"{name}_scan_b{{code}}.txt", vdd)
        middles[name] = at_mid(points, f"at {degrees:.0f} C")
        merge(points, gather(folder, f"{name}_gain_b{{code}}.txt", vdd))
        merge(points, gather(folder, f"{name}_curve_b{{code}}_*.txt", vdd))
        if temperature == degrees:
            merge(points, corner)
        ends[name] = points
        for target in TARGETS:
            ratios.append(gain_ratio(points, best_band(middles[name], target), vdd, f"at {degrees:.0f} C"))
    (lowest, lowest_at), (highest, highest_at) = extremes(ratios)
    print(f"gain_ratio_min = {lowest:.4f}")
    print(f"gain_ratio_min_at_v = {lowest_at:.2f}")
    print(f"gain_ratio_max = {highest:.4f}")
    print(f"gain_ratio_max_at_v = {highest_at:.2f}")

    # drift: band chosen at one temperature end, control voltage found at the other
    cold, hot, cold_mid, hot_mid = ends["cold"], ends["hot"], middles["cold"], middles["hot"]
    drift = []
    for target in TARGETS:
        for chosen, other, where in ((hot_mid, cold, "at -40 C"), (cold_mid, hot, "at 125 C")):
            code = best_band(chosen, target)
            # out to 0 V and AVDD, so a band that drifts too far still gives its true control voltage
            levels = curve(other, code, where, side(other, code, target), (0.0, vdd + 0.01))
            drift.append(vctrl_for(*levels, target))
    print(f"drift_vctrl_min_v = {min(drift):.4f}")
    print(f"drift_vctrl_max_v = {max(drift):.4f}")

    print(f"pulse_ratio = {switching(folder, vdd):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError) as error:
        print(f"vco_post: {error}", file=sys.stderr)
        sys.exit(1)
