"""Figures of the oscillator bench from the band sweep tables that benches/vco.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tapro.tuning import best_band, kvco_per_f, vctrl_for  # noqa: E402
from tapro.waves import WaveformError, crossings, read_wrdata  # noqa: E402

BANDS = range(8)
TARGETS = (400e6, 500e6, 600e6)
SETTLE = 8e-9
CYCLES = 10
TUNING_RANGE = (0.0, 0.9)


def plateaus(time, vctrl):
    """Start, stop and level of each flat stretch of the vctrl staircase."""
    steps = np.flatnonzero(np.abs(np.diff(vctrl)) > 1e-4)
    bounds, start = [], 0
    for index in steps:
        if index > start:
            bounds.append((start, index))
        start = index + 1
    bounds.append((start, time.size - 1))
    return [(time[a], time[b], float(np.median(vctrl[a:b + 1]))) for a, b in bounds if time[b] - time[a] > 1e-9]


def measure(table, vdd):
    """Frequency and mean ring current on each plateau, over the last CYCLES periods."""
    time, clkout, vctrl = table["time"], table["v(clkout)"], table["v(vctrl)"]
    ring = table["i(vring)"]
    rises = crossings(time, clkout, vdd / 2, "rise", 0.1 * vdd)
    points = {}
    for start, stop, level in plateaus(time, vctrl):
        edges = rises[(rises > start + SETTLE) & (rises <= stop)]
        if edges.size < CYCLES + 1:
            raise WaveformError(f"{edges.size - 1} settled cycles at vctrl = {level:.3f} V, {CYCLES} needed")
        edges = edges[-(CYCLES + 1):]
        window = (time >= edges[0]) & (time <= edges[-1])
        points[round(level, 4)] = (CYCLES / (edges[-1] - edges[0]), float(np.mean(ring[window])))
    return points


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        vdd = float(max(np.max(read_wrdata(folder / "sweep_b0.txt")["v(vctrl)"]), 0.0))
    sweep = {code: measure(read_wrdata(folder / f"sweep_b{code}.txt"), vdd) for code in BANDS}

    curves = {}
    for code, points in sweep.items():
        for level in (0.0, 0.55, 0.6, 0.65):
            if level not in points:
                raise WaveformError(f"band {code} has no plateau at vctrl = {level} V")
        tuning = sorted((v, f) for v, (f, _) in points.items() if TUNING_RANGE[0] <= v <= TUNING_RANGE[1])
        curves[code] = tuning
        middle = [(v, f) for v, f in tuning if 0.5 <= v <= 0.7]
        print(f"f06_mhz_b{code} = {points[0.6][0] / 1e6:.2f}")
        print(f"f0_mhz_b{code} = {points[0.0][0] / 1e6:.2f}")
        print(f"kvco_per_f_b{code} = {kvco_per_f(*zip(*middle)):.4f}")

    top = max(sweep[7])
    if abs(top - vdd) > 0.01:
        raise WaveformError(f"band 7 has no plateau at AVDD ({vdd} V)")
    print(f"fmax_mhz = {sweep[7][top][0] / 1e6:.2f}")

    at_mid = {code: sweep[code][0.6][0] for code in BANDS}
    for target in TARGETS:
        code = best_band(at_mid, target)
        vctrl, frequency = zip(*curves[code])
        voltage = vctrl_for(vctrl, frequency, target)
        name = f"{target / 1e6:.0f}"
        print(f"best_band_{name} = {code}")
        print(f"vctrl_{name}_v = {voltage:.4f}")
        if target == 600e6:
            levels = sorted(v for v in sweep[code] if TUNING_RANGE[0] <= v <= TUNING_RANGE[1])
            currents = [sweep[code][v][1] for v in levels]
            print(f"ring_ma_600 = {np.interp(voltage, levels, currents) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError) as error:
        print(f"vco_post: {error}", file=sys.stderr)
        sys.exit(1)
