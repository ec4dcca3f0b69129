"""Closed-loop decks of tapro_pll at N = 12, the runs behind them and their lock figures."""

import subprocess
import time
from pathlib import Path

import numpy as np

from . import blocks, lock
from .presets import REFERENCE_HZ
from .waves import WaveformError, crossings, frequency, mean_over, read_wrdata

TARGET_HZ = 600e6
PERIOD = 1 / REFERENCE_HZ
STEP = 1 / (50 * TARGET_HZ)
ENABLE_AT = 100e-9
# Run past the step at each corner. The phase came within 10 ps of its final value 1.30, 1.04
# and 1.26 us after the step at tt, ss and ff in CI on commit 2689360, and 50 settled cycles
# take 1 us more.
SETTLE = {"tt": 2.4e-6, "ss": 2.4e-6, "ff": 2.4e-6}
INITIAL_LEAD = 0.5e-9
EDGE = 100e-12
NSEL = {"s0": 0, "s1": 1}
# the lag deck's vctrl edge, and a time step of 200 a period of the ring at 600 MHz
LAG_EDGE = 20e-12
LAG_STEP = 1 / (200 * TARGET_HZ)
# The settling run has no transistor ring, so its step follows the truncation error of the
# detector's and pump's edges, with trtol at 1, under a cap of 200 ps. At tt its fb edges then
# lay within 1.7 ps of a run with a fixed 8.3 ps step, where the fixed 33 ps step of the
# transistor runs came within 6.6 ps, in under half that run's CPU time.
SETTLING_STEP = 200e-12
PROBES = ("v(clkout)", "v(fb)", "v(refin)", "v(xpll.vctrl)")


