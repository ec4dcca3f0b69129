"""Tapro's closed loop at N = 12 on transistors, from presets that its own tuning sweep finds."""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as model_bench  # noqa: E402
from tapro import lock, loopdeck, model_parameters, model_runs, presets, tuning  # noqa: E402
from tapro.model_runs import ModelError  # noqa: E402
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


def find_presets(setting, values):
    """Band at the mid tap nearest 600 MHz and trim from the 0.3 V and 0.9 V counts, as the
    calibration finds them on the measured band curves, then the lock voltage refined on the
    whole loop's own oscillator with its real load."""
    low, middle, high = setting.vdd / 4, setting.vdd / 2, 3 * setting.vdd / 4
    at_middle = {band: model_parameters.band_hz(values, band, middle) for band in range(model_parameters.BANDS)}
    band = tuning.best_band(at_middle, TARGET_HZ)
    difference = presets.count_difference(model_parameters.band_hz(values, band, low),
                                          model_parameters.band_hz(values, band, high), N)
    trim = presets.trim_code(difference)

    # One run of the whole loop at the curve's estimate, corrected by the curve's local slope
    estimate = model_bench.lock_voltage(values, band, N)
    measured = ring_frequency(setting, band, estimate)
    vctrl = estimate + (TARGET_HZ - measured) / model_bench.local_kvco(values, band, estimate)
    print(f"preset_band = {band}")
    print(f"preset_trim = {trim}")
    print(f"preset_count_difference = {difference}")
    print(f"preset_estimate_mhz = {measured / 1e6:.3f}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    return band, trim, vctrl, estimate


def configured_corners(arguments):
    """Corners given the whole transistor run (--whole) and those where it is compared with the model (--compare)."""
    options = dict(zip(arguments[::2], arguments[1::2]))
    if len(arguments) != 4 or set(options) != {"--whole", "--compare"}:
        sys.exit("loop: usage: loop.py --whole CORNER[,CORNER...] --compare CORNER[,CORNER...]")
    return options["--whole"].split(","), options["--compare"].split(",")


def main():
    setting = Setting()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    whole, compare = configured_corners(sys.argv[1:])
    if corner not in whole:
        sys.exit(f"loop: the configuration gives corner {corner!r} the two-run pair, which this bench does not build")
    started = time.monotonic()

    # Every block is measured for the model only where the run is compared with it; elsewhere
    # the band curves alone give the presets.
    if corner in compare:
        values, _, _ = model_bench.measure_blocks(model_bench.Setting())
        parameters = setting.folder / "model_parameters.txt"
        model_parameters.write(parameters, values)
    else:
        values = model_bench.measure_oscillator(model_bench.Setting())
    band, trim, vctrl, model_vctrl = find_presets(setting, values)

    # fb with the pump off, which the closed-loop run repeats until the step
    stop = ENABLE_AT + 2 * PERIOD
    waves, _ = setting.run("phase", "fb phase with the pump off and no reference", band, trim, vctrl, stop)
    step_edge = loopdeck.first_fb_edge(waves, setting.vdd) - INITIAL_LEAD

    # The reference runs from the start with the pump's reference branch up, so the detector is
    # in its running state at the step. pump_en rises a quarter period ahead of the step edge,
    # while the reference and fb are both low and neither pump switch is on.
    first_edge = step_edge - math.floor((step_edge - PRE_ROLL) / PERIOD) * PERIOD
    enable = step_edge - PERIOD / 4
    stop = step_edge + SETTLE[corner]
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

    # The model starts from its own lock voltage on the measured curve, as the transistors
    # start from theirs, so both see the same phase step and no frequency step.
    if corner in compare:
        _, model_phases = model_runs.step_response(parameters, N, band, trim, model_vctrl, INITIAL_LEAD,
                                                   setting.folder / "model_step", settle=SETTLE[corner])
        np.savetxt(setting.folder / "model_phases.txt", model_phases, header="model fb_minus_reference_s")
        print(f"model_phase_error_ps = {lock.final_phase(model_phases) * 1e12:.2f}")
        print(f"agreement_pct = {lock.response_gap(phases, model_phases, INITIAL_LEAD):.2f}")

    loads = presets.device_count(STDCELL.read_text(), "sg13g2_dfrbp_1") * 8
    pll = presets.device_count(setting.netlist.read_text() + TOP.read_text(), "tapro_pll")
    print(f"devices = {pll + loads}")
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, ValueError, ModelError) as error:
        sys.exit(f"loop: {error}")
