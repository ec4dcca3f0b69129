"""Figures of the power-down bench from the tables that benches/powerdown.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tapro.powerdown import enable_edges, off_current, off_windows, rail_distance, startup  # noqa: E402
from tapro.waves import WaveformError, crossings, read_wrdata  # noqa: E402

SETTLE = 15e-9
WINDOW = 5e-9
GUARD = 3e-9
SETTLED_CYCLES = 20
TOLERANCE = 0.01
DRIFT = 0.002
NODES = {"ph0": "v(ph0)", "ph1": "v(ph1)", "ph2": "v(ph2)", "ph3": "v(ph3)", "ph4": "v(ph4)",
         "buffer_a": "v(xbuffer.a)"}

# BAND's first count reads fb from 49.5 to 81.5 reference cycles after en rises. The ring is
# measured from the start of that window, and twice more at 100 and 200 us, where the line's
# filter has had five and ten of its time constants.
FIRST_COUNT = 0.99e-6
PLATEAU = (100e-6, 200e-6)
MEASURE = 10e-9
LEAD = 7e-9
MINIMUM_PERIODS = 4
HALVES = 0.003
PLATEAU_TOLERANCE = 0.001
CASES = ("cold_avdd_high", "cold_avdd_low", "hot_avdd_high", "hot_avdd_low")
CASE_SUPPLIES = {"avdd_high": (1.26, 1.14), "avdd_low": (1.14, 1.26)}
CASE_COLUMNS = ["v(en)", "v(clkout)", "v(hold)"]

# fast must have fallen for good this long before en falls, or a late second pulse could be missed
RELEASE_MARGIN = 200e-9
PULSE_HYSTERESIS = 0.02
RELEASE_COLUMNS = ["v(en)", "v(xbands.fast)"]


def figures(table, vdd, dvdd):
    time = table["time"]
    rise, fall = enable_edges(time, table["v(en)"], dvdd / 2)
    windows = off_windows(time, rise, fall, SETTLE, WINDOW, GUARD)

    # The current is taken from the operating point with en low alone. 15 ns after en falls the
    # phases are at their rails, but charge still drains from the ring's inner nodes for tens of ns.
    found = {"off_current_ua": 1e6 * off_current(time, table["i(vcore)"], windows[:1])}
    for name, column in NODES.items():
        found[f"rail_mv_{name}"] = 1e3 * rail_distance(time, table[column], vdd, windows)
    found["rail_pct"] = 100 * max(found[f"rail_mv_{name}"] for name in NODES) / 1e3 / vdd
    start, period = startup(time, table["v(clkout)"], vdd, rise, fall, GUARD, SETTLED_CYCLES, TOLERANCE, DRIFT)
    found["startup_ns"] = 1e9 * start
    found["settled_mhz"] = 1e-6 / period
    return found


def burst_frequency(time, clock, hold, vdd, start):
    """Mean frequency of the ring over MEASURE seconds from start.

    The ring must have been let go LEAD or more before start and stay free to the end of the
    stretch, and the two halves of its periods must agree within HALVES.
    """
    stop = start + MEASURE
    held = (time >= start - LEAD) & (time <= stop) & (hold > 0.5)
    if np.count_nonzero((time >= start - LEAD) & (time <= stop)) < 2 or np.any(held):
        raise WaveformError(f"the ring is held within {1e9 * LEAD:.3g} ns before or during the stretch "
                            f"from {1e6 * start:.6g} us")
    edges = crossings(time, clock, vdd / 2, "rise", 0.1 * vdd)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < MINIMUM_PERIODS + 1:
        raise WaveformError(f"the ring gives {max(edges.size - 1, 0)} periods from {1e6 * start:.6g} us, "
                            f"{MINIMUM_PERIODS} are needed")
    periods = np.diff(edges)
    half = periods.size // 2
    early, late = float(np.mean(periods[:half])), float(np.mean(periods[-half:]))
    if abs(late - early) > HALVES * late:
        raise WaveformError(f"the ring's period moves by {100 * (late - early) / late:.3g}% within the stretch "
                            f"from {1e6 * start:.6g} us, so it has not settled since it was let go")
    return (edges.size - 1) / (edges[-1] - edges[0])


def first_count(table, vdd, dvdd):
    """Frequency at BAND's first count against the settled plateau, as a signed fraction, with
    the plateau frequency and the fractional difference between the two plateau stretches."""
    time = table["time"]
    rises = crossings(time, table["v(en)"], dvdd / 2, "rise", 0.1 * dvdd)
    if table["v(en)"][0] > dvdd / 2 or rises.size != 1:
        raise WaveformError(f"en must start low and rise once, it rises {rises.size} times")
    rise = float(rises[0])
    measured = [burst_frequency(time, table["v(clkout)"], table["v(hold)"], vdd, rise + start)
                for start in (FIRST_COUNT, *PLATEAU)]
    first, middle, settled = measured
    plateau = settled / middle - 1
    if abs(plateau) > PLATEAU_TOLERANCE:
        raise WaveformError(f"the ring moves by {100 * plateau:.3g}% from {1e6 * PLATEAU[0]:.3g} to "
                            f"{1e6 * PLATEAU[1]:.3g} us, so it has no settled plateau")
    return first / settled - 1, settled, plateau


def first_count_figures(tables):
    """Worst frequency error at the first count over the cases, and each case's own."""
    found = {}
    for case, table in tables.items():
        vdd, dvdd = CASE_SUPPLIES[case.split("_", 1)[1]]
        shift, settled, plateau = first_count(table, vdd, dvdd)
        found[f"first_count_shift_pct_{case}"] = 100 * shift
        found[f"first_count_settled_mhz_{case}"] = 1e-6 * settled
        found[f"plateau_shift_pct_{case}"] = 100 * plateau
    found["first_count_error_pct"] = max(abs(found[f"first_count_shift_pct_{case}"]) for case in tables)
    return found


