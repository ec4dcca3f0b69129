"""Tapro's closed loop at N = 12, from presets that its own tuning sweep finds, as one whole
transistor run or as the specification's two-run pair."""

import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as model_bench  # noqa: E402
from tapro import blocks, lock, loopdeck, model_parameters, model_runs, presets, tuning  # noqa: E402
from tapro.model_runs import ModelError  # noqa: E402
from tapro.loopdeck import ENABLE_AT, INITIAL_LEAD, EDGE, PERIOD, SETTLE, TARGET_HZ  # noqa: E402
from tapro.waves import WaveformError, frequency, read_wrdata  # noqa: E402

N = 12
SWEEP_FROM = 15e-9
SWEEP_STOP = 30e-9
PRE_ROLL = 10e-9
# the three tuning points of the settling run's oscillator, about the table's lock voltage
FIT_SPAN = 0.06
# The transistor check: reference cycles before the flat ones, the flat cycles before each
# step, the cycles after it and the step of fb minus the reference
CHECK_SETTLE = 2
CHECK_FLAT = 6
CHECK_CYCLES = 10
CHECK_STEP = 100e-12
# The transistor runs end this long after the last reference edge that a figure reads. fb's
# edge lies within a ns of it, and clkout's next rising edge within a ring period after that.
CHECK_TAIL = 5e-9
# the second trial phase of the search for the transistor loop's static phase
STATIC_TRIAL = 15e-12
# the ring's frequency at the check's start, with the pump off
OFFSET_FROM, OFFSET_STOP = 15e-9, 65e-9
# the lag run's step of vctrl
LAG_VOLTS = 0.02
# The model's pre-roll before each step, long enough for its flat phase from the transistor
# check's start state.
MODEL_FLAT_CYCLES = 150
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


def ring_frequency(setting, band, vctrl, name=None, start=SWEEP_FROM, stop=SWEEP_STOP):
    name = name or f"sweep_b{band}_{vctrl:.3f}"
    waves, _ = setting.run(name, "tuning point", band, 3, vctrl, stop)
    rises = loopdeck.edges(waves, "v(clkout)", setting.vdd)
    return frequency(rises[rises > start])


def measure_bands(block_setting):
    """The band at the mid tap nearest 600 MHz, as the calibration finds it, and that band's
    curve, the ring's start and the output delay, from two runs one after the other.

    The first run holds each band at AVDD/2 for one plateau. The second is the model bench's
    oscillator deck of the chosen band's half, at its time step, stopped at the end of that
    band. A plateau's frequency moves by some 0.5 MHz with the ring's phase as the plateau
    starts, so only the model bench's whole run up to the band gives its curve to the last
    digit, and with it the model bench's trim and lock voltage.
    """
    vdd, dvdd, folder = block_setting.vdd, block_setting.dvdd, block_setting.folder
    bands = range(model_parameters.BANDS)
    text, plateaus = blocks.plateau_deck(block_setting.models, block_setting.top, vdd, [(band, 0.5) for band in bands],
                                         loopdeck.band_step(bands))
    waves = read_wrdata(model_bench.spice(folder / "bands", text) / "oscillator.txt", ["v(ph4)"])
    at_middle = {band: hz for (band, _), hz in blocks.band_frequencies(waves, plateaus, vdd).items()}
    band = tuning.best_band(at_middle, TARGET_HZ)

    text, plateaus = blocks.plateau_deck(block_setting.models, block_setting.top, vdd,
                                         loopdeck.model_band_points(band), loopdeck.band_step([band]))
    waves = read_wrdata(model_bench.spice(folder / "band_curve", text) / "oscillator.txt",
                        ["v(ph4)", "v(clkout)", "v(en)"])
    values = {"avdd_v": vdd, "ring_start_s": blocks.ring_start(waves, vdd, dvdd),
              "clkout_delay_s": blocks.output_delay(waves, vdd)}
    values.update(loopdeck.band_curve(blocks.band_frequencies(waves, plateaus, vdd), band, vdd))
    return band, values


def table_presets(values, band):
    """Trim from the 0.3 V and 0.9 V counts, as the calibration finds it on the band's measured
    curve, and the lock voltage on that curve."""
    vdd = values["avdd_v"]
    difference = presets.count_difference(model_parameters.band_hz(values, band, vdd / 4),
                                          model_parameters.band_hz(values, band, 3 * vdd / 4), N)
    return presets.trim_code(difference), difference, model_bench.lock_voltage(values, band, N)


