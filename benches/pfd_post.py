"""Figures of the pfd bench from the waveforms and sweeps that benches/pfd.sp wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tapro import pump  # noqa: E402
from tapro.waves import WaveformError, crossings, read_wrdata  # noqa: E402

PERIOD = 20e-9
WARM_CYCLES = 2
FAST_CYCLES, SLOW_CYCLES = 20, 24
SMALL, LARGE, LEADING = 10e-12, 200e-12, 100e-12


def edges(table, name, vdd):
    return crossings(table["time"], table[name], vdd / 2, "rise", 0.1 * vdd)


def phase_sweep(run, vdd):
    table = read_wrdata(run / "sweep.txt", ["v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vhold)"])
    ref, fb = edges(table, "v(ref)", vdd), edges(table, "v(fb)", vdd)
    phase, charge = pump.cycle_charges(table["time"], table["i(vhold)"], ref, fb, PERIOD, WARM_CYCLES)
    offset = pump.zero_crossing(phase, charge)
    ratio = pump.gain_ratio(phase, charge, offset, SMALL, LARGE)
    slopes = [(pump.charge_at(phase, charge, offset + span) - pump.charge_at(phase, charge, offset - span)) / (2 * span)
              for span in (SMALL, LARGE)]

    # the cycle in which the reference leads by 100 ps
    index = int(np.argmin(np.abs(phase - LEADING)))
    if abs(phase[index] - LEADING) > 5e-12:
        raise WaveformError("the sweep has no cycle with the reference leading by 100 ps")
    edge = ref[WARM_CYCLES + index]
    window = (edge - PERIOD / 4, edge + 3 * PERIOD / 4)
    up_width = pump.pulse_width(table["time"], table["v(up)"], vdd / 2, True, *window)
    dn_width = pump.pulse_width(table["time"], table["v(dn)"], vdd / 2, False, *window)
    return offset, ratio, slopes, pump.up_is_wider(up_width, dn_width), up_width, dn_width


def trim_sweep(run):
    currents, worst = [], 0.0
    for code in range(8):
        up = read_wrdata(run / f"pump_up{code}.txt")
        dn = read_wrdata(run / f"pump_dn{code}.txt")
        vctrl, i_up, i_dn = up["time"], up[list(up)[1]], dn[list(dn)[1]]
        if vctrl.size != dn["time"].size or np.any(vctrl != dn["time"]):
            raise WaveformError(f"the up and dn sweeps of code {code} differ in their points")
        if not (vctrl[0] <= 0.25 + 1e-9 and vctrl[-1] >= 0.95 - 1e-9):
            raise WaveformError(f"the sweeps of code {code} do not span 0.25 to 0.95 V")
        if np.any(i_up <= 0) or np.any(i_dn <= 0):
            raise WaveformError(f"a pump current of code {code} is not positive")
        mean = 0.5 * (i_up + i_dn)
        worst = max(worst, float(np.max(np.abs(i_up - i_dn) / mean)))
        currents.append(float(np.interp(0.6, vctrl, mean)))
    return currents, 100 * worst


def frequency_run(run, name, cycles, vdd):
    table = read_wrdata(run / name, ["v(ref)", "i(vhold)"])
    ref = edges(table, "v(ref)", vdd)
    if ref.size < WARM_CYCLES + cycles + 1:
        raise WaveformError(f"{name} holds {ref.size} reference edges, {WARM_CYCLES + cycles + 1} are needed")
    start = ref[WARM_CYCLES] - PERIOD / 4
    return pump.net_charge(table["time"], table["i(vhold)"], start, start + cycles * PERIOD) / cycles


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    offset, ratio, slopes, leads, up_width, dn_width = phase_sweep(run, vdd)
    currents, mismatch = trim_sweep(run)
    charge = {}
    for divide in (8, 10, 12):
        charge[divide] = (frequency_run(run, f"fd_fast_n{divide}.txt", FAST_CYCLES, vdd),
                          frequency_run(run, f"fd_slow_n{divide}.txt", SLOW_CYCLES, vdd))

    print(f"gain_ratio = {ratio:.4g}")
    print(f"up_leads = {leads}")
    print(f"offset_ps = {abs(offset) * 1e12:.4g}")
    # charge per unit phase error, as a current, beside the pump's own current at code 3
    print(f"pd_gain_near_ua = {slopes[0] * 1e6:.4g}")
    print(f"pd_gain_far_ua = {slopes[1] * 1e6:.4g}")
    print(f"up_width_ps = {up_width * 1e12:.4g}")
    print(f"dn_width_ps = {dn_width * 1e12:.4g}")
    for code, current in enumerate(currents):
        print(f"icp_ua_t{code} = {current * 1e6:.4g}")
    print(f"mismatch_pct = {mismatch:.4g}")

    # fb has div456's duty cycle in each case, 50% at N = 8, 60% at N = 10 and 66.7% at N = 12
    for divide in (8, 10, 12):
        print(f"fd_sign_n{divide} = {pump.frequency_detector_sign(*charge[divide])}")
    print(f"fd_charge_fast_pc = {charge[12][0] * 1e12:.4g}")
    print(f"fd_charge_slow_pc = {charge[12][1] * 1e12:.4g}")
    for divide in (8, 10):
        print(f"fd_charge_fast_n{divide}_pc = {charge[divide][0] * 1e12:.4g}")
        print(f"fd_charge_slow_n{divide}_pc = {charge[divide][1] * 1e12:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, KeyError, ValueError) as error:
        print(f"pfd_post: {error}", file=sys.stderr)
        sys.exit(1)