def deck(title, models, band, trim, vctrl, stop, pump_enable_at=None, reference_delay=None,
         extra_pulse_at=None, flops=True, ring_kick=True, save=(), zero=None, oscillator=None,
         reference_edges=None, reference_high=False):
    """A deck of tapro_pll with its output load, the codes held by sources and vctrl preset.

    models are the lines that bring in the corner's models, the leaves and the top. The
    reference stays low until reference_delay when that is given, so a run matches a run
    without reference until then. reference_edges, where given in its place, are the times
    at which each rising edge of the reference crosses mid-swing. With reference_high the
    reference stands high from the start until half a period before its first rising edge,
    or throughout where no edge is given. zero is the filter's inner
    node at the start, vctrl unless given. With oscillator, a dict of tapro_pll_settling's
    parameters, the deck holds that top in place of tapro_pll, with no clkout and so no output load.
    """
    codes = {f"b{k}": band >> k & 1 for k in range(3)} | {f"t{k}": trim >> k & 1 for k in range(3)}
    codes |= NSEL | {"sel_lo": 0, "sel_mid": 0, "sel_hi": 0, "assist_up": 0, "assist_dn": 0, "en": 1}
    lines = [f"* {title}", *models, "vavdd avdd 0 {vdd}", "vdvdd dvdd 0 {dvdd}"]
    lines += [f"v{name} {name} 0 {'{dvdd}' if bit else 0}" for name, bit in codes.items()]
    if pump_enable_at is None:
        lines.append("vpump_en pump_en 0 0")
    elif pump_enable_at <= 0:
        lines.append("vpump_en pump_en 0 {dvdd}")
    else:
        lines.append(f"vpump_en pump_en 0 pwl(0 0 {pump_enable_at:.6e} 0 {pump_enable_at + EDGE:.6e} {{dvdd}})")

    lines.append("* reference through 50 ohm with 100 ps edges")
    width = PERIOD / 2 - EDGE
    if reference_edges is not None:
        lines.append(f"vrefsource refsource 0 {reference_pwl(reference_edges, reference_high)}")
    elif reference_high:
        lines.append("vrefsource refsource 0 {dvdd}")
    elif reference_delay is None:
        lines.append("vrefsource refsource 0 0")
    else:
        lines.append(f"vrefsource refsource 0 pulse(0 {{dvdd}} {reference_delay:.6e} {EDGE:.1e} {EDGE:.1e} {width:.6e} {PERIOD:.6e})")
    if extra_pulse_at is None:
        lines.append("rrefsource refsource refin 50")
    else:
        lines.append(f"vrefextra refextra refsource pulse(0 {{dvdd}} {extra_pulse_at:.6e} {EDGE:.1e} {EDGE:.1e} {2e-9 - EDGE:.1e} 1)")
        lines.append("rrefsource refextra refin 50")

    if oscillator is not None:
        settings = " ".join(f"{name}={value:.9g}" for name, value in oscillator.items())
        lines.append(f"xpll avdd 0 refin en pump_en assist_up assist_dn t0 t1 t2 sel_lo sel_mid sel_hi fb ref tapro_pll_settling {settings}")
    else:
        lines.append("xpll avdd 0 refin en pump_en assist_up assist_dn b0 b1 b2 t0 t1 t2 s0 s1 sel_lo sel_mid sel_hi clkout fb ref tapro_pll")
        if flops:
            # The flops hold their data, as in the vco and divider benches, so their clock pins
            # are the load, and flop_clock_pin holds all that a clock pin drives.
            lines.append("* serializer load, the clock pins of eight flops and 20 fF of wire")
            lines += [f"xload{k} clkout dvdd 0 flop_clock_pin" for k in range(8)]
            lines.append("cclkout clkout 0 20f")
        else:
            lines.append("* screening load, about 3 fF for each of eight flop clock pins and 20 fF of wire")
            lines.append("cclkout clkout 0 44f")

    # A transistor ring needs one phase preset, without which its operating point does not
    # converge. The settling run's fb starts on the ideal clock.
    if oscillator is not None:
        kick = f" v(xpll.slip)=0 v(xpll.tuned)={vctrl:.6f}"
    else:
        kick = " v(xpll.ph0)=0" if ring_kick else ""
    probes = probe_names(oscillator is not None, save)
    zero = vctrl if zero is None else zero
    if oscillator is None:
        tran = [f"tran {STEP:.4e} {stop:.6e} 0 {STEP:.4e}"]
    else:
        tran = ["option trtol=1", f"tran {STEP:.4e} {stop:.6e} 0 {SETTLING_STEP:.4e}"]
    lines += [
        f".ic v(xpll.vctrl)={vctrl:.6f} v(xpll.zero)={zero:.6f}{kick}",
        ".save " + " ".join(probes),
        ".control",
        "set num_threads=1",
        *tran,
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wave.txt " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def reference_pwl(edges, start_high=False):
    """The reference's source as a PWL of 100 ps edges, high for half a period less an edge
    from each rising edge, so that it matches the pulse source wherever the edges lie a period
    apart. With start_high it stands high from the start and falls half a period before the first edge."""
    edges = np.asarray(edges, float)
    first = EDGE + (PERIOD / 2 if start_high else 0)
    if edges.size == 0 or edges[0] < first or np.any(np.diff(edges) < PERIOD / 2 + 2 * EDGE):
        raise ValueError("reference edges must start after one edge time, and half a period more where the "
                         "reference starts high, and lie over half a period apart")
    points = ["0 0"]
    if start_high:
        fall = edges[0] - PERIOD / 2
        points = ["0 {dvdd}", f"{fall - EDGE / 2:.6e} {{dvdd}}", f"{fall + EDGE / 2:.6e} 0"]
    for edge in edges:
        high = edge + EDGE / 2 + PERIOD / 2 - EDGE
        points += [f"{edge - EDGE / 2:.6e} 0", f"{edge + EDGE / 2:.6e} {{dvdd}}",
                   f"{high:.6e} {{dvdd}}", f"{high + EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def probe_names(settling=False, save=()):
    """Waveforms that a closed-loop run writes, PROBES and those saved besides; a settling run has
    fb's phase slip in place of clkout."""
    return (*(("v(xpll.slip)", *PROBES[1:]) if settling else PROBES), *save)


def simulate(folder, text, stop, environment=None, probes=PROBES, wave_name="wave.txt"):
    """Run one deck in its own folder; the waveforms and the wall-clock seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    started = time.monotonic()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    seconds = time.monotonic() - started
    if result.returncode != 0:
        raise WaveformError(f"ngspice failed in {folder}, see run.log")
    waves = read_wrdata(folder / wave_name, probes)
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise WaveformError(f"ngspice stopped at {waves['time'][-1]:.4g} s in {folder}, before {stop:.4g} s")
    return waves, seconds


def edges(waves, name, vdd, edge="rise"):
    return crossings(waves["time"], waves[name], vdd / 2, edge, vdd / 10)


def first_fb_edge(waves, vdd):
    """The first fb rising edge more than 5 ns after the time the pump would be enabled."""
    later = edges(waves, "v(fb)", vdd)
    later = later[later > ENABLE_AT + 5e-9]
    if later.size == 0:
        raise WaveformError("fb has no edge after the pump enable, so the oscillator or dividers do not run")
    return later[0]


def phases(waves, vdd, dvdd, enable, stop):
    """Reference edges after the pump enable and fb minus reference at each."""
    references = edges(waves, "v(refin)", dvdd)
    references = references[(references > enable) & (references < stop - PERIOD / 2)]
    return references, lock.cycle_phases(references, edges(waves, "v(fb)", vdd), PERIOD)


def slip_edges(waves, n, reference_hz=REFERENCE_HZ):
    """Rising clkout edges of a settling run, where the ring's phase n (f_ref t + slip) passes
    a whole cycle, slip being fb's phase against the ideal clock in cycles."""
    time = np.asarray(waves["time"], float)
    cycles = n * (reference_hz * time + np.asarray(waves["v(xpll.slip)"], float))
    if time.size < 2 or np.any(np.diff(cycles) < 0) or not cycles[-1] > cycles[0]:
        raise WaveformError("the settling run's phase does not advance")
    whole = np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]) + 1)
    return np.interp(whole, cycles, time)