def print_presets(band, trim, difference, measured, vctrl):
    print(f"preset_band = {band}")
    print(f"preset_trim = {trim}")
    print(f"preset_count_difference = {difference}")
    print(f"preset_estimate_mhz = {measured / 1e6:.3f}")
    print(f"preset_vctrl_v = {vctrl:.4f}")


def find_presets(setting, values, band):
    """Table presets, with the lock voltage refined on the whole loop's own oscillator with its
    real load by one run at the curve's estimate and the curve's local slope."""
    trim, difference, estimate = table_presets(values, band)
    measured = ring_frequency(setting, band, estimate)
    vctrl = estimate + (TARGET_HZ - measured) / model_bench.local_kvco(values, band, estimate)
    print_presets(band, trim, difference, measured, vctrl)
    return band, trim, vctrl, estimate


def fit_oscillator(setting, values, band):
    """Table presets, and the parabola through three runs of the whole loop's own oscillator
    about the curve's estimate, which the settling run's oscillator follows. At N = 12 the
    divide-by-6 is a Johnson counter, so fb is high for half of each cycle."""
    trim, difference, estimate = table_presets(values, band)
    points = [estimate - FIT_SPAN, estimate, estimate + FIT_SPAN]
    measured = [ring_frequency(setting, band, vctrl) for vctrl in points]
    lag = measure_lag(setting, band, estimate)
    fit = tuning.local_fit(points, measured, estimate)
    vctrl = tuning.fit_vctrl(fit, estimate, TARGET_HZ)
    if abs(vctrl - estimate) > FIT_SPAN:
        raise ValueError(f"the lock voltage {vctrl:.4f} V lies outside the fitted points about {estimate:.4f} V")
    print_presets(band, trim, difference, measured[1], vctrl)
    for name, value in zip(("low", "centre", "high"), measured):
        print(f"fit_{name}_mhz = {value / 1e6:.3f}")
    print(f"fit_gain_mhz_per_v = {fit[1] / 1e6:.1f}")
    oscillator = {"n": N, "fref": presets.REFERENCE_HZ, "centre": estimate, "fcentre": fit[0],
                  "gain": fit[1], "curvature": fit[2], "duty": 0.5, "lag": lag}
    return band, trim, vctrl, estimate, oscillator


def measure_lag(setting, band, vctrl):
    """The transistor ring's lag from vctrl to its frequency, from a step of LAG_VOLTS up and back."""
    schedule = loopdeck.LagSchedule()
    text = loopdeck.lag_deck(setting.models, TOP.read_text(), band, vctrl, LAG_VOLTS, schedule)
    folder = setting.folder / "lag"
    waves, seconds = loopdeck.simulate(folder, text, schedule.stop, probes=("v(ph4)",), wave_name="lag.txt")
    rises = loopdeck.edges(waves, "v(ph4)", setting.vdd)
    lags = []
    for step, (before, after) in zip(schedule.steps, schedule.windows):
        lag, first, second = tuning.tuning_lag(rises, step, before, after)
        lags.append(lag)
        print(f"tuning_lag_ps = {lag * 1e12:.1f}")
    print(f"tuning_pole_mhz = {tuning.tuning_pole(lags) / 1e6:.1f}")
    print(f"tuning_gain_mhz_per_v = {(second - first) / -LAG_VOLTS / 1e6:.1f}")
    print(f"lag_run_minutes = {seconds / 60:.2f}")
    return float(np.mean(lags))


def configured_corners(arguments):
    """Corners given the two-run pair (--pair) and those where the loop is compared with the model (--compare).

    Every other corner gets the whole transistor run. An empty list is written as none. The model
    is compared with the check's steps, so a compared corner must have the pair.
    """
    options = dict(zip(arguments[::2], arguments[1::2]))
    if len(arguments) != 4 or set(options) != {"--pair", "--compare"}:
        sys.exit("loop: usage: loop.py --pair none|CORNER[,CORNER...] --compare none|CORNER[,CORNER...]")
    pair, compare = [[] if options[key] == "none" else options[key].split(",") for key in ("--pair", "--compare")]
    if not set(compare) <= set(pair):
        sys.exit("loop: a corner compared with the model must have the two-run pair")
    return pair, compare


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


def print_power(waves, setting, window, end=None):
    avdd = loopdeck.supply_power(waves, "i(vavdd)", setting.vdd, window, end)
    dvdd = loopdeck.supply_power(waves, "i(vdvdd)", setting.dvdd, window, end)
    print(f"power_avdd_mw = {avdd * 1e3:.3f}")
    print(f"power_dvdd_mw = {dvdd * 1e3:.3f}")
    print(f"power_mw = {(avdd + dvdd) * 1e3:.3f}")


