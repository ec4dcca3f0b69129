"""Tapro's real-number model: every leaf measured at the corner, then the loop's figures at each N."""

import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tapro import (blocks, drift, jitter_budget, jitter_transfer, loop_fit, model_parameters,  # noqa: E402
                   model_runs, noise_decks, phase_noise, presets, static_phase, tuning)
from tapro.model_runs import ModelError  # noqa: E402
from tapro.waves import WaveformError, read_wrdata  # noqa: E402

NS = (8, 10, 12)
TOP = ROOT / "spice/tapro_pll.spice"
# Icarus and Verilator run the same events, so their figures may differ only by the order of
# events that fall in one time step.
AGREEMENT = {"bandwidth_hz": 0.01, "crossover_hz": 0.01, "phase_margin_deg": 0.5, "lock_time_s": 0.01,
             "band": 0, "trim": 0}
# The tones begin 32 us after the reference, and lock must have risen 150 cycles before, so a
# lock time of up to about 29 us is still measured rather than stopping the bench.
LEAD_CYCLES = 1600
SETTLED_CYCLES = 150
LOW, HIGH = 1.2e6, 3.0e6


class Setting:
    """What signoff hands the command for one corner."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.dvdd = float(os.environ.get("SIGNOFF_DVDD", self.vdd))
            self.temperature = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            sys.exit(f"model: {missing} is not set; run this through signoff")
        for path in (self.header, self.netlist, TOP):
            if not path.is_file():
                sys.exit(f"model: {path} does not exist")
        self.models = [f".include {self.header}", f".include {self.netlist}"]
        self.top = TOP.read_text()


def spice(folder, text):
    """Run one deck in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise WaveformError(f"ngspice failed in {folder}, see run.log")
    return folder


def run_decks(setting, decks):
    """Run the decks one after another; each deck's folder by name.

    signoff already runs one bench on each core that it may use, so two decks side by side would
    put two simulations on one core, and each would take more CPU time (see pair_run in benches/loop.py).
    """
    return {name: spice(setting.folder / name, text) for name, text in decks.items()}


def measure_oscillator(setting):
    """The ring's band curves, start and output delay from two ngspice runs, one for each half of the bands."""
    vdd, dvdd = setting.vdd, setting.dvdd
    halves = blocks.OSCILLATOR_HALVES
    plateaus, decks = {}, {}
    for index, bands in enumerate(halves):
        decks[f"oscillator{index}"], plateaus[index] = blocks.oscillator_deck(setting.models, setting.top, vdd, bands)
    done = run_decks(setting, decks)

    values = {"avdd_v": vdd}
    frequencies = {}
    for index in range(len(halves)):
        waves = read_wrdata(done[f"oscillator{index}"] / "oscillator.txt", ["v(ph4)", "v(clkout)", "v(en)"])
        frequencies.update(blocks.band_frequencies(waves, plateaus[index], vdd))
        if index == 0:
            values["ring_start_s"] = blocks.ring_start(waves, vdd, dvdd)
            values["clkout_delay_s"] = blocks.output_delay(waves, vdd)
    values.update(blocks.ring_curves(frequencies, vdd))
    return values


