"""Figures of the power-down bench from the table that benches/powerdown.sp writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tapro.powerdown import enable_edges, off_current, off_windows, rail_distance, startup  # noqa: E402
from tapro.waves import WaveformError, read_wrdata  # noqa: E402

SETTLE = 15e-9
WINDOW = 5e-9
GUARD = 3e-9
SETTLED_CYCLES = 20
TOLERANCE = 0.01
DRIFT = 0.002
NODES = {"ph0": "v(ph0)", "ph1": "v(ph1)", "ph2": "v(ph2)", "ph3": "v(ph3)", "ph4": "v(ph4)",
         "buffer_a": "v(xbuffer.a)"}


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
    except WaveformError as problem:
        print(f"powerdown_post: {problem}", file=sys.stderr)
        return 1
    for name in sorted(found):
        print(f"{name} = {found[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