def whole_run(setting, corner, values, band):
    """Every block on transistors from the presets to 50 settled cycles."""
    band, trim, vctrl, model_vctrl = find_presets(setting, values, band)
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


def check_run(setting, name, title, band, trim, vctrl, aligned, sign, after=CHECK_CYCLES):
    """The whole loop on transistors from vctrl with the pump on from the start, the reference's
    edges a period apart from `aligned` on, and fb minus the reference stepped by sign x CHECK_STEP
    after the flat cycles. With `after` = 0 the run ends at the step."""
    step_index = CHECK_SETTLE + CHECK_FLAT
    cycles = step_index + after
    edges = aligned + PERIOD * np.arange(cycles)
    # fb lags more when the reference comes earlier
    edges[step_index:] -= sign * CHECK_STEP
    stop = aligned + cycles * PERIOD
    waves, seconds = setting.run(name, title, band, trim, vctrl, edges[-1] + CHECK_TAIL, pump_enable_at=0,
                                 reference_edges=edges, reference_high=True, save=("i(vavdd)", "i(vdvdd)"))
    references, phases = loopdeck.phases(waves, setting.vdd, setting.dvdd, aligned - PERIOD / 4, stop)
    np.savetxt(setting.folder / f"{name}_phases.txt", np.column_stack([references, phases]),
               header="reference_edge_s fb_minus_reference_s")
    if references.size != cycles:
        raise WaveformError(f"the {name} run has {references.size} reference edges, not {cycles}")
    if after == 0:
        return {"minutes": seconds / 60, "trend": lock.trend(phases[CHECK_SETTLE:]),
                "phase": float(np.mean(phases[CHECK_SETTLE:]))}
    response, slope = lock.step_response(phases, step_index, CHECK_CYCLES, CHECK_FLAT)
    fb_edges = (references + phases)[step_index:]
    counts = loopdeck.fb_counts(loopdeck.edges(waves, "v(clkout)", setting.vdd), fb_edges)
    return {"waves": waves, "minutes": seconds / 60, "response": response, "trend": slope, "counts": counts,
            "step_edge": references[step_index]}


def check_start(setting, band, trim, oscillator, settled_vctrl, static):
    """vctrl and zero at the check's start, and the time of its first reference edge.

    One run of the whole loop with the pump off gives the transistor ring's frequency at the
    settling run's mean vctrl, and the start is moved from there along the fit's local gain to
    the target. The pump runs from the operating point, because raising pump_en puts about
    10 fC onto vctrl, and the reference stands high until half a period before its first
    edge, because the detector comes up with DN held at an operating point with the reference
    low (doc/failures/loop-check-start.md). A second short run from that start, with the
    reference held high, gives fb's first edge more than half a period in, and the reference's
    first edge leads it by the settled phase.
    """
    measured = ring_frequency(setting, band, settled_vctrl, name="check_offset", start=OFFSET_FROM, stop=OFFSET_STOP)
    gain = oscillator["gain"] + 2 * oscillator["curvature"] * (settled_vctrl - oscillator["centre"])
    start = settled_vctrl + (TARGET_HZ - measured) / gain
    print(f"check_offset_ppm = {(measured / TARGET_HZ - 1) * 1e6:.1f}")
    print(f"check_start_vctrl_v = {start:.6f}")
    # fb runs at the reference's period, so its first edge after `earliest` comes within a period
    earliest = static + PERIOD / 2 + 2 * EDGE
    waves, _ = setting.run("check_phase", "fb's first edge with the pump on and the reference held high", band, trim,
                           start, earliest + PERIOD + CHECK_TAIL, pump_enable_at=0, reference_high=True)
    rises = loopdeck.edges(waves, "v(fb)", setting.vdd)
    rises = rises[rises > earliest]
    if rises.size == 0:
        raise WaveformError("fb has no edge in the first reference period of the check")
    print(f"check_first_fb_ns = {rises[0] * 1e9:.3f}")
    return start, rises[0], measured, gain


