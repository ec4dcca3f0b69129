"""Figures of the supply bench from the tables that benches/supply.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tapro.edges import peak_to_peak, supply_gain, window  # noqa: E402
from tapro.waves import WaveformError, crossings, read_wrdata  # noqa: E402

# The ripple starts after whole periods, so it runs as sin(wt) with t from the start of the run,
# the phase that tapro.edges.supply_gain takes.
RIPPLE_HZ = 100e6
RIPPLE_V = 0.01
PERIODS = 8
# the quiet stretch before the ripple starts, and the settling after it
QUIET = (10e-9, 20e-9)
SETTLE = 10e-9
COLUMNS = ["v(clkout)", "v(vctrl)", "v(b0)", "v(b1)", "v(b2)"]


def clock(path, vdd):
    """Rising clkout edges of the quiet stretch and of the last PERIODS ripple periods,
    with the band and vctrl of the run."""
    table = read_wrdata(path, COLUMNS)
    time = table["time"]
    start = time[-1] - PERIODS / RIPPLE_HZ
    if start < QUIET[1] + SETTLE - 1e-12:
        raise WaveformError(f"{path.name} leaves {(start - QUIET[1]) * 1e9:.1f} ns for the ripple to settle, "
                            f"{SETTLE * 1e9:.0f} ns needed")
    rises = crossings(time, table["v(clkout)"], vdd / 2, "rise", 0.1 * vdd)
    quiet = window(rises, QUIET[0], QUIET[1] - QUIET[0], 1)
    edges = window(rises, start, 1 / RIPPLE_HZ, PERIODS)
    band = 0
    for bit in range(3):
        level = float(np.mean(table[f"v(b{bit})"]))
        if 0.1 * vdd < level < 0.9 * vdd:
            raise WaveformError(f"{path.name}: b{bit} sits at {level:.3f} V, neither low nor high")
        band += (level > vdd / 2) << bit
    vctrl = float(np.mean(table["v(vctrl)"][time >= start]))
    return edges, quiet, band, vctrl


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    edges, quiet, band, vctrl = clock(folder / "ripple.txt", vdd)
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    in_phase, quadrature = supply_gain(edges, RIPPLE_HZ, RIPPLE_V)
    print(f"edge_pp_ps = {peak_to_peak(edges) * 1e12:.3f}")
    print(f"quiet_edge_pp_ps = {peak_to_peak(quiet) * 1e12:.3f}")
    print(f"frequency_mhz = {frequency / 1e6:.2f}")
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"ripple_mhz_per_v = {in_phase / 1e6:.1f}")
    print(f"ripple_quadrature_mhz_per_v = {quadrature / 1e6:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError) as error:
        print(f"supply_post: {error}", file=sys.stderr)
        sys.exit(1)
