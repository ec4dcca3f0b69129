"""Figures of the divider bench from the tables that benches/divider.sp writes."""

import itertools
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tapro.counting import (  # noqa: E402
    code_segments, cycles_per_period, duty_cycles, edge_delays, farthest_from, preceding_delays,
    switch_is_clean, worst_levels)
from tapro.waves import WaveformError, crossings, mean_over, read_wrdata  # noqa: E402

MODULUS = {0: 4, 1: 5, 2: 6, 3: 6}
LEAST_DIV2_PERIODS = 6
LEAST_STEADY_PERIODS = 4
# div2 at 1.3 GHz is judged on the start of the div456 run from power-up
TOP_SPEED_WINDOW = 17.4e-9


def edges(table, name, vdd, edge="rise"):
    return crossings(table["time"], table[name], vdd / 2, edge, 0.1 * vdd)


def first_part(table, stop):
    """The rows of a table up to time stop."""
    if table["time"][-1] < stop:
        raise WaveformError(f"the run ends at {table['time'][-1]:.4g} s, before {stop:.4g} s")
    keep = table["time"] <= stop
    return {name: values[keep] for name, values in table.items()}


def div2_ok(table, vdd):
    """1 when every q period after power-up holds two clkdiv periods at full swing."""
    clock, out = edges(table, "v(clkdiv)", vdd), edges(table, "v(q)", vdd)
    out = out[out > clock[0]]
    counts = cycles_per_period(out, clock)
    if counts.size < LEAST_DIV2_PERIODS:
        raise WaveformError(f"div2 gave {counts.size} periods, {LEAST_DIV2_PERIODS} are needed")
    falls = edges(table, "v(q)", vdd, "fall")
    period = np.mean(np.diff(clock))
    high, low = worst_levels(table["time"], table["v(q)"], out, falls[falls > out[0]], 0.25 * period)
    return int(np.all(counts == 2) and high > 0.9 * vdd and low < 0.1 * vdd)


def div456_figures(table, vdd):
    """Counts, duty, delays and switching of div456 through the bench's sequence of moduli."""
    clock, fb = edges(table, "v(q)", vdd), edges(table, "v(fb)", vdd)
    falls = edges(table, "v(fb)", vdd, "fall")
    fb = fb[fb > clock[0]]
    counts = cycles_per_period(fb, clock)
    starts = fb[:-1]
    duties = duty_cycles(fb, falls)
    segments = code_segments(table["time"], [table["v(s0)"], table["v(s1)"]], vdd / 2, 1e-9)
    ends = [segment[0] for segment in segments[1:]] + [table["time"][-1]]

    # fb rises on a rising div456 clock, which div2 makes from a rising clkdiv, a falling ph4
    from_clock = preceding_delays(clock, starts)
    from_ph4 = preceding_delays(edges(table, "v(ph4)", vdd, "fall"), starts - from_clock)

    steady = {4: [], 5: [], 6: []}
    switches = {}
    for number, ((start, code), end) in enumerate(zip(segments, ends)):
        modulus = MODULUS[code]
        inside = np.nonzero((starts > start) & (starts < end) & (fb[1:] <= end))[0]
        # the first period after power-up or a switch may still be on its way into the count
        steady[modulus] += list(inside[1:])
        if number > 0:
            old = MODULUS[segments[number - 1][1]]
            chosen = starts < end
            switches[(old, modulus)] = switch_is_clean(starts[chosen], counts[chosen], start, old, modulus)

    pairs = set(itertools.permutations((4, 5, 6), 2))
    if set(switches) != pairs:
        raise WaveformError(f"the code sequence changes {sorted(switches)}, not every pair of moduli")
    figures = {"div456_switch_ok": int(all(switches.values()))}
    for modulus, n in ((4, 8), (5, 10), (6, 12)):
        chosen = np.array(steady[modulus], dtype=int)
        if chosen.size < LEAST_STEADY_PERIODS:
            raise WaveformError(f"{chosen.size} steady periods at N = {n}, {LEAST_STEADY_PERIODS} are needed")
        figures[f"div456_ok_n{n}"] = int(np.all(counts[chosen] == modulus))
        figures[f"fb_duty_pct_n{n}"] = farthest_from(100 * duties[chosen], 50)
        figures[f"fb_delay_ps_n{n}"] = 1e12 * float(np.mean(from_clock[chosen]))
        figures[f"fb_delay_from_ph4_ps_n{n}"] = 1e12 * float(np.mean(from_clock[chosen] + from_ph4[chosen]))
    return figures


def power_figures(table, vdd):
    """Dividers' supply current over whole fb periods after the first, and refbuf's rising delay."""
    fb = edges(table, "v(fb)", vdd)
    if fb.size < 4:
        raise WaveformError(f"{fb.size} fb edges in the supply run, four are needed")
    current = table.get("i(vdiv)", table.get("vdiv#branch"))
    if current is None:
        raise WaveformError("the supply run has no current of vdiv")
    supply_ua = -1e6 * mean_over(table["time"], current, fb[1], fb[-1])
    delays = edge_delays(edges(table, "v(refin)", vdd), edges(table, "v(ref)", vdd))
    return {"divider_ua": supply_ua, "refbuf_delay_ps": 1e12 * float(np.mean(delays))}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as problem:
        print(f"divider_post: SIGNOFF_DIR and SIGNOFF_VDD must be set ({problem})", file=sys.stderr)
        return 1
    try:
        div456 = read_wrdata(folder / "div456.txt", ["v(ph4)", "v(clkdiv)", "v(q)", "v(fb)", "v(s0)", "v(s1)"])
        figures = {
            "div2_ok_1300": div2_ok(first_part(div456, TOP_SPEED_WINDOW), vdd),
            "div2_ok_low": div2_ok(read_wrdata(folder / "div2_low.txt", ["v(clkdiv)", "v(q)"]), vdd),
        }
        figures.update(div456_figures(div456, vdd))
        figures.update(power_figures(read_wrdata(folder / "power.txt", ["v(fb)", "v(refin)", "v(ref)"]), vdd))
    except WaveformError as problem:
        print(f"divider_post: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