def static_phase(setting, band, trim, start, first_fb, settled):
    """The transistor loop's own static phase, where its phase stays flat from the check's start.

    The settling run's static phase differs from the whole transistor loop's by some ps, and
    each ps of difference makes the phase drift by about 0.1 ps a cycle. Two runs of the flat
    cycles alone, with the reference at the settling run's phase and STATIC_TRIAL ahead of it,
    give the trend at each, and the phase where the line through them has none.
    """
    trials = (settled, settled - STATIC_TRIAL)
    runs = [check_run(setting, f"static{k}", "the check's flat cycles", band, trim, start, first_fb - phase, 0,
                      after=0) for k, phase in enumerate(trials)]
    for k, run in enumerate(runs):
        print(f"static{k}_phase_ps = {run['phase'] * 1e12:.1f}")
        print(f"static{k}_trend_ps_per_cycle = {run['trend'] * 1e12:.3f}")
        print(f"static{k}_run_minutes = {run['minutes']:.1f}")
    # The reference's lead is what the check sets, and the phase that the loop shows from fb's
    # first edge on lies a few ps from it.
    (first_trend, second_trend), (first, second) = [run["trend"] for run in runs], trials
    if not second_trend > first_trend:
        raise WaveformError("the check's trend does not grow as the reference comes later, so the loop does not "
                            "pull towards a static phase")
    phase = first - first_trend * (second - first) / (second_trend - first_trend)
    print(f"check_static_lead_ps = {phase * 1e12:.1f}")
    return phase


def print_check(runs, setting):
    for kind, run in runs.items():
        print(f"check_{kind}_run_minutes = {run['minutes']:.1f}")
        print(f"check_{kind}_trend_ps_per_cycle = {run['trend'] * 1e12:.3f}")
        print(f"check_{kind}_step_ps = {run['response'][0] * 1e12:.1f}")
        print(f"check_{kind}_final_ps = {run['response'][-1] * 1e12:.1f}")
    print(f"check_flat_ps_per_cycle = {max(abs(run['trend']) for run in runs.values()) * 1e12:.3f}")
    lag, lead = runs["lag"]["response"], runs["lead"]["response"]
    print(f"check_correction_ps = {(lag[0] - lag[-1]) * 1e12:.1f}")
    print(f"check_lead_correction_ps = {(lead[-1] - lead[0]) * 1e12:.1f}")
    for run in runs.values():
        for count in run["counts"]:
            print(f"fb_count = {count}")
    # the flat cycles before the lag step, locked at 600 MHz
    print_power(runs["lag"]["waves"], setting, 5 * PERIOD, runs["lag"]["step_edge"] - PERIOD / 4)


def pair_run(setting, corner, values, band, compared):
    """The settling run with the oscillator and dividers behavioural, fitted at this corner, then
    the check on transistors alone from its settled state, one run for each sign of step, and
    where compared, the model against the check's steps."""
    band, trim, vctrl, model_vctrl, oscillator = fit_oscillator(setting, values, band)

    # Every run goes one after another. signoff already runs one bench on each core that it may
    # use, and eight copies of a detector deck on four cores each took 1.15 times the CPU time of
    # four copies on four cores.
    waves, seconds, references, phases = step_run(
        setting, "settling", "closed loop at N = 12, oscillator and dividers behavioural", band, trim, vctrl,
        INITIAL_LEAD, SETTLE[corner], oscillator=oscillator, save=("v(xpll.zero)",))
    near = near_lock_values(model_bench.Setting(), band, trim, vctrl) if compared else None
    print(f"settling_run_minutes = {seconds / 60:.1f}")
    reach = np.abs(waves["v(xpll.vctrl)"] - oscillator["centre"]).max()
    if reach > FIT_SPAN:
        sys.exit(f"loop: vctrl went {reach * 1e3:.0f} mV from the fit's centre, past its outer points")
    if not settled(references, phases):
        sys.exit("loop: the settling run did not settle, so phase error, spur and the check run are not given")
    outputs = loopdeck.slip_edges(waves, N)
    for name, value in loopdeck.settled_figures(waves, setting.vdd, waves["time"][-1], outputs=outputs).items():
        print(f"{name} = {value:.4f}")

    # check runs, from a flat phase at the settled vctrl and phase
    tail = waves["time"] > waves["time"][-1] - 20 * PERIOD
    settled_vctrl = float(np.mean(waves["v(xpll.vctrl)"][tail]))
    static = lock.final_phase(phases)
    start, first_fb, measured, gain = check_start(setting, band, trim, oscillator, settled_vctrl, static)
    static = static_phase(setting, band, trim, start, first_fb, static)
    aligned = first_fb - static
    title = "the whole loop at N = 12 on transistors from lock, with a phase step"
    runs = {name: check_run(setting, f"check_{name}", title, band, trim, start, aligned, sign)
            for name, sign in (("lag", 1), ("lead", -1))}
    print_check(runs, setting)

    if compared:
        model_values = parameters_near_lock(values, near, band, settled_vctrl, measured, gain, oscillator)
        parameters = setting.folder / "model_parameters.txt"
        model_parameters.write(parameters, model_values)
        compare_model(setting, parameters, band, trim, start, static, runs)


