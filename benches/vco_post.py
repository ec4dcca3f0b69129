"""Figures of the oscillator bench from the tables that benches/vco.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tapro.tuning import (SETTLE_LIMIT, SETTLE_PERIODS, best_band, kvco_per_f, pulse_ratio,  # noqa: E402
                          settled_window, vctrl_for)
from tapro.waves import WaveformError, crossings, read_wrdata  # noqa: E402

BANDS = range(8)
TARGETS = (400e6, 500e6, 600e6)
CYCLES = 5
CURVE = (0.3, 0.45, 0.6, 0.75, 0.9)
# switching run: the first band code event and the end of the run
FIRST_EVENT = 20.37e-9
STEADY_CYCLES = 5


def settle(step):
    """Settling time that benches/osc.sp leaves after a vctrl step of this size."""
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
    """Frequency and mean ring current on each plateau of a staircase fixed in advance, as
    benches/osc.sp steps it, over its last CYCLES periods."""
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


def read_levels(path):
    """Level, start, first edge and state of each level that benches/vco.sp held, from its record."""
    if not path.is_file():
        raise WaveformError(f"{path.name} does not exist")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["level", "start", "origin", "state"]:
        raise WaveformError(f"{path.name} has no header of level, start, origin and state")
    levels = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        try:
            level, start, origin, state = (float(word) for word in words)
        except ValueError:
            raise WaveformError(f"{path.name}:{number} is not four numbers: {line.strip()[:60]}") from None
        if levels and start <= levels[-1][1]:
            raise WaveformError(f"{path.name}:{number} starts no later than the level before it")
        levels.append((level, start, origin, state))
    if not levels:
        raise WaveformError(f"{path.name} holds no level")
    return levels


def measure_settled(path, vdd):
    """Frequency and mean ring current of each level of one table over its settled window, the
    first of SETTLE_PERIODS periods within SETTLE_TOLERANCE of the window before it."""
    table = read_wrdata(path, ["v(clkout)", "v(vctrl)", "i(vring)"])
    time, clkout, vctrl, ring = table["time"], table["v(clkout)"], table["v(vctrl)"], table["i(vring)"]
    rises = crossings(time, clkout, vdd / 2, "rise", 0.1 * vdd)
    levels = read_levels(path.with_suffix(".plateaus"))
    points = {}
    for index, (level, start, origin, state) in enumerate(levels):
        stop = levels[index + 1][1] if index + 1 < len(levels) else time[-1]
        where = f"{path.name} at vctrl = {level:.3f} V"
        # the record holds six digits of the step's time, so the last sample at the old level lies a
        # rounding error past it
        held = (time > start + 1e-11) & (time <= stop)
        if not np.any(held) or np.max(np.abs(vctrl[held] - level)) > 1e-3:
            raise WaveformError(f"{where}: vctrl does not hold the recorded level")
        if state != 1:
            raise WaveformError(f"{where}: the deck gave up after {SETTLE_LIMIT} periods unsettled")
        edges = rises[(rises > start) & (rises <= stop)]
        if edges.size < 2:
            raise WaveformError(f"{where}: the ring has too few edges")
        # the first edge as the deck counted it, which a sample at the step can move by one
        first = int(np.argmin(np.abs(edges - origin)))
        if abs(edges[first] - origin) > 0.25 * (edges[1] - edges[0]) or first > 1:
            raise WaveformError(f"{where}: no edge at the recorded first edge {origin:.6g} s")
        try:
            middle, last = settled_window(edges[first:])
        except WaveformError as error:
            raise WaveformError(f"{where}: {error}") from None
        middle, last = first + middle, first + last
        window = (time >= edges[middle]) & (time <= edges[last])
        points[round(level, 4)] = (SETTLE_PERIODS / (edges[last] - edges[middle]), abs(float(np.mean(ring[window]))))
    return points


def gather(folder, pattern, vdd):
    """Plateaus of every table matching pattern, merged by band code."""
    merged = {}
    for code in BANDS:
        for path in sorted(folder.glob(pattern.format(code=code))):
            merged.setdefault(code, {}).update(measure_settled(path, vdd))
    return merged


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

    # corner sweep
    corner = gather(folder, "corner_b{code}.txt", vdd)
    for code, points in gather(folder, "corner_curve_b{code}.txt", vdd).items():
        corner[code].update(points)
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
    for target in TARGETS:
        code = best_band(mid, target)
        levels, frequency = curve(corner, code, "at the corner")
        voltage = vctrl_for(levels, frequency, target)
        name = f"{target / 1e6:.0f}"
        print(f"best_band_{name} = {code}")
        print(f"vctrl_{name}_v = {voltage:.4f}")
        if target == 600e6:
            currents = [corner[code][v][1] for v in levels]
            print(f"ring_ma_600 = {np.interp(voltage, levels, currents) * 1e3:.4f}")

    # drift: band chosen at one temperature end, control voltage found at the other
    cold = gather(folder, "cold_scan_b{code}.txt", vdd)
    hot = gather(folder, "hot_scan_b{code}.txt", vdd)
    cold_mid, hot_mid = at_mid(cold, "at -40 C"), at_mid(hot, "at 125 C")
    for code, points in gather(folder, "cold_curve_b{code}_*.txt", vdd).items():
        cold[code].update(points)
    for code, points in gather(folder, "hot_curve_b{code}_*.txt", vdd).items():
        hot[code].update(points)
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