def measure_blocks(setting):
    """Every model parameter from six short ngspice runs at the corner, one after another.

    The oscillator runs go first, because the detector's sweep holds vctrl at the lock voltage
    that their band curves give.
    """
    vdd, dvdd = setting.vdd, setting.dvdd
    values = measure_oscillator(setting)

    # the lock voltage at N = 12 in the band that the calibration picks, as in the loop bench
    middle = {band: model_parameters.band_hz(values, band, vdd / 2) for band in range(model_parameters.BANDS)}
    band = tuning.best_band(middle, 12 * presets.REFERENCE_HZ)
    held = lock_voltage(values, band, 12)
    timing, sweep = blocks.Timing(), blocks.Sweep()
    filter_text, taps_steps = blocks.filter_deck(setting.models, setting.top)
    static = {f"static/{name}": text for name, text in blocks.static_decks(setting.models).items()}
    done = run_decks(setting, {"detector": blocks.detector_deck(setting.models, setting.top, sweep, held),
                               "timing": blocks.timing_deck(setting.models, setting.top, timing),
                               **static, "filter": filter_text})

    values.update(blocks.pump_values(setting.folder / "static", vdd))
    unit = values[f"icp_a_{blocks.TRIM_CODE}"]

    waves = read_wrdata(done["timing"] / "timing.txt")
    values["refbuf_rise_s"], values["refbuf_fall_s"] = blocks.refbuf_delays(waves, dvdd, vdd)
    duties, values["fb_rise_s"], values["fb_fall_s"] = blocks.divider_figures(waves, timing, vdd, dvdd)
    values.update({f"fb_duty_{model_parameters.MODULUS[n]}": duty for n, duty in duties.items()})
    waves = read_wrdata(done["detector"] / "detector.txt", ["v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vhold)"])
    # the detector run holds vctrl at the lock voltage, so the static current there is taken out
    steady = model_parameters.static_current(values, blocks.TRIM_CODE, held)[0]
    detector = blocks.detector_figures(waves, sweep, vdd, steady)
    for name in ("up_set_s", "up_clear_s", "dn_set_s", "dn_clear_s", "pulse_min_s", "up_q0_c", "dn_q0_c"):
        values[name] = detector[name]
    values["up_slope"] = detector["up_current"] / unit
    values["dn_slope"] = detector["dn_current"] / unit
    for k, (phase, charge) in enumerate(zip(detector["phases"], detector["charges"])):
        values[f"detector_phase_s_{k}"], values[f"detector_charge_c_{k}"] = phase, charge

    filter_row = blocks.read_row(done["filter"] / "filter.txt", ["gv", "bv", "gz", "bz"])
    values["r1_ohm"], values["c0_f"], values["c2_f"] = blocks.filter_values(filter_row)
    taps = read_wrdata(done["filter"] / "taps.txt", ["v(tv)", "v(tz)"])
    vctrl_taus, zero_taus = [], []
    for tap, (start, stop) in zip((1, 0, 2), taps_steps):
        values[f"tap_v_{tap}"], tau = blocks.tap_settling(taps["time"], taps["v(tv)"], start, stop)
        vctrl_taus.append(tau)
        zero_taus.append(blocks.tap_settling(taps["time"], taps["v(tz)"], start, stop)[1])
    values["tap_vctrl_tau_s"], values["tap_zero_tau_s"] = max(vctrl_taus), max(zero_taus)
    model_parameters.check(values)
    return values, band, held


def near_lock_gain(values, trim, vctrl):
    """Where the loop parks at vctrl on the measured detector transfer, and the charge per unit
    phase there, scaled to the trim code as the model scales it."""
    phases, charges = model_parameters.detector_table(values)
    scale = values[f"icp_a_{trim}"] / values[f"icp_a_{model_parameters.DETECTOR_TRIM}"]
    centre, slope = blocks.near_lock(phases, charges, model_parameters.static_charge(values, trim, vctrl,
                                                                                     presets.REFERENCE_HZ))
    return centre, slope * scale


