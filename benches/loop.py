"""Tapro's closed loop at N = 12, from presets that its own tuning sweep finds, as one whole
transistor run or as the specification's two-run pair."""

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
# the three tuning points of the settling run's oscillator, about the table's lock voltage
FIT_SPAN = 0.06
# the transistor check: reference cycles, and the extra lag of fb over the settled phase at its start
CHECK_CYCLES = 10
CHECK_STEP = 100e-12
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TOP = ROOT / "spice/tapro_pll.spice"
SETTLING_TOP = ROOT / "benches/loop_settling.spice"
CLOCK_PIN = ROOT / "benches/flop_clock_pin.spice"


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
        files = (self.header, self.netlist, STDCELL, CLOCK_PIN, TOP, SETTLING_TOP)
        for path in files:
            if not path.is_file():
                sys.exit(f"loop: {path} does not exist")
        self.models = [f".include {path}" for path in files]

    def run(self, name, title, band, trim, vctrl, stop, **options):
        text = loopdeck.deck(title, self.models, band, trim, vctrl, stop, **options)
        probes = loopdeck.probe_names(options.get("oscillator") is not None, options.get("save", ()))
        return loopdeck.simulate(self.folder / name, text, stop, probes=probes)


def ring_frequency(setting, band, vctrl):
    waves, _ = setting.run(f"sweep_b{band}_{vctrl:.3f}", "tuning point", band, 3, vctrl, SWEEP_STOP)
    rises = loopdeck.edges(waves, "v(clkout)", setting.vdd)
    return frequency(rises[rises > SWEEP_FROM])


def table_presets(values):
    """Band at the mid tap nearest 600 MHz and trim from the 0.3 V and 0.9 V counts, as the
    calibration finds them on the measured band curves, and the lock voltage on that curve."""
    vdd = values["avdd_v"]
    low, middle, high = vdd / 4, vdd / 2, 3 * vdd / 4
    at_middle = {band: model_parameters.band_hz(values, band, middle) for band in range(model_parameters.BANDS)}
    band = tuning.best_band(at_middle, TARGET_HZ)
    difference = presets.count_difference(model_parameters.band_hz(values, band, low),
                                          model_parameters.band_hz(values, band, high), N)
    return band, presets.trim_code(difference), difference, model_bench.lock_voltage(values, band, N)


def print_presets(band, trim, difference, measured, vctrl):
    print(f"preset_band = {band}")
    print(f"preset_trim = {trim}")
    print(f"preset_count_difference = {difference}")
    print(f"preset_estimate_mhz = {measured / 1e6:.3f}")
    print(f"preset_vctrl_v = {vctrl:.4f}")


def find_presets(setting, values):
    """Table presets, with the lock voltage refined on the whole loop's own oscillator with its
    real load by one run at the curve's estimate and the curve's local slope."""
    band, trim, difference, estimate = table_presets(values)
    measured = ring_frequency(setting, band, estimate)
    vctrl = estimate + (TARGET_HZ - measured) / model_bench.local_kvco(values, band, estimate)
    print_presets(band, trim, difference, measured, vctrl)
    return band, trim, vctrl, estimate


def fit_oscillator(setting, values):
    """Table presets, and the parabola through three runs of the whole loop's own oscillator
    about the curve's estimate, which the settling run's oscillator follows. At N = 12 the
    divide-by-6 is a Johnson counter, so fb is high for half of each cycle."""
    band, trim, difference, estimate = table_presets(values)
    points = [estimate - FIT_SPAN, estimate, estimate + FIT_SPAN]
    measured = [ring_frequency(setting, band, vctrl) for vctrl in points]
    fit = tuning.local_fit(points, measured, estimate)
    vctrl = tuning.fit_vctrl(fit, estimate, TARGET_HZ)
    if abs(vctrl - estimate) > FIT_SPAN:
        raise ValueError(f"the lock voltage {vctrl:.4f} V lies outside the fitted points about {estimate:.4f} V")
    print_presets(band, trim, difference, measured[1], vctrl)
    for name, value in zip(("low", "centre", "high"), measured):
        print(f"fit_{name}_mhz = {value / 1e6:.3f}")
    print(f"fit_gain_mhz_per_v = {fit[1] / 1e6:.1f}")
    oscillator = {"n": N, "fref": presets.REFERENCE_HZ, "centre": estimate, "fcentre": fit[0],
                  "gain": fit[1], "curvature": fit[2], "duty": 0.5}
    return band, trim, vctrl, estimate, oscillator


