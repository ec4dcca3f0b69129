"""Decks of the jitter budget and the figures read from them: the ring's kick run and the .noise runs."""

from pathlib import Path

import numpy as np

from .blocks import _control, _reference_source, bits, oscillator_lines, wire_loads
from .phase_noise import JitterError, kick_sensitivity
from .waves import crossings, read_wrdata

RING_NODES = ("ph0", "ph1", "ph2", "ph3", "ph4")
KICKS = 24
# 2 fC moves an edge by up to about 6 ps, far above the fits' residual of about 10 fs, and is
# still a small part of the charge that swings a phase node.
KICK_CHARGE = 2e-15
# The run starts from its operating point with the bias settled, and one large kick moves the
# ring off its balanced point. A ring started from en takes over 100 ns to settle to the few
# femtoseconds that a kick is read to.
START_CHARGE = 20e-15
START_AT = 0.5e-9
KICK_BASE = 20e-12
# whole cycles between kicks, plus a share that walks the kicks once round the cycle
KICK_SPACING = 5
LEAD = 40e-9
TAIL_CYCLES = 6
STEPS_PER_CYCLE = 200
SNAPSHOTS = 24
# .noise from 1 kHz to 10 GHz, five points a decade
NOISE_SWEEP = "dec 5 1e3 1e10"


class KickSchedule:
    """Kick centre times for a ring whose period is near `period`."""

    def __init__(self, period, count=KICKS, lead=LEAD):
        self.period = period
        spacing = (KICK_SPACING + 1 / count) * period
        self.kicks = lead + spacing * np.arange(count)
        self.stop = self.kicks[-1] + TAIL_CYCLES * period


def _kick_source(schedule, charge=KICK_CHARGE):
    points = ["0 0"]
    for kick, size in [(START_AT, START_CHARGE)] + [(kick, charge) for kick in schedule.kicks]:
        peak = 2 * size / KICK_BASE
        points += [f"{kick - KICK_BASE / 2:.6e} 0", f"{kick:.6e} {peak:.6e}", f"{kick + KICK_BASE / 2:.6e} 0"]
    return f"ikick 0 ph0 pwl({' '.join(points)})"


def kick_deck(models, top_text, band, vctrl, schedule):
    """Bias, bands, ring and buffer with its load at a fixed band and vctrl, kicked on ph0.

    A reference through 50 ohm into tapro_refbuf runs beside it, for the slew of refin.
    """
    code = bits(band)
    lines = [f"* ring kicked {len(schedule.kicks)} times at band {band}", *models,
             "vavdd avdd 0 {vdd}", "ven en 0 {dvdd}",
             *[f"vb{k} b{k} 0 {'{dvdd}' if code[k] else 0}" for k in range(3)],
             f"vvctrl vctrl 0 {vctrl:.6f}",
             *oscillator_lines(top_text),
             "* charge kicks into ph0",
             _kick_source(schedule),
             *_reference_source(10e-9),
             "xrefload avdd 0 ref 0 refloadup refloaddn tapro_pfd",
             "creflogic ref 0 5f",
             *wire_loads(top_text, {"ref": "ref"})]
    step = schedule.period / STEPS_PER_CYCLE
    lines += _control([f"tran {step:.4e} {schedule.stop:.6e} 0 {step:.4e}",
                       "wrdata kick.txt " + " ".join(f"v({node})" for node in RING_NODES) + " v(tune) v(refin)"])
    return "\n".join(lines) + "\n"


class RingRun:
    """What the budget takes from the kick run."""

    def __init__(self, phases, sensitivity, residual, period, delays, snapshots, tune, refin_slew, refin_edge):
        self.phases, self.sensitivity, self.residual, self.period = phases, sensitivity, residual, period
        self.delays, self.snapshots, self.tune = delays, snapshots, tune
        self.refin_slew, self.refin_edge = refin_slew, refin_edge