def fb_counts(clock_edges, fb_edges):
    """Rising clkout edges from each rising fb edge up to the next."""
    clock_edges, fb_edges = np.asarray(clock_edges, float), np.asarray(fb_edges, float)
    if fb_edges.size < 2:
        raise WaveformError("fb needs two rising edges for a count")
    if clock_edges.size == 0 or clock_edges[0] > fb_edges[0] or clock_edges[-1] < fb_edges[-1]:
        raise WaveformError("clkout does not run across the fb edges it is counted between")
    return np.diff(np.searchsorted(clock_edges, fb_edges))


def settled_figures(waves, vdd, stop, window=20 * PERIOD, outputs=None):
    """Output frequency, spur and vctrl over the last `window` of a settled run, from clkout's
    rising edges, or from `outputs` where a settling run gives them."""
    if outputs is None:
        outputs = edges(waves, "v(clkout)", vdd)
    tail = outputs[outputs > stop - window - PERIOD]
    cycles = int(round(TARGET_HZ * window))
    if tail.size < cycles + 1:
        raise WaveformError("too few output edges in the settled tail")
    tail = tail[:cycles + 1]
    vctrl = waves["v(xpll.vctrl)"][waves["time"] > stop - window]
    return {
        "clkout_mhz": frequency(tail) / 1e6,
        "spur_dbc": lock.spur_dbc(tail, TARGET_HZ, REFERENCE_HZ),
        "vctrl_final_v": float(np.mean(vctrl)),
        "vctrl_ripple_mv": float(np.ptp(vctrl) * 1e3),
    }


def supply_power(waves, source, volts, window=20 * PERIOD, end=None):
    """Power drawn through a supply source over the `window` before `end`, in watts.

    Without end, the window ends at the run's last sample, which can fall a rounding error
    short of the stop time asked of ngspice.
    """
    time = waves["time"]
    end = time[-1] if end is None else end
    return -mean_over(time, waves[source], end - window, end) * volts


