"""Loop figures where a temperature swing has moved the lock point after calibration."""

import math

import numpy as np

from . import loop_fit, presets, tuning
from .model_parameters import BANDS
from .blocks import oscillator_lines
from .presets import REFERENCE_HZ
from .waves import WaveformError, crossings, frequency, read_wrdata

# the drift rows' temperature ends
ENDS = {"cold": -40.0, "hot": 125.0}
OTHER = {"cold": "hot", "hot": "cold"}
# the drift rows choose the band at 0.6 V
MIDDLE_V = 0.6
# three points this far apart about a lock voltage give the local slope
SPACING_V = 0.05
# a lock voltage found further than this from its points' centre is measured again about itself
REACH_V = 2 * SPACING_V
ROUNDS = 3
# Each run starts from an operating point with the phases kicked. The ring's period comes within
# about 0.02% of its settled value four periods after the kick and three after a 50 mV step of
# vctrl. At -40 C it then still wanders by up to 0.15% from period to period, so a point that
# enters a slope is read over more periods than one that only chooses a band or a trim.
KICK_PERIODS = 5
STEP_PERIODS = 3
READ_PERIODS = 6
QUICK_PERIODS = 3
STEPS_PER_PERIOD = 50
# the ring at a temperature end may run this much slower than the estimate that sizes its run
SLOW = 0.85
STEP_EDGE = 200e-12


class Run:
    """One transient of one band at one temperature end, through vctrl levels in rising order,
    each held while the ring settles and then for `periods` periods."""

    def __init__(self, name, end, band, levels, estimates, periods=READ_PERIODS):
        if end not in ENDS:
            raise ValueError(f"a drift run is cold or hot, not {end!r}")
        if not levels or len(levels) != len(estimates):
            raise ValueError(f"{name} needs one frequency estimate for each of its levels")
        for estimate in estimates:
            if not (math.isfinite(estimate) and estimate > 0):
                raise ValueError(f"a frequency estimate of {name} is not positive: {estimate}")
        order = np.argsort(levels)
        self.name, self.end, self.band, self.periods = name, end, band, periods
        self.levels = [float(levels[k]) for k in order]
        self.plateaus, time = [], 0.0
        for k in order:
            period = 1 / (SLOW * estimates[k])
            settled = time + (KICK_PERIODS if not self.plateaus else STEP_PERIODS) * period
            stop = settled + (periods + 1) * period
            self.plateaus.append((time, settled, stop))
            time = stop
        self.stop = time
        self.step = 1 / (STEPS_PER_PERIOD * 1.1 * max(estimates))


def _source(name, points):
    return f"alter @{name}[pwl] = [ " + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + " ]"