def compare_model(setting, parameters, band, trim, start, static, runs):
    """The model from the check's start state through the same steps, each from its own flat phase."""
    steps = {MODEL_FLAT_CYCLES: CHECK_STEP, 2 * MODEL_FLAT_CYCLES: -CHECK_STEP}
    cycles = 2 * MODEL_FLAT_CYCLES + CHECK_CYCLES
    references, phases = model_runs.check_steps(parameters, N, band, trim, start, static, steps, cycles,
                                                setting.folder / "model_check")
    np.savetxt(setting.folder / "model_phases.txt", np.column_stack([references, phases]),
               header="reference_edge_s fb_minus_reference_s")
    gaps = []
    for kind, index in (("lag", MODEL_FLAT_CYCLES), ("lead", 2 * MODEL_FLAT_CYCLES)):
        response, slope = lock.step_response(phases, index, CHECK_CYCLES, CHECK_FLAT)
        print(f"model_{kind}_trend_ps_per_cycle = {slope * 1e12:.3f}")
        print(f"model_{kind}_flat_phase_ps = {np.mean(phases[index - CHECK_FLAT:index]) * 1e12:.1f}")
        print(f"model_{kind}_final_ps = {response[-1] * 1e12:.1f}")
        gaps.append(lock.response_gap(runs[kind]["response"], response, CHECK_STEP))
        print(f"agreement_{kind}_pct = {gaps[-1]:.2f}")
    print(f"agreement_pct = {max(gaps):.2f}")


class TimingAtTwelve(blocks.Timing):
    """The timing deck's schedule at N = 12 alone, the loop bench's only modulus."""

    def __init__(self):
        super().__init__()
        self.moduli = ((12, 0.0),)
        self.stop = blocks.MODULUS_SPAN
        self.references = 4e-9 + PERIOD * np.arange(int((self.stop - 4e-9) / PERIOD))


def near_lock_values(block_setting, band, trim, held):
    """The model's entries that the forced comparison uses near lock, from four short runs one
    after another: the detector and pump at the chosen trim code with vctrl held at the lock
    voltage, the pump's currents at that code and at code 3 in one deck, fb's and the reference
    buffer's delays at N = 12, and the filter.

    The comparison reads the pump's Icp and static tables at the chosen code alone, with Icp at
    code 3 for the detector table's scale, and never the assist legs. The other codes' entries
    and the assist ratio are therefore the model's typical values (see parameters_near_lock)."""
    models, top = block_setting.models, block_setting.top
    vdd, dvdd, folder = block_setting.vdd, block_setting.dvdd, block_setting.folder
    sweep, timing = blocks.Sweep(), TimingAtTwelve()
    codes = tuple(sorted({trim, model_parameters.DETECTOR_TRIM}))
    static = blocks.static_decks(models, codes, assists=False)
    decks = {"detector": loopdeck.detector_deck_at_trim(models, top, sweep, held, trim),
             "timing": blocks.timing_deck(models, top, timing),
             **{f"static/{name}": text for name, text in static.items()},
             "filter": loopdeck.filter_deck(models, top)}
    started = model_bench.child_minutes()
    for name, text in decks.items():
        model_bench.spice(folder / name, text)

    values = blocks.pump_values(folder / "static", vdd, codes, assists=False)
    unit, chosen = values[f"icp_a_{model_parameters.DETECTOR_TRIM}"], values[f"icp_a_{trim}"]

    waves = read_wrdata(folder / "timing/timing.txt")
    values["refbuf_rise_s"], values["refbuf_fall_s"] = blocks.refbuf_delays(waves, dvdd, vdd)
    duties, values["fb_rise_s"], values["fb_fall_s"] = blocks.divider_figures(waves, timing, vdd, dvdd)
    values[f"fb_duty_{model_parameters.MODULUS[N]}"] = duties[N]

    # The model holds the table at trim code 3 and scales it by Icp, so the charges measured at
    # the chosen code are scaled back to code 3, and the model meets them at that code exactly.
    waves = read_wrdata(folder / "detector/detector.txt", ["v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vhold)"])
    # the detector run holds vctrl at the lock voltage, so the static current there is taken out
    detector = blocks.detector_figures(waves, sweep, vdd, model_parameters.static_current(values, trim, held)[0])
    for name in ("up_set_s", "up_clear_s", "dn_set_s", "dn_clear_s", "pulse_min_s", "up_q0_c", "dn_q0_c"):
        values[name] = detector[name]
    values["up_slope"] = detector["up_current"] / chosen
    values["dn_slope"] = detector["dn_current"] / chosen
    for k, (phase, charge) in enumerate(zip(detector["phases"], detector["charges"])):
        values[f"detector_phase_s_{k}"], values[f"detector_charge_c_{k}"] = phase, charge * unit / chosen

    row = blocks.read_row(folder / "filter/filter.txt", ["gv", "bv", "gz", "bz"])
    values["r1_ohm"], values["c0_f"], values["c2_f"] = blocks.filter_values(row)
    print(f"near_lock_minutes = {model_bench.child_minutes() - started:.2f}")
    return values