def print_blocks(values, held):
    for code in range(8):
        print(f"icp_ua_t{code} = {values[f'icp_a_{code}'] * 1e6:.3f}")
    print(f"assist_ratio = {values['assist_ratio']:.3f}")
    print(f"pump_slope_up = {values['up_slope']:.4f}")
    print(f"pump_slope_dn = {values['dn_slope']:.4f}")
    print(f"pump_q0_up_fc = {values['up_q0_c'] * 1e15:.4f}")
    print(f"pump_q0_dn_fc = {values['dn_q0_c'] * 1e15:.4f}")
    # the static currents into the filter at trim code 3, vctrl and zero together
    trim = model_parameters.DETECTOR_TRIM
    for volts in model_parameters.static_grid(values):
        for state in model_parameters.STATIC_STATES:
            total = sum(model_parameters.static_current(values, trim, volts, state))
            print(f"static_{state}_{volts * 1e3:.0f}mv_na = {total * 1e9:.2f}")
    # net charge per cycle, static currents included, as the pfd bench prints it
    unit = values[f"icp_a_{trim}"]
    drawn = model_parameters.static_charge(values, trim, held, presets.REFERENCE_HZ)
    print(f"detector_vctrl_v = {held:.4f}")
    print(f"static_held_na = {-drawn * presets.REFERENCE_HZ * 1e9:.2f}")
    phases, charges = model_parameters.detector_table(values)
    for k, (phase, charge) in enumerate(zip(phases, charges)):
        print(f"detector_phase_ps_{k} = {phase * 1e12:.2f}")
        print(f"detector_net_fc_{k} = {(charge - drawn) * 1e15:.4f}")
    centre, gain = near_lock_gain(values, trim, held)
    print(f"near_lock_phase_ps = {centre * 1e12:.2f}")
    print(f"near_lock_gain_ua = {gain * 1e6:.3f}")
    print(f"near_lock_gain_ratio = {gain / unit:.4f}")
    for name in ("refbuf_rise_s", "refbuf_fall_s", "up_set_s", "up_clear_s", "dn_set_s", "dn_clear_s",
                 "pulse_min_s", "clkout_delay_s", "fb_rise_s", "fb_fall_s"):
        print(f"{name[:-2]}_ps = {values[name] * 1e12:.2f}")
    print(f"ring_start_ns = {values['ring_start_s'] * 1e9:.2f}")
    for n, k in model_parameters.MODULUS.items():
        print(f"fb_duty_n{n}_pct = {values[f'fb_duty_{k}'] * 100:.2f}")
    print(f"r1_kohm = {values['r1_ohm'] / 1e3:.3f}")
    print(f"c0_pf = {values['c0_f'] * 1e12:.3f}")
    print(f"c2_pf = {values['c2_f'] * 1e12:.4f}")
    for k, name in enumerate(("lo", "mid", "hi")):
        print(f"tap_{name}_v = {values[f'tap_v_{k}']:.4f}")
    print(f"tap_vctrl_tau_ns = {values['tap_vctrl_tau_s'] * 1e9:.1f}")
    print(f"tap_zero_tau_ns = {values['tap_zero_tau_s'] * 1e9:.1f}")
    middle = model_parameters.RING_SHARES.index(0.5)
    for band in range(8):
        print(f"ring_mhz_b{band}_mid = {values[f'ring_hz_{band}_{middle}'] / 1e6:.2f}")


def lock_voltage(values, band, n):
    """vctrl at which the band reaches N times the reference, on the measured curve."""
    grid, hz = model_parameters.band_curve(values, band)
    return tuning.vctrl_for(grid, hz, n * presets.REFERENCE_HZ)


def local_kvco(values, band, vctrl, span=5e-3):
    """Slope of the band's curve at vctrl, as the model interpolates it, in Hz/V."""
    return (model_parameters.band_hz(values, band, vctrl + span) -
            model_parameters.band_hz(values, band, vctrl - span)) / (2 * span)