def ring_run(path, schedule, vdd, dvdd, charge=KICK_CHARGE, count=SNAPSHOTS):
    """Sensitivity of ph0, the stage delays and the node voltages at `count` points of one unkicked cycle."""
    names = [f"v({node})" for node in RING_NODES] + ["v(tune)", "v(refin)"]
    waves = read_wrdata(path, names)
    time = waves["time"]
    if time[-1] < schedule.stop * 0.999:
        raise JitterError(f"the kick run stops at {time[-1] * 1e9:.1f} ns, before its last kick has settled")
    rises = {node: crossings(time, waves[f"v({node})"], vdd / 2, "rise", vdd / 10) for node in RING_NODES}
    lead = rises["ph0"][rises["ph0"] < schedule.kicks[0]]
    used = rises["ph0"][rises["ph0"] > schedule.kicks[0] - 20 * schedule.period]
    if lead.size < 20:
        raise JitterError("the ring gives fewer than 20 edges before its first kick")
    phases, sensitivity, residual = kick_sensitivity(used, schedule.kicks, charge)
    period = float(np.mean(np.diff(lead[-11:])))
    if abs(period / schedule.period - 1) > 0.05:
        raise JitterError(f"the ring runs at {1e-6 / period:.1f} MHz, not near {1e-6 / schedule.period:.1f} MHz")

    # each stage's rising edge after ph0's, over the last ten unkicked cycles
    delays = []
    for node in RING_NODES:
        late = []
        for edge in lead[-11:-1]:
            following = rises[node][rises[node] >= edge]
            if following.size == 0:
                raise JitterError(f"{node} has no rising edge after ph0's at {edge * 1e9:.2f} ns")
            late.append(((following[0] - edge) / period) % 1.0)
        delays.append(float(np.median(late)))

    start = lead[-2]
    times = start + period * np.arange(count) / count
    snapshots = np.array([[np.interp(t, time, waves[f"v({node})"]) for node in RING_NODES] for t in times])
    inside = (time >= start) & (time <= start + period)
    tune = float(np.mean(waves["v(tune)"][inside]))

    refin = waves["v(refin)"]
    rise = crossings(time, refin, dvdd / 2, "rise", dvdd / 10)
    if rise.size == 0:
        raise JitterError("refin never rises in the kick run")
    slope = np.gradient(refin, time)
    slew = float(np.interp(rise[0], time, slope))
    low = crossings(time, refin, 0.1 * dvdd, "rise")
    high = crossings(time, refin, 0.9 * dvdd, "rise")
    if low.size == 0 or high.size == 0 or not slew > 0:
        raise JitterError("the refin edge does not cross 10% and 90% of dvdd")
    edge = float(high[0] - low[low < high[0]][-1])
    return RingRun(phases, sensitivity, residual, period, delays, snapshots, tune, slew, edge)


def _ring_circuit(models, top_text, run, title):
    """Ring and buffer with every phase and tune held at the run's first snapshot, each phase's
    current sensed as a voltage on sense0 to sense4.

    Holding tune keeps the bias and band legs out of the ring's own noise. They enter through
    vctrl in the sources deck.
    """
    lines = [title, *models,
             "vavdd avdd 0 {vdd}", "ven en 0 {dvdd}", f"vtune tune 0 dc {run.tune:.6f} ac 1",
             "xring avdd 0 en tune ph0 ph1 ph2 ph3 ph4 tapro_ring",
             "xbuffer avdd 0 ph4 clkout clkdiv tapro_buffer",
             "xdiv2 avdd 0 clkdiv div2 tapro_div2",
             "cclkout clkout 0 44f",
             *wire_loads(top_text, {net: net for net in ("clkdiv", "div2")})]
    for k, node in enumerate(RING_NODES):
        lines += [f"vhold{k} hold{k} 0 {run.snapshots[0][k]:.6f}", f"vsense{k} hold{k} {node} 0",
                  f"hsense{k} sense{k} 0 vsense{k} 1"]
    return lines


def listing_deck(models, top_text, run):
    """One .noise of ph0 with every device's share, written whole so that the shares can be named."""
    analyses = [f"noise v(sense0) vtune {NOISE_SWEEP} 1", "setplot noise1", "wrdata listing.txt all"]
    return "\n".join(_ring_circuit(models, top_text, run, "* names of the ring's noise shares") +
                     _control(analyses)) + "\n"


def device_names(path):
    """The vectors of a listing that hold one device's whole noise, each of which has parts of its own."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path} does not exist")
    header = path.read_text().split("\n", 1)[0].split()
    shares = [name for name in header if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = [name for name in shares if any(other.startswith(name + "_") for other in shares)]
    if not devices:
        raise JitterError(f"{path} names no device's noise")
    return devices


def ring_noise_deck(models, top_text, run, devices):
    """The noise of every device at each phase, at each of the run's snapshots."""
    analyses, runs = [], 0
    for j, voltages in enumerate(run.snapshots):
        analyses += [f"alter vhold{k} dc = {voltage:.6f}" for k, voltage in enumerate(voltages)]
        for k in range(len(RING_NODES)):
            runs += 1
            analyses += [f"noise v(sense{k}) vtune {NOISE_SWEEP} 1", f"setplot noise{2 * runs - 1}",
                         f"wrdata ring{j}_{k}.txt {' '.join(devices)}"]
    return "\n".join(_ring_circuit(models, top_text, run, "* ring noise at points of its cycle") +
                     _control(analyses)) + "\n"


def read_spectra(path, columns):
    """Frequencies and the squared spectra of the columns of a table of noise densities."""
    waves = read_wrdata(path, columns)
    frequency = waves["time"]
    if frequency.size < 10 or np.any(frequency <= 0):
        raise JitterError(f"{path} is not a noise sweep")
    spectra = [waves[name.lower()] ** 2 for name in columns]
    return frequency, spectra