def configured_corners(arguments):
    """Corners given the two-run pair (--pair) and those where the loop is compared with the model (--compare).

    Every other corner gets the whole transistor run. An empty list is written as none.
    """
    options = dict(zip(arguments[::2], arguments[1::2]))
    if len(arguments) != 4 or set(options) != {"--pair", "--compare"}:
        sys.exit("loop: usage: loop.py --pair none|CORNER[,CORNER...] --compare none|CORNER[,CORNER...]")
    return [[] if options[key] == "none" else options[key].split(",") for key in ("--pair", "--compare")]


def step_run(setting, name, title, band, trim, vctrl, lag, settle, zero=None, oscillator=None, save=()):
    """fb's phase with the pump off, then the closed loop from a reference edge that fb lags by
    `lag`, run for `settle` after that edge. The waves, the seconds of the closed-loop run, the
    reference edges after the pump enable and fb minus reference at each."""
    options = {"zero": zero, "oscillator": oscillator}
    stop = ENABLE_AT + 2 * PERIOD
    waves, _ = setting.run(f"{name}_phase", "fb phase with the pump off and no reference", band, trim, vctrl, stop,
                           **options)
    step_edge = loopdeck.first_fb_edge(waves, setting.vdd) - lag

    # The reference runs from the start with the pump's reference branch up, so the detector is
    # in its running state at the step. pump_en rises a quarter period ahead of the step edge,
    # while the reference and fb are both low and neither pump switch is on.
    first_edge = step_edge - math.floor((step_edge - PRE_ROLL) / PERIOD) * PERIOD
    enable = step_edge - PERIOD / 4
    stop = step_edge + settle
    waves, seconds = setting.run(name, title, band, trim, vctrl, stop, pump_enable_at=enable,
                                 reference_delay=first_edge - EDGE / 2, save=save, **options)
    references, phases = loopdeck.phases(waves, setting.vdd, setting.dvdd, enable, stop)
    np.savetxt(setting.folder / f"{name}_phases.txt", np.column_stack([references, phases]),
               header="reference_edge_s fb_minus_reference_s")
    return waves, seconds, references, phases


def settled(references, phases):
    """Print the lock figures of a settling run; False where it did not settle."""
    locked = lock.locked_cycles(phases)
    print(f"locked_cycles = {locked}")
    print(f"initial_phase_ps = {phases[0] * 1e12:.1f}")
    if locked < 20:
        return False
    print(f"settle_10ps_us = {lock.settling_time(references, phases) * 1e6:.3f}")
    print(f"phase_error_ps = {abs(lock.final_phase(phases)) * 1e12:.2f}")
    return True


def print_power(waves, setting, window):
    avdd = loopdeck.supply_power(waves, "i(vavdd)", setting.vdd, window)
    dvdd = loopdeck.supply_power(waves, "i(vdvdd)", setting.dvdd, window)
    print(f"power_avdd_mw = {avdd * 1e3:.3f}")
    print(f"power_dvdd_mw = {dvdd * 1e3:.3f}")
    print(f"power_mw = {(avdd + dvdd) * 1e3:.3f}")


def whole_run(setting, corner, values):
    """Every block on transistors from the presets to 50 settled cycles."""
    band, trim, vctrl, model_vctrl = find_presets(setting, values)
    waves, seconds, references, phases = step_run(
        setting, "loop", "closed loop at N = 12", band, trim, vctrl, INITIAL_LEAD, SETTLE[corner],
        save=("i(vavdd)", "i(vdvdd)"))
    print(f"loop_run_minutes = {seconds / 60:.1f}")
    if not settled(references, phases):
        sys.exit("loop: the loop did not settle, so phase error, spur and power are not given")
    for name, value in loopdeck.settled_figures(waves, setting.vdd, waves["time"][-1]).items():
        print(f"{name} = {value:.4f}")
    print_power(waves, setting, 20 * PERIOD)
    return band, trim, model_vctrl, phases


