"""Figures of the pfd bench from the phase sweep that benches/pfd.sp wrote."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import pfd_sweep  # noqa: E402
from tapro import pump  # noqa: E402
from tapro.waves import WaveformError, crossings, read_wrdata  # noqa: E402

PERIOD = pfd_sweep.PERIOD * 1e-9
WARM_CYCLES = pfd_sweep.WARM
SMALL, LARGE, LEADING, LEADING_TOLERANCE = 10e-12, 200e-12, 100e-12, 10e-12


def edges(table, name, vdd):
    return crossings(table["time"], table[name], vdd / 2, "rise", 0.1 * vdd)


def phase_sweep(run, vdd):
    table = read_wrdata(run / "sweep.txt", ["v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vhold)"])
    ref, fb = edges(table, "v(ref)", vdd), edges(table, "v(fb)", vdd)
    phase, charge = pump.cycle_charges(table["time"], table["i(vhold)"], ref, fb, PERIOD, WARM_CYCLES)
    expected = len(pfd_sweep.cycle_phases())
    if phase.size != expected:
        raise WaveformError(f"the sweep holds {phase.size} cycles after the warm ones, where scripts/pfd_sweep.py "
                            f"makes {expected}")
    # the last cycle of each phase, the second where it is held for two
    last = pfd_sweep.last_cycles()
    phase, charge = phase[last], charge[last]
    offset = pump.zero_crossing(phase, charge)
    ratio = pump.gain_ratio(phase, charge, offset, SMALL, LARGE)
    slopes = [(pump.charge_at(phase, charge, offset + span) - pump.charge_at(phase, charge, offset - span)) / (2 * span)
              for span in (SMALL, LARGE)]

    # The cycle in which the reference leads by about 100 ps. Mismatch in the two input buffers
    # moves the buffered edges by up to about 7 ps from the source's steps, which lie 10 ps apart
    # here, so the nearest cycle within 10 ps is taken.
    index = int(np.argmin(np.abs(phase - LEADING)))
    if abs(phase[index] - LEADING) > LEADING_TOLERANCE:
        raise WaveformError("the sweep has no cycle with the reference leading by 90 to 110 ps")
    edge = ref[WARM_CYCLES + last[index]]
    window = (edge - PERIOD / 4, edge + 3 * PERIOD / 4)
    up_width = pump.pulse_width(table["time"], table["v(up)"], vdd / 2, True, *window)
    dn_width = pump.pulse_width(table["time"], table["v(dn)"], vdd / 2, False, *window)
    return offset, ratio, slopes, pump.up_is_wider(up_width, dn_width), up_width, dn_width


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    offset, ratio, slopes, leads, up_width, dn_width = phase_sweep(run, vdd)

    print(f"gain_ratio = {ratio:.4g}")
    print(f"up_leads = {leads}")
    print(f"offset_ps = {abs(offset) * 1e12:.4g}")
    # charge per unit phase error as a current, to set beside the pump bench's Icp at code 3
    print(f"pd_gain_near_ua = {slopes[0] * 1e6:.4g}")
    print(f"pd_gain_far_ua = {slopes[1] * 1e6:.4g}")
    print(f"up_width_ps = {up_width * 1e12:.4g}")
    print(f"dn_width_ps = {dn_width * 1e12:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, KeyError, ValueError) as error:
        print(f"pfd_post: {error}", file=sys.stderr)
        sys.exit(1)