def model_run(command, folder, parameters, n):
    """Lock time, codes and jitter transfer of tapro_model at one N, from enable.

    The reference stays clean for LEAD_CYCLES, by which time the loop must have locked and
    settled, and then carries one tone after another.
    """
    segments = jitter_transfer.schedule(LEAD_CYCLES)
    cycles = jitter_transfer.write_modulation(folder / "modulation.txt", LEAD_CYCLES, segments)
    edges = model_runs.run(command, folder, {"tapro_params": parameters, "n": n, "cycles": cycles,
                                             "modulation": folder / "modulation.txt"})
    for kind in ("ref", "fb", "enable"):
        if kind not in edges:
            raise ModelError(f"the run at N = {n} wrote no {kind} edge")
    if "lock" not in edges:
        raise ModelError(f"lock never rose at N = {n}")
    locked = edges["lock"][0]
    tones_from = edges["ref"][LEAD_CYCLES]
    if locked > tones_from - SETTLED_CYCLES * model_runs.PERIOD:
        raise ModelError(f"lock rose at {locked * 1e6:.2f} us at N = {n}, too late to settle before the tones")
    if "unlock" in edges and np.any(edges["unlock"] > locked):
        raise ModelError(f"lock fell at {edges['unlock'][edges['unlock'] > locked][0] * 1e6:.2f} us at N = {n}")
    frequencies, transfer = jitter_transfer.transfer(edges["ref"], edges["fb"], segments)
    figures = loop_fit.measured_figures(frequencies, transfer)
    figures["amplitude_s"] = jitter_transfer.reference_amplitude(edges["ref"], segments[0])
    figures["lock_time_s"] = locked - edges["enable"][0]
    figures["band"], figures["trim"] = int(edges["end"]["band"]), int(edges["end"]["trim"])
    return figures


def agree(first, second):
    for name, tolerance in AGREEMENT.items():
        gap = abs(first[name] - second[name])
        if name.endswith("_hz") or name.endswith("_s"):
            gap /= abs(first[name])
        if gap > tolerance:
            raise ModelError(f"Icarus and Verilator differ in {name}: {first[name]:.6g} and {second[name]:.6g}")


def worst_bandwidth(bandwidths):
    """The N whose bandwidth lies nearest a limit of 1.2 to 3 MHz, on a log scale."""
    return min(bandwidths, key=lambda n: min(abs(np.log(bandwidths[n] / LOW)), abs(np.log(bandwidths[n] / HIGH))))


def loop_figures(values, parameters, work):
    """Each N's figures from tapro_model under both simulators, and beside them the fit's."""
    commands = {simulator: model_runs.build(simulator, "tapro_model_bench", work / simulator)
                for simulator in model_runs.SIMULATORS}
    results = {}
    for n in NS:
        runs = {}
        for simulator, command in commands.items():
            folder = work / simulator / f"n{n}"
            folder.mkdir(parents=True, exist_ok=True)
            runs[simulator] = model_run(command, folder, parameters, n)
        agree(runs["icarus"], runs["verilator"])
        measured = runs["icarus"]
        band, trim = measured["band"], measured["trim"]
        vctrl = lock_voltage(values, band, n)
        # the detector's gain where the loop parks at its lock voltage
        gain = near_lock_gain(values, trim, vctrl)[1]
        fit = loop_fit.fit_figures(gain, values["r1_ohm"], values["c0_f"], values["c2_f"],
                                   local_kvco(values, band, vctrl), n, presets.REFERENCE_HZ)
        # the margin with the sampling delay, at the crossover that the model shows
        delayed = loop_fit.delayed_margin(measured["crossover_hz"], values["r1_ohm"], values["c0_f"], values["c2_f"],
                                          presets.REFERENCE_HZ)
        gap = abs(fit["bandwidth_hz"] / measured["bandwidth_hz"] - 1) * 100
        print(f"band_n{n} = {band}")
        print(f"trim_n{n} = {trim}")
        print(f"vctrl_lock_n{n}_v = {vctrl:.4f}")
        print(f"lock_time_n{n}_us = {measured['lock_time_s'] * 1e6:.3f}")
        print(f"modulation_n{n}_ps = {measured['amplitude_s'] * 1e12:.2f}")
        print(f"bandwidth_n{n}_mhz = {measured['bandwidth_hz'] / 1e6:.4f}")
        print(f"crossover_n{n}_mhz = {measured['crossover_hz'] / 1e6:.4f}")
        print(f"phase_margin_n{n}_deg = {delayed:.2f}")
        print(f"phase_margin_sampled_n{n}_deg = {measured['phase_margin_deg']:.2f}")
        print(f"fit_bandwidth_n{n}_mhz = {fit['bandwidth_hz'] / 1e6:.4f}")
        print(f"fit_crossover_n{n}_mhz = {fit['crossover_hz'] / 1e6:.4f}")
        print(f"fit_phase_margin_n{n}_deg = {fit['phase_margin_deg']:.2f}")
        print(f"fit_gap_n{n}_pct = {gap:.2f}")
        results[n] = {"bandwidth_hz": measured["bandwidth_hz"], "crossover_hz": measured["crossover_hz"],
                      "margin_deg": delayed,
                      "lock_time_s": measured["lock_time_s"], "band": band, "trim": trim, "vctrl": vctrl,
                      "gain_a": gain, "kvco_hz_per_v": local_kvco(values, band, vctrl)}
    return results