def parameters_near_lock(oscillator_values, near, band, settled_vctrl, measured, gain, oscillator):
    """The model's parameter file for the forced comparison.

    The comparison holds band, trim and N = 12 and selects no tap, so it reads the filter, the
    detector and pump, the delays at N = 12, the tuning lag and the chosen band near lock. The
    chosen band's curve passes through the transistor ring's frequency at the settling run's
    mean vctrl, from the check's offset run, and runs FIT_SPAN either side along the three-point
    fit. The vctrl grid is moved to hold those three points, and the rest of the chosen band's
    curve, with the ring's start and the output buffer's delay, comes from the band run that
    gives the presets, interpolated onto that grid. The entries that the comparison never reads,
    the other bands' curves, the taps, fb's duty at N = 8 and 10, the assist ratio and the
    pump's Icp and static tables at the codes other than the chosen trim and code 3, are the
    model's typical values at tt from the model bench (see doc/model.md), not measured at this
    corner.
    """
    vdd = oscillator_values["avdd_v"]
    values = dict(near)
    typical = model_parameters.typical()
    for name in ("tap_v_0", "tap_v_1", "tap_v_2", "tap_vctrl_tau_s", "tap_zero_tau_s", "fb_duty_0", "fb_duty_1"):
        values[name] = typical[name]
    # the pump's entries at the codes that the near-lock runs did not measure
    for name, value in typical.items():
        if name.startswith(("icp_a_", "static_", "assist_ratio")):
            values.setdefault(name, value)
    for name in ("avdd_v", "ring_start_s", "clkout_delay_s"):
        values[name] = oscillator_values[name]
    grid = np.array([0, vdd / 4, settled_vctrl - FIT_SPAN, settled_vctrl, settled_vctrl + FIT_SPAN, 3 * vdd / 4, vdd])
    if np.any(np.diff(grid) <= 0):
        raise ValueError(f"the lock voltage {settled_vctrl:.4f} V lies within {FIT_SPAN} V of a tap")
    offsets = grid[2:5] - settled_vctrl
    for k, volts in enumerate(grid):
        values[f"ring_v_{k}"] = float(volts)
    for code in range(model_parameters.BANDS):
        curve = np.interp(grid, *model_parameters.band_curve(oscillator_values if code == band else typical, code))
        if code == band:
            curve[2:5] = measured + gain * offsets + oscillator["curvature"] * offsets ** 2
        for k, hz in enumerate(curve):
            values[f"ring_hz_{code}_{k}"] = float(hz)
    values["tuning_tau_s"] = oscillator["lag"]
    return values

def main():
    setting = Setting()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    pair, compare = configured_corners(sys.argv[1:])
    started = time.monotonic()

    # The chosen band's curve gives the presets. Where the loop is compared with the model, the
    # pair run measures what the comparison uses near lock besides.
    band, values = measure_bands(model_bench.Setting())
    if corner in pair:
        pair_run(setting, corner, values, band, corner in compare)
    else:
        whole_run(setting, corner, values, band)

    loads = presets.device_count(CLOCK_PIN.read_text(), "flop_clock_pin") * 8
    pll = presets.device_count(setting.netlist.read_text() + TOP.read_text(), "tapro_pll")
    print(f"devices = {pll + loads}")
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"bench_cpu_minutes = {(usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, ValueError, ModelError) as error:
        sys.exit(f"loop: {error}")