def ring_spectra(folder, devices, count=SNAPSHOTS):
    """Each device's current noise spectrum, A^2/Hz, as an array [device, node, snapshot, frequency]."""
    frequency, spectra = None, []
    for j in range(count):
        for k in range(len(RING_NODES)):
            found, values = read_spectra(Path(folder) / f"ring{j}_{k}.txt", devices)
            if frequency is not None and not np.array_equal(found, frequency):
                raise JitterError(f"ring{j}_{k}.txt has other frequencies than ring0_0.txt")
            frequency = found
            spectra.append(values)
    shaped = np.array(spectra).reshape(count, len(RING_NODES), len(devices), -1)
    return frequency, shaped.transpose(2, 1, 0, 3)


def sources_deck(models, top_text, band, vctrl, vdd, dvdd, trims):
    """Bias and band legs referred to vctrl, the pump's output current noise at each of the trim
    codes with UP on and off, and tapro_refbuf on its 50 ohm source at its threshold.
    """
    code = bits(band)
    lines = ["* bias, pump and reference noise", *models,
             "vavdd avdd 0 {vdd}", "ven en 0 {dvdd}", "von on 0 {dvdd}", "voff off 0 0",
             "* bias and band legs at the lock point, loaded by a stopped ring",
             f"vvctrl vctrl 0 dc {vctrl:.6f} ac 1",
             *[f"vb{k} b{k} 0 {'{dvdd}' if code[k] else 0}" for k in range(3)],
             "xbias avdd 0 en vbn vbp tapro_bias",
             "xbands avdd 0 en vctrl vbn b0 b1 b2 tune tapro_bands",
             "xring avdd 0 off tune ph0 ph1 ph2 ph3 ph4 tapro_ring",
             *wire_loads(top_text, {net: net for net in ("tune", "vbn", "vbp")}),
             "* pump with pump_en high and its output held at the lock voltage",
             "vup up 0 0", "vt0 t0 0 0", "vt1 t1 0 0", "vt2 t2 0 0",
             "xcp avdd 0 on on up off off off t0 t1 t2 pumpout pumpzero tapro_cp",
             f"vpump pumpsource 0 dc {vctrl:.6f} ac 1", "vpumpsense pumpsource pumpout 0",
             "hpump pumpsense 0 vpumpsense 1", f"vpumpzero pumpzero 0 {vctrl:.6f}",
             "* reference buffer on its 50 ohm source",
             "vrefdc refsource 0 dc 0 ac 1", "rrefsource refsource refin 50",
             "xrefbuf avdd 0 refin ref tapro_refbuf",
             "xrefload avdd 0 ref 0 refloadup refloaddn tapro_pfd",
             "creflogic ref 0 5f",
             *wire_loads(top_text, {"ref": "ref"})]
    # the buffer's input at the point where ref crosses mid-swing, found by a sweep
    analyses = [f"dc vrefdc 0 {dvdd:.4f} 1m",
                f"meas dc threshold when v(ref)={vdd / 2:.6f}",
                "alter vrefdc dc = threshold",
                f"noise v(tune) vvctrl {NOISE_SWEEP}",
                f"noise v(ref) vrefdc {NOISE_SWEEP}"]
    plots = ["noise1.inoise_spectrum", "noise3.inoise_spectrum"]
    runs = 2
    for trim in trims:
        analyses += [f"alter vt{k} dc = {dvdd if bit else 0}" for k, bit in enumerate(bits(trim))]
        # UP is active low
        for level in (0, dvdd):
            analyses += [f"alter vup dc = {level}", f"noise v(pumpsense) vpump {NOISE_SWEEP}"]
            runs += 1
            plots.append(f"noise{2 * runs - 1}.onoise_spectrum")
    analyses.append(f"wrdata sources.txt {' '.join(plots)}")
    return "\n".join(lines + _control(analyses)) + "\n"


class Sources:
    """Spectra of the sources deck on its frequencies: bias referred to vctrl (V^2/Hz), the
    reference buffer referred to its source (V^2/Hz), and the pump's output current (A^2/Hz)
    by trim code with UP on and with UP off.
    """

    def __init__(self, path, trims):
        columns = ["noise1.inoise_spectrum", "noise3.inoise_spectrum"]
        columns += [f"noise{2 * run - 1}.onoise_spectrum" for run in range(3, 3 + 2 * len(trims))]
        self.frequency, spectra = read_spectra(path, columns)
        self.bias, self.reference = spectra[0], spectra[1]
        self.pump_on = dict(zip(trims, spectra[2::2]))
        self.pump_off = dict(zip(trims, spectra[3::2]))