def static_phase_figures(values, results, work):
    """The model's static phase error with each N's lock point moved to each lock voltage, in
    forced-code runs under Icarus, beside the tables' own prediction. The row's figure is the
    worst N at each voltage."""
    before = child_minutes()
    command = model_runs.build("icarus", "tapro_forced_bench", work / "static_phase")
    errors = {vctrl: {} for vctrl in static_phase.VOLTAGES}
    for n, result in results.items():
        sweep = static_phase.sweep(values, result["band"], result["trim"], n, work / "static_phase", command)
        for vctrl, (model, table) in sweep.items():
            errors[vctrl][n] = model
            print(f"static_phase_n{n}_{vctrl * 1e3:.0f}mv_ps = {model * 1e12:.2f}")
            print(f"static_phase_table_n{n}_{vctrl * 1e3:.0f}mv_ps = {table * 1e12:.2f}")
    for vctrl, by_n in errors.items():
        worst = max(abs(error) for error in by_n.values())
        print(f"static_phase_error_{vctrl * 1e3:.0f}mv_ps = {worst * 1e12:.2f}")
        print(f"static_phase_error_ps = {worst * 1e12:.2f}")
    print(f"static_phase_minutes = {child_minutes() - before:.2f}")


def drift_runs(setting, name, runs):
    """One ngspice run of drift transients, and each one's frequency by level."""
    folder = spice(setting.folder / name, drift.deck(setting.models, setting.top, setting.dvdd, runs))
    return {run.name: drift.read_run(folder, run, setting.vdd) for run in runs}


def drift_middle(setting, values, targets):
    """Each band's frequency at 0.6 V at both temperature ends, for as many bands as the choice
    of every target needs."""
    corner = {band: model_parameters.band_hz(values, band, drift.MIDDLE_V) for band in range(model_parameters.BANDS)}
    wanted = sorted({band for target in targets for band in drift.bracket(corner, target)})
    wanted = {end: set(range(wanted[0], wanted[-1] + 1)) for end in drift.ENDS}
    middle = {end: {} for end in drift.ENDS}
    for attempt in range(drift.ROUNDS + 1):
        runs = [drift.Run(f"{end}_b{band}", end, band, [drift.MIDDLE_V], [corner[band]], drift.QUICK_PERIODS)
                for end in drift.ENDS for band in sorted(wanted[end] - set(middle[end]))]
        if not runs:
            return middle
        if attempt == drift.ROUNDS:
            raise ModelError(f"after {drift.ROUNDS} runs the bands at {drift.MIDDLE_V} V still miss a target")
        for run_name, measured in drift_runs(setting, f"drift/middle{attempt}", runs).items():
            end, band = run_name.split("_b")
            middle[end][int(band)] = measured[drift.MIDDLE_V]
        for end in drift.ENDS:
            for target in targets:
                band = drift.missing_band(middle[end], target)
                if band is not None:
                    wanted[end].add(band)