def lag_deck(models, top_text, band, vctrl, step, schedule):
    """Bias, band legs, ring and buffer with vctrl from a source that steps up by `step` and back.

    schedule holds the times at which the two steps cross their middle. The ring starts from
    its operating point with one phase preset, as in the closed-loop decks.
    """
    up, down = schedule.steps
    points = [(0.0, vctrl), (up - LAG_EDGE / 2, vctrl), (up + LAG_EDGE / 2, vctrl + step),
              (down - LAG_EDGE / 2, vctrl + step), (down + LAG_EDGE / 2, vctrl)]
    lines = [f"* tuning lag of band {band} about {vctrl:.4f} V", *models,
             "vavdd avdd 0 {vdd}", "ven en 0 {dvdd}",
             *[f"vb{k} b{k} 0 {'{dvdd}' if band >> k & 1 else 0}" for k in range(3)],
             "vvctrl vctrl 0 pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")",
             *blocks.oscillator_lines(top_text),
             ".ic v(ph0)=0",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran {LAG_STEP:.4e} {schedule.stop:.6e} 0 {LAG_STEP:.4e}",
             "wrdata lag.txt v(ph4)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class LagSchedule:
    """Times of the lag deck: the ring settles, the step up and the step back, each followed by
    `hold` of steady frequency, and the windows over which the steady frequencies are taken."""

    def __init__(self, start=40e-9, hold=50e-9, settle=20e-9):
        self.steps = (start + hold, start + 2 * hold)
        self.stop = start + 3 * hold
        self.windows = [((step - hold + settle / 2, step - 1e-9), (step + settle, step + hold - 1e-9))
                        for step in self.steps]


def detector_deck_at_trim(models, top_text, sweep, vctrl, trim):
    """The model bench's detector deck with the pump at trim code `trim` in place of its own."""
    lines, changed = [], 0
    for line in blocks.detector_deck(models, top_text, sweep, vctrl).splitlines():
        words = line.split()
        if len(words) == 4 and words[0] in ("vt0", "vt1", "vt2") and words[1] == words[0][1:] and words[2] == "0":
            bit = trim >> int(words[0][2]) & 1
            line = f"{words[0]} {words[1]} 0 {'{dvdd}' if bit else 0}"
            changed += 1
        lines.append(line)
    if changed != 3:
        raise ValueError(f"the detector deck holds {changed} trim sources, not 3")
    return "\n".join(lines) + "\n"


def filter_deck(models, top_text):
    """The filter's admittances at the model bench's frequency, each node driven with the other held."""
    lines = ["* filter admittances", *models, "vavdd avdd 0 {vdd}",
             "xlfv fv fz0 0 tapro_lf", "vfv fv 0 dc {vdd/2} ac 1", "vfz0 fz0 0 {vdd/2}",
             "xlfz fv0 fz 0 tapro_lf", "vfz fz 0 dc {vdd/2} ac 1", "vfv0 fv0 0 {vdd/2}",
             *blocks.wire_loads(top_text, {"vctrl": "fv", "zero": "fz"}, "filter"),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"ac lin 1 {blocks.FILTER_HZ:.0f} {blocks.FILTER_HZ:.0f}",
             "let gv = real(-i(vfv))", "let bv = imag(-i(vfv))", "let gz = real(-i(vfz))", "let bz = imag(-i(vfz))",
             "wrdata filter.txt gv bv gz bz", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def band_step(bands):
    """The time step of the model bench's oscillator runs that hold bands, the finest of them."""
    return blocks.ring_step([code for half in blocks.OSCILLATOR_HALVES if set(half) & set(bands) for code in half])


def model_band_points(band):
    """The plateaus, as (band, share of AVDD), of the model bench's oscillator run that holds
    band, from its start to the end of that band. blocks.plateau_deck at band_step gives that
    run up to there."""
    half = next((half for half in blocks.OSCILLATOR_HALVES if band in half), None)
    if half is None:
        raise ValueError(f"there is no band {band}")
    return [(code, share) for code in half if code <= band for share in blocks.RING_SHARES]


def band_curve(frequencies, band, vdd):
    """Model entries of one band's curve over RING_SHARES, from {(band, share): Hz}."""
    values = {f"ring_v_{k}": share * vdd for k, share in enumerate(blocks.RING_SHARES)}
    for k, share in enumerate(blocks.RING_SHARES):
        if (band, share) not in frequencies:
            raise WaveformError(f"band {band} has no frequency at {share * vdd:.3f} V")
        values[f"ring_hz_{band}_{k}"] = frequencies[(band, share)]
    return values
