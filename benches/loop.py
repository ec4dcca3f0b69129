"""Tapro's closed loop at N = 12 on transistors, from presets that its own tuning sweep finds."""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tapro import lock, loopdeck, presets, tuning  # noqa: E402
from tapro.loopdeck import ENABLE_AT, INITIAL_LEAD, EDGE, PERIOD, SETTLE, TARGET_HZ  # noqa: E402
from tapro.waves import WaveformError, frequency  # noqa: E402

N = 12
SWEEP_FROM = 15e-9
SWEEP_STOP = 45e-9
PRE_ROLL = 10e-9
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TOP = ROOT / "spice/tapro_pll.spice"


class Setting:
    """What signoff hands the command for one corner."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.dvdd = float(os.environ.get("SIGNOFF_DVDD", self.vdd))
        except KeyError as missing:
            sys.exit(f"loop: {missing} is not set; run this through signoff")
        for path in (self.header, self.netlist, STDCELL, TOP):
            if not path.is_file():
                sys.exit(f"loop: {path} does not exist")
        self.models = [f".include {path}" for path in (self.header, self.netlist, STDCELL, TOP)]

    def run(self, name, title, band, trim, vctrl, stop, **options):
        text = loopdeck.deck(title, self.models, band, trim, vctrl, stop, **options)
        return loopdeck.simulate(self.folder / name, text, stop)


def ring_frequency(setting, band, vctrl):
    waves, _ = setting.run(f"sweep_b{band}_{vctrl:.3f}", "tuning point", band, 3, vctrl, SWEEP_STOP)
    rises = loopdeck.edges(waves, "v(clkout)", setting.vdd)
    return frequency(rises[rises > SWEEP_FROM])


def find_presets(setting):
    """Band at the mid tap nearest 600 MHz, trim from the 0.3 V and 0.9 V counts, and the lock voltage."""
    low, middle, high = setting.vdd / 4, setting.vdd / 2, 3 * setting.vdd / 4
    at_middle = {}
    while (band := tuning.next_band(at_middle, TARGET_HZ)) is not None:
        at_middle[band] = ring_frequency(setting, band, middle)
        print(f"sweep_f_mid_mhz_b{band} = {at_middle[band] / 1e6:.2f}")
    band = tuning.best_band(at_middle, TARGET_HZ)
    points = {middle: at_middle[band], low: ring_frequency(setting, band, low), high: ring_frequency(setting, band, high)}
    difference = presets.count_difference(points[low], points[high], N)
    trim = presets.trim_code(difference)

    # one more point at the first estimate refines the lock voltage
    volts = sorted(points)
    estimate = tuning.vctrl_for(volts, [points[v] for v in volts], TARGET_HZ)
    points[estimate] = ring_frequency(setting, band, estimate)
    volts = sorted(points)
    vctrl = tuning.vctrl_for(volts, [points[v] for v in volts], TARGET_HZ)
    print(f"preset_band = {band}")
    print(f"preset_trim = {trim}")
    print(f"preset_count_difference = {difference}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    return band, trim, vctrl


def whole_run_corners(arguments):
    """Corners that the configuration gives the whole transistor run, from --whole tt,ss,ff."""
    if len(arguments) != 2 or arguments[0] != "--whole":
        sys.exit("loop: usage: loop.py --whole CORNER[,CORNER...]")
    return arguments[1].split(",")


def main():
    setting = Setting()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in whole_run_corners(sys.argv[1:]):
        sys.exit(f"loop: the configuration gives corner {corner!r} the two-run pair, which this bench does not build")
    started = time.monotonic()
    band, trim, vctrl = find_presets(setting)

    # fb with the pump off, which the closed-loop run repeats until the step
    stop = ENABLE_AT + 2 * PERIOD
    waves, _ = setting.run("phase", "fb phase with the pump off and no reference", band, trim, vctrl, stop)
    step_edge = loopdeck.first_fb_edge(waves, setting.vdd) - INITIAL_LEAD

    # The reference runs from the start with the pump's reference branch up, so the detector is
    # in its running state at the step. pump_en rises a quarter period ahead of the step edge,
    # while the reference and fb are both low and neither pump switch is on.
    first_edge = step_edge - math.floor((step_edge - PRE_ROLL) / PERIOD) * PERIOD
    enable = step_edge - PERIOD / 4
    stop = step_edge + SETTLE
    waves, seconds = setting.run("loop", "closed loop at N = 12", band, trim, vctrl, stop, pump_enable_at=enable,
                                 reference_delay=first_edge - EDGE / 2, save=("i(vavdd)", "i(vdvdd)"))
    print(f"loop_run_minutes = {seconds / 60:.1f}")

    references, phases = loopdeck.phases(waves, setting.vdd, setting.dvdd, enable, stop)
    np.savetxt(setting.folder / "phases.txt", np.column_stack([references, phases]),
               header="reference_edge_s fb_minus_reference_s")
    locked = lock.locked_cycles(phases)
    print(f"locked_cycles = {locked}")
    print(f"initial_phase_ps = {phases[0] * 1e12:.1f}")
    if locked < 20:
        sys.exit("loop: the loop did not settle, so phase error, spur and power are not given")

    # figures over the settled tail
    print(f"settle_10ps_us = {lock.settling_time(references, phases) * 1e6:.3f}")
    print(f"phase_error_ps = {abs(lock.final_phase(phases)) * 1e12:.2f}")
    for name, value in loopdeck.settled_figures(waves, setting.vdd, stop).items():
        print(f"{name} = {value:.4f}")
    avdd = loopdeck.supply_power(waves, "i(vavdd)", setting.vdd)
    dvdd = loopdeck.supply_power(waves, "i(vdvdd)", setting.dvdd)
    print(f"power_avdd_mw = {avdd * 1e3:.3f}")
    print(f"power_dvdd_mw = {dvdd * 1e3:.3f}")
    print(f"power_mw = {(avdd + dvdd) * 1e3:.3f}")

    loads = presets.device_count(STDCELL.read_text(), "sg13g2_dfrbp_1") * 8
    pll = presets.device_count(setting.netlist.read_text() + TOP.read_text(), "tapro_pll")
    print(f"devices = {pll + loads}")
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, ValueError) as error:
        sys.exit(f"loop: {error}")