def drift_figures(setting, values, results):
    """Bandwidth and margin at each N with band and trim chosen at one temperature end and the
    loop locked at the other, both ways.

    The trim comes from the band's frequencies at the taps at the end where it was chosen, and
    Kvco from the slope of the other end's curve at the lock voltage. The model's measured
    figures at each N are moved by the fit's ratio between its own lock point and that one.
    """
    before = child_minutes()
    vdd = setting.vdd
    targets = {n: n * presets.REFERENCE_HZ for n in results}
    middle = drift_middle(setting, values, targets.values())
    taps = (values["tap_v_0"], values["tap_v_2"])

    # each end's curve of a band is the corner's, scaled to its frequency at 0.6 V, until measured
    def estimate(end, band, vctrl):
        measured = middle[end].get(band)
        ratio = (measured / model_parameters.band_hz(values, band, drift.MIDDLE_V) if measured else
                 np.median([hz / model_parameters.band_hz(values, code, drift.MIDDLE_V)
                            for code, hz in middle[end].items()]))
        return model_parameters.band_hz(values, band, vctrl) * ratio

    cases, centres, runs = [], {}, []
    for n, target in targets.items():
        for chosen in drift.ENDS:
            end, band = drift.OTHER[chosen], tuning.best_band(middle[chosen], target)
            cases.append((end, n, band))
            for k, tap in enumerate(taps):
                name = f"taps_{chosen}_b{band}_{k}"
                if all(run.name != name for run in runs):
                    runs.append(drift.Run(name, chosen, band, [tap], [estimate(chosen, band, tap)],
                                          drift.QUICK_PERIODS))
            grid = model_parameters.ring_grid(values)
            centres[(end, n)] = tuning.vctrl_for(grid, [estimate(end, band, v) for v in grid], target)

    # three points about each lock voltage, again about a lock voltage found too far from them
    locks, tapped = {}, {}
    for attempt in range(drift.ROUNDS + 1):
        pending = [case for case in cases if case[:2] not in locks]
        if not pending:
            break
        if attempt == drift.ROUNDS:
            end, n, _ = pending[0]
            raise ModelError(f"the lock voltage at {end} and N = {n} lies beyond {drift.REACH_V} V of its "
                             f"points after {drift.ROUNDS} runs")
        for end, n, band in pending:
            levels = drift.points_about(centres[(end, n)], vdd)
            runs.append(drift.Run(f"lock_{end}_n{n}", end, band, levels,
                                  [estimate(end, band, level) for level in levels]))
        measured = drift_runs(setting, f"drift/points{attempt}", runs)
        tapped.update({name: hz for name, hz in measured.items() if name.startswith("taps_")})
        for end, n, band in pending:
            points = measured[f"lock_{end}_n{n}"]
            vctrl, slope = drift.lock_point(list(points), list(points.values()), targets[n])
            if abs(vctrl - centres[(end, n)]) <= drift.REACH_V:
                locks[(end, n)] = vctrl, slope
            else:
                centres[(end, n)] = vctrl
        runs = []

    r1, c0, c2 = values["r1_ohm"], values["c0_f"], values["c2_f"]
    figures = []
    for end, n, band in cases:
        chosen = drift.OTHER[end]
        low, high = (tapped[f"taps_{chosen}_b{band}_{k}"][tap] for k, tap in enumerate(taps))
        trim = drift.trim_for(low, high, n)
        secant = (high - low) / (taps[1] - taps[0])
        vctrl, slope = locks[(end, n)]
        gain = near_lock_gain(values, trim, vctrl)[1]
        drifted = loop_fit.fit_figures(gain, r1, c0, c2, slope, n, presets.REFERENCE_HZ)
        nominal = loop_fit.fit_figures(results[n]["gain_a"], r1, c0, c2, results[n]["kvco_hz_per_v"], n,
                                       presets.REFERENCE_HZ)
        case = drift.scaled_figures(results[n], nominal, drifted, r1, c0, c2)
        case["vctrl"] = vctrl
        figures.append(case)
        name = f"drift_{end}_n{n}"
        print(f"{name}_band = {band}")
        print(f"{name}_trim = {trim}")
        print(f"{name}_vctrl_v = {vctrl:.4f}")
        print(f"{name}_kvco_mhz_per_v = {slope / 1e6:.2f}")
        print(f"{name}_secant_mhz_per_v = {secant / 1e6:.2f}")
        print(f"{name}_gain_ratio = {slope / secant:.4f}")
        print(f"{name}_near_lock_gain_ua = {gain * 1e6:.3f}")
        print(f"{name}_bandwidth_mhz = {case['bandwidth_hz'] / 1e6:.4f}")
        print(f"{name}_crossover_mhz = {case['crossover_hz'] / 1e6:.4f}")
        print(f"{name}_phase_margin_deg = {case['margin_deg']:.2f}")
    lowest, highest, margin = drift.worst(figures)
    print(f"drift_lock_min_v = {min(case['vctrl'] for case in figures):.4f}")
    print(f"drift_lock_max_v = {max(case['vctrl'] for case in figures):.4f}")
    print(f"drift_bandwidth_min_mhz = {lowest / 1e6:.4f}")
    print(f"drift_bandwidth_max_mhz = {highest / 1e6:.4f}")
    print(f"drift_phase_margin_min_deg = {margin:.2f}")
    print(f"drift_minutes = {child_minutes() - before:.2f}")