def fast_pulses(table, vdd, dvdd):
    """Pulses of the fast start over the enable, the time from en rising to its last release, the
    time fast takes to fall from 80% to 20% of AVDD, and its highest level after the release."""
    time, fast = table["time"], table["v(xbands.fast)"]
    rise, fall = enable_edges(time, table["v(en)"], dvdd / 2)
    # A slow release that wanders back over mid-rail leaves the switches on fast half on, so a
    # return of a few tens of mV over it counts as a pulse.
    starts = crossings(time, fast, vdd / 2, "rise", PULSE_HYSTERESIS * vdd)
    ends = crossings(time, fast, vdd / 2, "fall", PULSE_HYSTERESIS * vdd)
    starts = starts[(starts >= rise) & (starts <= fall)]
    ends = ends[(ends >= rise) & (ends <= fall)]
    if starts.size == 0:
        raise WaveformError("fast does not rise while en is high")
    if ends.size == 0 or ends[-1] < starts[-1] or ends[-1] > fall - RELEASE_MARGIN:
        raise WaveformError(f"fast has not fallen for good {1e9 * RELEASE_MARGIN:.3g} ns before en falls")

    # fall time, from the last fall through 80% of AVDD to the next through 20%
    last = float(ends[-1])
    high = crossings(time, fast, 0.8 * vdd, "fall")
    high = high[(high >= rise) & (high <= last)]
    low = crossings(time, fast, 0.2 * vdd, "fall")
    low = low[(low >= high[-1]) & (low < fall)] if high.size else low[:0]
    if low.size == 0:
        raise WaveformError("fast does not fall from 80% to 20% of AVDD while en is high")

    # highest level of fast once it is down after its last release, a re-arm too weak to count
    after = np.flatnonzero((time > last) & (time < fall) & (fast < 0.1 * vdd))
    peak = float(np.max(fast[after[0]:np.searchsorted(time, fall)])) if after.size else vdd
    return {"fast_pulses": float(starts.size), "release_ns": 1e9 * (last - rise),
            "release_fall_ns": 1e9 * (float(low[0]) - float(high[-1])), "fast_after_release_mv": 1e3 * peak}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        dvdd = float(os.environ["SIGNOFF_DVDD"])
    except (KeyError, ValueError) as problem:
        print(f"powerdown_post: SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_DVDD must be set ({problem})", file=sys.stderr)
        return 1
    try:
        table = read_wrdata(folder / "powerdown.txt", ["v(en)", "v(clkout)", "i(vcore)", *NODES.values()])
        found = figures(table, vdd, dvdd)
        release = read_wrdata(folder / "powerdown_release.txt", RELEASE_COLUMNS)
        found.update(fast_pulses(release, vdd, dvdd))
        cases = {case: read_wrdata(folder / f"powerdown_{case}.txt", CASE_COLUMNS) for case in CASES}
        found.update(first_count_figures(cases))
    except WaveformError as problem:
        print(f"powerdown_post: {problem}", file=sys.stderr)
        return 1
    for name in sorted(found):
        print(f"{name} = {found[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