def deck(models, top_text, dvdd, runs):
    """Bias, band legs, ring and buffer as the oscillator runs hold them, with en high, through one
    transient for each run."""
    if not runs:
        raise ValueError("a drift deck needs one run or more")
    lines = ["* oscillator points at the temperature ends", *models,
             "vavdd avdd 0 {vdd}", "ven en 0 {dvdd}",
             *[f"vb{k} b{k} 0 pwl(0 0 1 0)" for k in range(3)],
             "vvctrl vctrl 0 pwl(0 0 1 0)", *oscillator_lines(top_text),
             "* a kick on the phases starts the ring at once",
             ".ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0 v(ph3)={vdd}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for run in runs:
        for k in range(3):
            level = dvdd if run.band >> k & 1 else 0.0
            lines.append(_source(f"vb{k}", [(0.0, level), (1.0, level)]))
        vctrl = [(0.0, run.levels[0])]
        for (start, _, _), level in zip(run.plateaus[1:], run.levels[1:]):
            vctrl += [(start, vctrl[-1][1]), (start + STEP_EDGE, level)]
        vctrl.append((1.0, run.levels[-1]))
        lines += [_source("vvctrl", vctrl), f"option temp={ENDS[run.end]:g}",
                  f"tran {run.step:.4e} {run.stop:.6e} 0 {run.step:.4e}", f"wrdata {run.name}.txt v(ph4)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_run(folder, run, vdd):
    """The ring's frequency on each plateau of a run once settled, by level."""
    waves = read_wrdata(folder / f"{run.name}.txt", ["v(ph4)"])
    if waves["time"][-1] < run.stop * (1 - 1e-6):
        raise WaveformError(f"{run.name} stops at {waves['time'][-1]:.4g} s, before {run.stop:.4g} s")
    rises = crossings(waves["time"], waves["v(ph4)"], vdd / 2, "rise", vdd / 10)
    result = {}
    for level, (_, settled, stop) in zip(run.levels, run.plateaus):
        inside = rises[(rises > settled) & (rises <= stop)]
        if inside.size < run.periods + 1:
            raise WaveformError(f"{run.name} has {inside.size} settled ring edges at {level:.3f} V, "
                                f"{run.periods + 1} needed")
        result[level] = frequency(inside)
    return result


def bracket(middle, target):
    """Bands that lie about target at 0.6 V: the highest at or below it and the lowest at or above it."""
    below = [band for band, hz in middle.items() if hz <= target]
    above = [band for band, hz in middle.items() if hz >= target]
    low = max(below) if below else 0
    high = min(above) if above else BANDS - 1
    return list(range(low, high + 1))


def missing_band(measured, target):
    """A band that the choice for target still needs, or None once the measured bands bracket it.

    The measured bands must be consecutive and rise in frequency, so that any band left out lies
    further from target than one of them.
    """
    codes = sorted(measured)
    if not codes or codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError(f"the bands measured at {MIDDLE_V} V, {codes}, are not consecutive")
    hz = [measured[code] for code in codes]
    if not np.all(np.isfinite(hz)) or np.any(np.diff(hz) <= 0):
        raise ValueError(f"the bands' frequencies at {MIDDLE_V} V do not rise with the code")
    if hz[0] > target and codes[0] > 0:
        return codes[0] - 1
    if hz[-1] < target and codes[-1] < BANDS - 1:
        return codes[-1] + 1
    return None


def points_about(centre, vdd):
    """Three levels SPACING_V apart about centre, kept within 0 V and AVDD."""
    middle = min(max(centre, SPACING_V), vdd - SPACING_V)
    return [middle - SPACING_V, middle, middle + SPACING_V]


def lock_point(levels, frequencies, target):
    """Lock voltage of target and the local slope there, from the parabola through three points."""
    centre = float(np.mean(levels))
    fit = tuning.local_fit(levels, frequencies, centre)
    vctrl = tuning.fit_vctrl(fit, centre, target)
    slope = fit[1] + 2 * fit[2] * (vctrl - centre)
    if not slope > 0:
        raise ValueError(f"the tuning slope at {vctrl:.3f} V is {slope:.4g} Hz/V, not positive")
    return vctrl, slope


def trim_for(low_hz, high_hz, n):
    """The trim code that calibration sets from the band's frequencies at the low and high taps."""
    return presets.trim_code(presets.count_difference(low_hz, high_hz, n))


def scaled_figures(measured, nominal, drifted, r1_ohm, c0_f, c2_f, reference_hz=REFERENCE_HZ):
    """The model's measured bandwidth and crossover at N, moved by the fit's ratio from the
    model's own lock point to the drifted one, and the margin with e^(-sT/2) at that crossover."""
    for name, figures in (("measured", measured), ("nominal", nominal), ("drifted", drifted)):
        for key in ("bandwidth_hz", "crossover_hz"):
            if not (math.isfinite(figures[key]) and figures[key] > 0):
                raise ValueError(f"the {name} {key} is not a positive number: {figures[key]}")
    bandwidth = measured["bandwidth_hz"] * drifted["bandwidth_hz"] / nominal["bandwidth_hz"]
    crossover = measured["crossover_hz"] * drifted["crossover_hz"] / nominal["crossover_hz"]
    margin = loop_fit.delayed_margin(crossover, r1_ohm, c0_f, c2_f, reference_hz)
    return {"bandwidth_hz": bandwidth, "crossover_hz": crossover, "margin_deg": margin}


def worst(cases):
    """Lowest and highest bandwidth and lowest margin over the cases."""
    if not cases:
        raise ValueError("no drift case to judge")
    bandwidths = [case["bandwidth_hz"] for case in cases]
    return min(bandwidths), max(bandwidths), min(case["margin_deg"] for case in cases)