class Noise:
    """The ring's kick run and its .noise runs, read back, and the CPU minutes they took."""

    def __init__(self, run, frequency, ring_spectra, minutes):
        self.run, self.frequency, self.ring_spectra, self.minutes = run, frequency, ring_spectra, minutes


def child_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def measure_noise(setting, band, held):
    """The ring kicked at the 600 MHz operating point, then .noise of each of its devices at
    points of its cycle, in three ngspice runs.
    """
    before = child_minutes()
    schedule = noise_decks.KickSchedule(1 / (12 * presets.REFERENCE_HZ))
    kick = spice(setting.folder / "kick", noise_decks.kick_deck(setting.models, setting.top, band, held, schedule))
    run = noise_decks.ring_run(kick / "kick.txt", schedule, setting.vdd, setting.dvdd)
    listing = spice(setting.folder / "ring_listing", noise_decks.listing_deck(setting.models, setting.top, run))
    devices = noise_decks.device_names(listing / "listing.txt")
    folder = spice(setting.folder / "ring_noise",
                   noise_decks.ring_noise_deck(setting.models, setting.top, run, devices))
    frequency, spectra = noise_decks.ring_spectra(folder, devices)
    return Noise(run, frequency, spectra, child_minutes() - before)


def measure_sources(setting, band, held, trims, noise):
    """.noise of the bias and band legs, the pump at the trim codes that the logic chose, and the
    reference buffer, in one ngspice run whose CPU minutes are added to the noise's.
    """
    before = child_minutes()
    folder = spice(setting.folder / "sources", noise_decks.sources_deck(setting.models, setting.top, band, held,
                                                                        setting.vdd, setting.dvdd, trims))
    sources = noise_decks.Sources(folder / "sources.txt", trims)
    noise.minutes += child_minutes() - before
    return sources


