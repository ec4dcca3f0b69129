"""Figures of the pump bench from the runs that benches/pump.sp wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tapro import pump  # noqa: E402
from tapro.waves import WaveformError, crossings, read_wrdata  # noqa: E402

PERIOD = 20e-9
QUIET = (4e-9, 9e-9)
WIDTHS = [10, 20, 40, 70, 100, 150, 200, 300, 400]
START_CYCLES = range(3, 10)
UP_FIRST, DN_FIRST = 10, 10 + 2 * len(WIDTHS)
CYCLES = DN_FIRST + 2 * len(WIDTHS)
FIT = (20e-12, 400e-12)
SETTLED_CYCLES, START_TOLERANCE = 3, 0.05
SUPPLIES = {1: 1.14, 2: 1.26}


def dc_point(run, name, vctrl=0.6):
    table = read_wrdata(run / name)
    return float(np.interp(vctrl, table["time"], table[list(table)[1]]))


def currents(run):
    icp = [0.5 * (dc_point(run, f"icp_up{code}.txt") + dc_point(run, f"icp_dn{code}.txt")) for code in range(8)]
    worst = 0.0
    for code in range(8):
        up, dn = read_wrdata(run / f"match_up{code}.txt"), read_wrdata(run / f"match_dn{code}.txt")
        if up["time"].size != dn["time"].size or np.any(up["time"] != dn["time"]):
            raise WaveformError(f"the up and dn sweeps of code {code} differ in their points")
        if not (up["time"][0] <= 0.25 + 1e-9 and up["time"][-1] >= 0.95 - 1e-9):
            raise WaveformError(f"the sweeps of code {code} do not span 0.25 to 0.95 V")
        worst = max(worst, pump.worst_mismatch(up["time"], up[list(up)[1]], dn[list(dn)[1]]))
    return icp, worst


def open_currents(run):
    """Worst open-switch figures over every code and both supply ends, with where each occurs."""
    worst_bleed, worst_leak = (-1.0, None), (-1.0, None)
    for code in range(8):
        for level, supply in SUPPLIES.items():
            for state in ("on", "off"):
                table = read_wrdata(run / f"open_{state}{code}_{level}.txt", ["i(vdcctrl)", "i(vdczero)"])
                into_filter = table["i(vdcctrl)"] + table["i(vdczero)"]
                if state == "on":
                    error, vctrl = pump.open_bleed_error(table["time"], into_filter)
                    if error > worst_bleed[0]:
                        worst_bleed = (error, (code, supply, vctrl))
                else:
                    leak, vctrl = pump.off_leak(table["time"], into_filter)
                    if leak > worst_leak[0]:
                        worst_leak = (leak, (code, supply, vctrl))
    return worst_bleed, worst_leak


def pulses(run, vdd):
    table = read_wrdata(run / "pulses.txt", ["v(ref)", "v(up)", "v(dn)", "v(pumpen)", "i(vmeter)"])
    time, current = table["time"], table["i(vmeter)"]
    ref = crossings(time, table["v(ref)"], vdd / 2, "rise", 0.1 * vdd)
    if ref.size < CYCLES:
        raise WaveformError(f"the pulse run holds {ref.size} reference edges, {CYCLES} are needed")
    enable = crossings(time, table["v(pumpen)"], vdd / 2, "rise")
    if enable.size != 1:
        raise WaveformError(f"pump_en rises {enable.size} times, once is expected")

    def cycle(index, side):
        edge = ref[index]
        window = (edge - PERIOD / 4, edge + 3 * PERIOD / 4)
        width = pump.pulse_width(time, table[f"v({side})"], vdd / 2, side == "up", *window)
        return width, pump.pulse_charge(time, current, edge, PERIOD, *QUIET)

    after = [k for k in START_CYCLES if ref[k] > enable[0]]
    start = pump.start_time(enable[0], ref[after], [cycle(k, "up")[1] for k in after], SETTLED_CYCLES,
                            START_TOLERANCE)
    # the second cycle of each pair, so the detector and pump come from a cycle of the same width
    up = [cycle(UP_FIRST + 2 * i + 1, "up") for i in range(len(WIDTHS))]
    dn = [cycle(DN_FIRST + 2 * i + 1, "dn") for i in range(len(WIDTHS))]
    return start, np.array(up), np.array(dn)


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    icp, mismatch = currents(run)
    bleed = dc_point(run, "bleed.txt")
    assist_up, assist_dn = dc_point(run, "assist_up.txt"), dc_point(run, "assist_dn.txt")
    (bleed_error, bleed_where), (leak, leak_where) = open_currents(run)
    start, up, dn = pulses(run, vdd)
    # DN pulses take charge away, so their fit is made on the charge taken
    slope_up, q0_up = pump.transfer_fit(up[:, 0], up[:, 1], *FIT)
    slope_dn, q0_dn = pump.transfer_fit(dn[:, 0], -dn[:, 1], *FIT)

    for code, current in enumerate(icp):
        print(f"icp_ua_t{code} = {current * 1e6:.4g}")
    print(f"slope_up = {slope_up / icp[3]:.4g}")
    print(f"slope_dn = {slope_dn / icp[3]:.4g}")
    print(f"q0_up_fc = {q0_up * 1e15:.4g}")
    print(f"q0_dn_fc = {q0_dn * 1e15:.4g}")
    print(f"match_pct = {mismatch:.4g}")
    print(f"start_ns = {start * 1e9:.4g}")
    print(f"bleed_na = {bleed * 1e9:.4g}")
    print(f"icp_over_bleed = {icp[3] / bleed:.4g}")
    print(f"assist_up_ua = {assist_up * 1e6:.4g}")
    print(f"assist_dn_ua = {assist_dn * 1e6:.4g}")
    print(f"open_bleed_error_pct = {bleed_error:.4g}")
    print(f"open_bleed_worst_code = {bleed_where[0]}")
    print(f"open_bleed_worst_avdd_v = {bleed_where[1]:.4g}")
    print(f"open_bleed_worst_vctrl_v = {bleed_where[2]:.4g}")
    print(f"off_leak_na = {leak * 1e9:.4g}")
    print(f"off_leak_worst_code = {leak_where[0]}")
    print(f"off_leak_worst_avdd_v = {leak_where[1]:.4g}")
    print(f"off_leak_worst_vctrl_v = {leak_where[2]:.4g}")
    for nominal, (width, charge) in zip(WIDTHS, up):
        print(f"up_width_ps_{nominal} = {width * 1e12:.4g}")
        print(f"up_charge_fc_{nominal} = {charge * 1e15:.4g}")
    for nominal, (width, charge) in zip(WIDTHS, dn):
        print(f"dn_width_ps_{nominal} = {width * 1e12:.4g}")
        print(f"dn_charge_fc_{nominal} = {charge * 1e15:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, KeyError, ValueError) as error:
        print(f"pump_post: {error}", file=sys.stderr)
        sys.exit(1)