def pair_run(setting, corner, values):
    """The settling run with the oscillator and dividers behavioural, fitted at this corner,
    then ten reference cycles on transistors alone from its settled state."""
    band, trim, vctrl, model_vctrl, oscillator = fit_oscillator(setting, values)

    # settling run
    waves, seconds, references, phases = step_run(
        setting, "settling", "closed loop at N = 12, oscillator and dividers behavioural", band, trim, vctrl,
        INITIAL_LEAD, SETTLE[corner], oscillator=oscillator, save=("v(xpll.zero)",))
    print(f"settling_run_minutes = {seconds / 60:.1f}")
    reach = np.abs(waves["v(xpll.vctrl)"] - oscillator["centre"]).max()
    if reach > FIT_SPAN:
        sys.exit(f"loop: vctrl went {reach * 1e3:.0f} mV from the fit's centre, past its outer points")
    if not settled(references, phases):
        sys.exit("loop: the settling run did not settle, so phase error, spur and the check run are not given")
    outputs = loopdeck.slip_edges(waves, N)
    for name, value in loopdeck.settled_figures(waves, setting.vdd, waves["time"][-1], outputs=outputs).items():
        print(f"{name} = {value:.4f}")

    # check run, from the settled vctrl and zero with fb lagging CHECK_STEP more than it settled
    tail = waves["time"] > waves["time"][-1] - 20 * PERIOD
    start_vctrl = float(np.mean(waves["v(xpll.vctrl)"][tail]))
    start_zero = float(np.mean(waves["v(xpll.zero)"][tail]))
    lag = lock.final_phase(phases) + CHECK_STEP
    check, seconds, references, check_phases = step_run(
        setting, "check", "ten reference cycles at N = 12 on transistors, from lock", band, trim, start_vctrl,
        lag, CHECK_CYCLES * PERIOD, zero=start_zero, save=("i(vavdd)", "i(vdvdd)"))
    print(f"check_run_minutes = {seconds / 60:.1f}")
    if check_phases.size != CHECK_CYCLES or np.any(np.isnan(check_phases)):
        sys.exit(f"loop: the check run has {np.count_nonzero(~np.isnan(check_phases))} fb edges near the "
                 f"reference in {check_phases.size} cycles, not {CHECK_CYCLES}")
    print(f"check_initial_phase_ps = {check_phases[0] * 1e12:.1f}")
    print(f"check_final_phase_ps = {check_phases[-1] * 1e12:.1f}")
    print(f"check_correction_ps = {(check_phases[0] - check_phases[-1]) * 1e12:.1f}")
    fb_edges = references + check_phases
    for count in loopdeck.fb_counts(loopdeck.edges(check, "v(clkout)", setting.vdd), fb_edges):
        print(f"fb_count = {count}")
    print_power(check, setting, 5 * PERIOD)
    return band, trim, model_vctrl, phases


def main():
    setting = Setting()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    pair, compare = configured_corners(sys.argv[1:])
    started = time.monotonic()

    # Every block is measured for the model only where the run is compared with it; elsewhere
    # the band curves alone give the presets.
    if corner in compare:
        values, _, _ = model_bench.measure_blocks(model_bench.Setting())
        parameters = setting.folder / "model_parameters.txt"
        model_parameters.write(parameters, values)
    else:
        values = model_bench.measure_oscillator(model_bench.Setting())
    if corner in pair:
        band, trim, model_vctrl, phases = pair_run(setting, corner, values)
    else:
        band, trim, model_vctrl, phases = whole_run(setting, corner, values)

    # The model starts from its own lock voltage on the measured curve, as the loop starts
    # from its own, so both see the same phase step and no frequency step.
    if corner in compare:
        _, model_phases = model_runs.step_response(parameters, N, band, trim, model_vctrl, INITIAL_LEAD,
                                                   setting.folder / "model_step", settle=SETTLE[corner])
        np.savetxt(setting.folder / "model_phases.txt", model_phases, header="model fb_minus_reference_s")
        print(f"model_phase_error_ps = {lock.final_phase(model_phases) * 1e12:.2f}")
        print(f"agreement_pct = {lock.response_gap(phases, model_phases, INITIAL_LEAD):.2f}")

    loads = presets.device_count(CLOCK_PIN.read_text(), "flop_clock_pin") * 8
    pll = presets.device_count(setting.netlist.read_text() + TOP.read_text(), "tapro_pll")
    print(f"devices = {pll + loads}")
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, ValueError, ModelError) as error:
        sys.exit(f"loop: {error}")