def jitter_figures(setting, values, noise, sources, results):
    """rms jitter of each source and in all at each N, and the static current's periodic dither beside it."""
    print("The jitter figures are estimates from simulated sensitivities and device noise, because "
          "ngspice has no periodic noise analysis and its devices are silent in transient.")
    run, offsets = noise.run, phase_noise.offsets()
    ring_hz = 1 / run.period
    ring = phase_noise.ring_timing(offsets, jitter_budget.ring_devices(run, noise.frequency, noise.ring_spectra,
                                                                       offsets, ring_hz))
    edge = jitter_budget.reference_edge(sources, run.refin_slew, run.refin_edge)
    print(f"kicks = {run.sensitivity.size}")
    print(f"ring_noise_devices = {len(noise.ring_spectra)}")
    print(f"kick_fit_residual_fs = {run.residual * 1e15:.2f}")
    print(f"kick_ring_mhz = {ring_hz / 1e6:.3f}")
    print(f"isf_peak_ps_per_fc = {np.max(np.abs(run.sensitivity)) * 1e-3:.4f}")
    print(f"isf_mean_ps_per_fc = {np.mean(run.sensitivity) * 1e-3:.4f}")
    print(f"ring_free_l1mhz_dbc = {phase_noise.phase_noise_dbc(np.interp(1e6, offsets, ring), ring_hz):.2f}")
    print(f"reference_edge_fs = {edge * 1e15:.2f}")

    jitters = {}
    for n, result in results.items():
        carrier = n * presets.REFERENCE_HZ
        free = jitter_budget.free_spectra(offsets, ring, sources, values, result["trim"], result["vctrl"],
                                          result["gain_a"], result["kvco_hz_per_v"], carrier, presets.REFERENCE_HZ,
                                          setting.temperature, edge)
        shaped = jitter_budget.output_spectra(offsets, free, values, result["gain_a"], result["kvco_hz_per_v"], n,
                                              presets.REFERENCE_HZ)
        jitter_budget.write_table(setting.folder / f"phase_noise_n{n}.txt", offsets, shaped, carrier)
        for name in jitter_budget.SOURCES:
            print(f"jitter_{name}_n{n}_ps = {phase_noise.rms_jitter(offsets, shaped[name]) * 1e12:.4f}")
        jitters[n] = phase_noise.rms_jitter(offsets, shaped["total"])
        print(f"jitter_n{n}_ps = {jitters[n] * 1e12:.3f}")

        # the static current drawn at the lock voltage, which one pulse a cycle returns
        icp = values[f"icp_a_{result['trim']}"]
        drawn = -sum(model_parameters.static_current(values, result["trim"], result["vctrl"]))
        side = "up" if drawn >= 0 else "dn"
        peak, rms = phase_noise.dither(drawn, values[f"{side}_slope"] * icp, values[f"{side}_q0_c"],
                                       values["r1_ohm"], values["c0_f"], values["c2_f"], result["kvco_hz_per_v"],
                                       carrier, presets.REFERENCE_HZ)
        print(f"dither_pp_n{n}_ps = {peak * 1e12:.3f}")
        print(f"dither_rms_n{n}_ps = {rms * 1e12:.3f}")
    worst = phase_noise.worst(jitters)
    print(f"jitter_worst_n = {worst}")
    print(f"jitter_ps = {jitters[worst] * 1e12:.3f}")
    print(f"jitter_minutes = {noise.minutes:.2f}")


def main():
    setting = Setting()
    started = time.monotonic()
    values, band, held = measure_blocks(setting)
    parameters = setting.folder / "model_parameters.txt"
    model_parameters.write(parameters, values)
    print_blocks(values, held)
    noise = measure_noise(setting, band, held)
    results = loop_figures(values, parameters, setting.folder)

    bandwidths = {n: result["bandwidth_hz"] for n, result in results.items()}
    print(f"bandwidth_mhz = {bandwidths[worst_bandwidth(bandwidths)] / 1e6:.4f}")
    print(f"phase_margin_deg = {min(result['margin_deg'] for result in results.values()):.2f}")
    print(f"lock_time_us = {max(result['lock_time_s'] for result in results.values()) * 1e6:.3f}")
    static_phase_figures(values, results, setting.folder)
    trims = sorted({result["trim"] for result in results.values()})
    sources = measure_sources(setting, band, held, trims, noise)
    jitter_figures(setting, values, noise, sources, results)
    drift_figures(setting, values, results)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"model_minutes = {(usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime) / 60:.2f}")
    print(f"bench_wall_minutes = {(time.monotonic() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, ValueError, ModelError) as error:
        sys.exit(f"model: {error}")
