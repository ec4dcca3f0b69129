"""Block decks of the model bench and the model parameters measured from their results."""

import math
from pathlib import Path

import numpy as np

from .counting import edge_delays
from .model_parameters import BANDS, RING_SHARES, STATIC_POINTS, STATIC_STATES, STATIC_V, static_current
from .presets import REFERENCE_HZ
from .waves import WaveformError, crossings, frequency, read_wrdata

PERIOD = 1 / REFERENCE_HZ
EDGE = 100e-12
RING_SETTLE = 8e-9
RING_MEASURE = 12e-9
# The fast start lets go some 275 to 300 ns after en and the ring settles with it, so the first
# plateau runs well past that. At 100 ns the ring at ss had not yet started.
FIRST_PLATEAU = 400e-9
EN_AT = 2e-9
DIVIDER_CLOCK_HZ = 500e6
# the model bench's two oscillator runs
OSCILLATOR_HALVES = ((0, 1, 2, 3), (4, 5, 6, 7))
# the hold of each modulus in the loop bench's timing deck
MODULUS_SPAN = 150e-9
# fb against the reference at the detector's inputs, each held for two cycles after two at zero.
# 10 ps apart wherever the bleed can park the loop, so three points or more lie within NEAR_SPAN
PHASES = tuple(step * 1e-12 for step in (
    -400, -300, -200, -100, -60, -40, -20, 0, 10, 20, 30, 40, 50, 60, 70, 80,
    90, 100, 110, 120, 130, 140, 150, 160, 170, 180, 200, 230, 260, 300, 400, 500))
WARM_CYCLES = 2
REPEATS = 2
FIT_FROM, FIT_TO = 20e-12, 400e-12
CODES = tuple(range(8))
# the jitter transfer's tones are 15 ps peak, so the gain that the loop sees is fitted over that span
NEAR_SPAN = 15e-12
TAP_HOLD = 1.5e-6
TRIM_CODE = 3
FILTER_HZ = 10e6


def bits(code, width=3):
    return [code >> k & 1 for k in range(width)]


def wire_loads(top_text, nets, suffix="wire"):
    """Estimated wire capacitors of tapro_pll on the nets, a dict from the top's net to the deck's."""
    lines = []
    for line in top_text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("c") and words[1] in nets and words[2] == "vss":
            lines.append(f"{words[0]}{suffix} {nets[words[1]]} 0 {words[3]}")
    found = {line.split()[1] for line in lines}
    if found != set(nets.values()):
        raise ValueError(f"tapro_pll has no wire load on {', '.join(sorted(set(nets.values()) - found))}")
    return lines


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def _steps(name, changes, high):
    """Source of a logic level that takes (time, 0 or 1) changes with 50 ps edges."""
    level = changes[0][1]
    points = [(0.0, high if level else 0)]
    for time, new in changes[1:]:
        if new != level:
            points += [(time, high if level else 0), (time + 50e-12, high if new else 0)]
            level = new
    return f"v{name} {name} 0 {_pwl(points)}"


def _control(analyses):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *analyses, ".endc", ".end"]


def oscillator_lines(top_text):
    """Bias, band legs, ring, and the buffer with its loads and div2, on vctrl, en and b0 to b2."""
    return [
        "xbias avdd 0 en vbn vbp tapro_bias",
        "xbands avdd 0 en vctrl vbn b0 b1 b2 tune tapro_bands",
        "xring avdd 0 en tune ph0 ph1 ph2 ph3 ph4 tapro_ring",
        "xbuffer avdd 0 ph4 clkout clkdiv tapro_buffer",
        "xdiv2 avdd 0 clkdiv div2 tapro_div2",
        "* about 3 fF for each of eight flop clock pins and 20 fF of wire",
        "cclkout clkout 0 44f",
        *wire_loads(top_text, {net: net for net in ("ph4", "tune", "vbn", "vbp", "clkdiv", "div2")}),
    ]


class Plateau:
    def __init__(self, band, share, start, stop):
        self.band, self.share, self.start, self.stop = band, share, start, stop


def ring_step(bands):
    """The time step of an oscillator run through bands, 50 steps a period at its fastest point.
    The ring stays under 1.3 GHz in band 7 at AVDD, and the bands scale as 5 + code, so the lower
    bands take a longer step."""
    return 1 / (50 * 1.3e9 * (5 + max(bands)) / (5 + BANDS - 1))


def plateau_deck(models, top_text, vdd, points, step):
    """Bias, band legs, ring and buffer through plateaus of (band, share of AVDD) in order, the
    first from en's rise and the others from the last."""
    plateaus, time = [], EN_AT
    for band, share in points:
        length = (FIRST_PLATEAU if not plateaus else RING_SETTLE) + RING_MEASURE
        plateaus.append(Plateau(band, share, time, time + length))
        time += length
    stop = time
    vctrl = [(0.0, plateaus[0].share * vdd)]
    for plateau in plateaus:
        vctrl += [(plateau.start, vctrl[-1][1]), (plateau.start + 200e-12, f"{plateau.share * vdd:.6f}")]
    bands = sorted({plateau.band for plateau in plateaus})
    lines = [f"* oscillator curves of bands {', '.join(map(str, bands))}", *models,
             "vavdd avdd 0 {vdd}", _steps("en", [(0.0, 0), (EN_AT, 1)], "{dvdd}")]
    for k in range(3):
        lines.append(_steps(f"b{k}", [(0.0, bits(plateaus[0].band)[k])] +
                            [(p.start, bits(p.band)[k]) for p in plateaus[1:]], "{dvdd}"))
    lines += [f"vvctrl vctrl 0 {_pwl(vctrl)}", *oscillator_lines(top_text)]
    lines += _control([f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", "wrdata oscillator.txt v(ph4) v(clkout) v(en)"])
    return "\n".join(lines) + "\n", plateaus


def oscillator_deck(models, top_text, vdd, bands):
    """Bias, band legs, ring and buffer, stepping each band through the vctrl grid in one run."""
    points = [(band, share) for band in bands for share in RING_SHARES]
    return plateau_deck(models, top_text, vdd, points, ring_step(bands))


def band_frequencies(waves, plateaus, vdd):
    """Frequency of ph4 over the measured end of each plateau, by (band, share)."""
    rises = crossings(waves["time"], waves["v(ph4)"], vdd / 2, "rise", vdd / 10)
    result = {}
    for plateau in plateaus:
        inside = rises[(rises > plateau.stop - RING_MEASURE) & (rises < plateau.stop)]
        result[(plateau.band, plateau.share)] = frequency(inside)
    return result


def ring_start(waves, vdd, dvdd):
    """Time from en rising to the ring's first ph4 rising edge."""
    enable = crossings(waves["time"], waves["v(en)"], dvdd / 2, "rise")
    rises = crossings(waves["time"], waves["v(ph4)"], vdd / 2, "rise", vdd / 10)
    if enable.size == 0 or not np.any(rises > enable[0]):
        raise WaveformError("the ring does not start after en")
    return float(rises[rises > enable[0]][0] - enable[0])


def ring_edges(waves, vdd):
    """ph4's edges of both directions, which the model's ring stands for."""
    return np.sort(np.concatenate([crossings(waves["time"], waves["v(ph4)"], vdd / 2, edge, vdd / 10)
                                   for edge in ("rise", "fall")]))


def since_ring(ring, effects):
    """Time from the last ph4 edge before each effect edge to that edge."""
    effects = np.asarray(effects, float)
    effects = effects[effects > ring[0]]
    if effects.size == 0:
        raise WaveformError("no edge follows the ring's first edge")
    return effects - ring[np.searchsorted(ring, effects) - 1]


def output_delay(waves, vdd):
    """Median delay from a ph4 edge to the clkout rising edge after it."""
    return float(np.median(since_ring(ring_edges(waves, vdd), crossings(waves["time"], waves["v(clkout)"], vdd / 2,
                                                                        "rise", vdd / 10))))


class Timing:
    """Schedule of the timing deck: the reference edges and the modulus segments.

    Each modulus is held for the fb period under way at its change, one more to settle, and the
    two or more that divider_figures reads, wherever the divider's state at power-up puts fb's
    first rise up to 33 ns. N = 8 and 10 are held for MODULUS_SPAN less three and two of their
    periods, so the changes fall at the same points of fb's cycle as with holds of MODULUS_SPAN.
    A change to N = 12 may leave one more period of N = 10, so N = 12 is held for the first rise
    up to 21 ns after its change, one period of N = 10 and three of N = 12, and 2 ns more.
    """

    def __init__(self):
        self.moduli = ((8, 0.0), (10, 102e-9), (12, 212e-9))
        self.stop = 327e-9
        # A source edge of the reference that meets a divider edge moves fb's delay by up to
        # 0.5 ps through its breakpoints. From 16 ns its edges meet fb at N = 10 and 12 where a
        # reference from 4 ns met them with holds of MODULUS_SPAN.
        self.references = 16e-9 + PERIOD * np.arange(int((self.stop - 16e-9) / PERIOD))


class Sweep:
    """Schedule of the detector deck: each phase of PHASES held for REPEATS cycles after the warm cycles."""

    def __init__(self, phases=PHASES):
        self.phases = np.concatenate([np.zeros(WARM_CYCLES), np.repeat(phases, REPEATS)])
        self.references = 4e-9 + PERIOD * np.arange(self.phases.size)
        self.stop = self.references[-1] + PERIOD


def _reference_source(first):
    """The reference through 50 ohm with 100 ps edges, its first rise crossing mid-swing at first."""
    return [f"vrefsource refsource 0 pulse(0 {{dvdd}} {first - EDGE / 2:.6e} {EDGE:.1e} {EDGE:.1e} "
            f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
            "rrefsource refsource refin 50",
            "xrefbuf avdd 0 refin ref tapro_refbuf"]


def timing_deck(models, top_text, timing):
    """Reference buffer, and the dividers from ph4 at each modulus."""
    period = 1 / DIVIDER_CLOCK_HZ
    codes = {8: (0, 0), 10: (1, 0), 12: (0, 1)}
    select = [[(start, codes[n][k]) for n, start in timing.moduli] for k in range(2)]
    lines = [
        "* reference buffer and dividers", *models,
        "vavdd avdd 0 {vdd}",
        "* ring output through 50 ohm with 100 ps edges",
        f"vph4source ph4source 0 pulse(0 {{vdd}} 1n {EDGE:.1e} {EDGE:.1e} {period / 2 - EDGE:.4e} {period:.4e})",
        "rph4 ph4source ph4 50",
        "xbuffer avdd 0 ph4 clkout clkdiv tapro_buffer",
        "cclkout clkout 0 44f",
        "xdiv2 avdd 0 clkdiv div2 tapro_div2",
        _steps("s0", select[0], "{dvdd}"), _steps("s1", select[1], "{dvdd}"),
        "xdiv456 avdd 0 div2 s0 s1 fb tapro_div456",
        "* fb loaded by a detector and about 5 fF of logic clock input",
        "xfbload avdd 0 0 fb fbloadup fbloaddn tapro_pfd",
        "cfblogic fb 0 5f",
        *_reference_source(timing.references[0]),
        "xrefload avdd 0 ref 0 refloadup refloaddn tapro_pfd",
        "creflogic ref 0 5f",
        *wire_loads(top_text, {net: net for net in ("ph4", "clkdiv", "div2", "fb", "ref")}),
    ]
    step = period / 100
    lines += _control([f"tran {step:.4e} {timing.stop:.6e} 0 {step:.4e}",
                       "wrdata timing.txt v(ph4) v(fb) v(s0) v(s1) v(refin) v(ref)"])
    return "\n".join(lines) + "\n"


def detector_deck(models, top_text, sweep, vctrl):
    """The detector driving the pump at trim code 3 through the phase sweep, vctrl held at vctrl.

    pump_en is high, so the static currents flow as they do near lock.
    """
    # each fb edge crosses mid-swing at its reference edge plus the cycle's phase
    fb = [(0.0, 0)]
    for edge, phase in zip(sweep.references, sweep.phases):
        rise = edge + phase - EDGE / 2
        fb += [(rise, 0), (rise + EDGE, "{dvdd}"), (rise + PERIOD / 2, "{dvdd}"), (rise + PERIOD / 2 + EDGE, 0)]
    trim = bits(TRIM_CODE)
    lines = [
        "* detector and pump through a phase sweep", *models,
        "vavdd avdd 0 {vdd}", "ven en 0 {dvdd}", "vpump_en pump_en 0 {dvdd}",
        "vassist_up assist_up 0 0", "vassist_dn assist_dn 0 0",
        *[f"vt{k} t{k} 0 {'{dvdd}' if trim[k] else 0}" for k in range(3)],
        *_reference_source(sweep.references[0]),
        "creflogic ref 0 5f",
        "* fb through 50 ohm with 100 ps edges, squared by a copy of the reference buffer",
        f"vfbsource fbsource 0 {_pwl(fb)}",
        "rfbsource fbsource fbin 50",
        "xfbbuf avdd 0 fbin fb tapro_refbuf",
        "cfblogic fb 0 5f",
        "xpfd avdd 0 ref fb up dn tapro_pfd",
        "xcp avdd 0 en pump_en up dn assist_up assist_dn t0 t1 t2 vctrl zero tapro_cp",
        # Each node is held through 100 ohm, because the pump's output on an ideal source stopped
        # ngspice with a time step too small. With the wire load it settles in a few ps.
        f"vhold vctrlsource 0 {vctrl:.6f}",
        "rhold vctrlsource vctrl 100",
        f"vzero zerosource 0 {vctrl:.6f}",
        "rzero zerosource zero 100",
        *wire_loads(top_text, {net: net for net in ("fb", "ref", "up", "dn", "vctrl", "zero")}),
    ]
    # The step follows the truncation error, with trtol at 1, rather than a fixed 20 ps. At tt
    # the delays, charges and phases then lay within 0.5 ps and 0.05 fC of a run with a fixed
    # 5 ps step, closer than the fixed 20 ps run came, in about a fifth of its CPU time, and a
    # cap of 200 ps or 500 ps on the step gave the same figures.
    lines += _control(["option numdgt=8", "option trtol=1", f"tran 1p {sweep.stop:.6e} 0 1n",
                       "wrdata detector.txt v(ref) v(fb) v(up) v(dn) i(vhold)"])
    return "\n".join(lines) + "\n"


def divider_figures(waves, timing, vdd, dvdd):
    """fb's rise and fall delays from the ph4 edge before each, and fb's duty at each N."""
    time = waves["time"]
    ring = ring_edges(waves, vdd)
    rises = crossings(time, waves["v(fb)"], vdd / 2, "rise", vdd / 10)
    falls = crossings(time, waves["v(fb)"], vdd / 2, "fall", vdd / 10)
    figures, rise_delays, fall_delays = {}, [], []
    for index, (n, start) in enumerate(timing.moduli):
        stop = timing.moduli[index + 1][1] if index + 1 < len(timing.moduli) else timing.stop
        # skip the period under way at the change and the one after it
        inside = rises[(rises > start) & (rises < stop)][2:]
        if inside.size < 3:
            raise WaveformError(f"fb has too few whole periods at N = {n}")
        duties = []
        for first, second in zip(inside[:-1], inside[1:]):
            fall = falls[(falls > first) & (falls < second)]
            if fall.size != 1:
                raise WaveformError(f"an fb period at N = {n} has {fall.size} falling edges")
            duties.append((fall[0] - first) / (second - first))
            fall_delays.append(since_ring(ring, fall)[0])
            rise_delays.append(since_ring(ring, [first])[0])
        figures[n] = float(np.mean(duties))
    return figures, float(np.median(rise_delays)), float(np.median(fall_delays))


def refbuf_delays(waves, dvdd, vdd):
    time = waves["time"]
    delays = {}
    for edge in ("rise", "fall"):
        source = crossings(time, waves["v(refin)"], dvdd / 2, edge, dvdd / 10)
        out = crossings(time, waves["v(ref)"], vdd / 2, edge, vdd / 10)
        delays[edge] = float(np.median(edge_delays(source, out)))
    return delays["rise"], delays["fall"]


def pulse_charges(time, current, references, steady_current):
    """Charge into vctrl over each reference cycle, less the pump's steady current into vctrl."""
    charges = []
    for edge in references:
        start, stop = edge - PERIOD / 4, edge + 3 * PERIOD / 4
        inside = (time > start) & (time < stop)
        grid = np.concatenate([[start], time[inside], [stop]])
        samples = np.interp(grid, time, current)
        charges.append(float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2) - steady_current * PERIOD)
    return np.array(charges)


def line_fit(widths, charges):
    """Slope and intercept of charge against width over the widths from 20 to 400 ps."""
    widths, charges = np.asarray(widths, float), np.asarray(charges, float)
    chosen = (widths >= FIT_FROM) & (widths <= FIT_TO)
    if np.count_nonzero(chosen) < 3:
        raise WaveformError("fewer than three pulses lie between 20 and 400 ps")
    slope, intercept = np.polyfit(widths[chosen], charges[chosen], 1)
    if not slope > 0:
        raise WaveformError("the pump's charge does not grow with the pulse width")
    return float(slope), float(intercept)


def narrowest_pulse(widths, charges, slope, intercept):
    """Narrowest width from which every pulse moves at least half the fitted line's charge."""
    widths, charges = np.asarray(widths, float), np.asarray(charges, float)
    order = np.argsort(widths)
    widths, charges = widths[order], charges[order]
    positive = widths > 0
    widths, charges = widths[positive], charges[positive]
    if widths.size == 0:
        raise WaveformError("no pulse of positive width")
    short = np.nonzero(charges < 0.5 * (slope * widths + intercept))[0]
    if short.size == 0:
        return float(widths[0])
    if short[-1] + 1 >= widths.size:
        raise WaveformError("even the widest pulse moves less than half the fitted charge")
    return float(widths[short[-1] + 1])


def detector_figures(waves, sweep, vdd, steady_current):
    """The detector's set and clear delays, the pump's pulse transfer on each side, and the
    charge of each cycle's pulses against its phase.

    steady_current is the open pump's static current into vctrl at the held voltage, which the
    model carries apart from the pulses, so it is taken out of each cycle's charge.

    Only the last cycle of each phase is used, so that every cycle follows one of the same phase,
    as it does near lock.
    """
    time = waves["time"]
    half = vdd / 2
    ref_rises = crossings(time, waves["v(ref)"], half, "rise", vdd / 10)
    fb_rises = crossings(time, waves["v(fb)"], half, "rise", vdd / 10)
    up_falls = crossings(time, waves["v(up)"], half, "fall", vdd / 10)
    up_rises = crossings(time, waves["v(up)"], half, "rise", vdd / 10)
    dn_rises = crossings(time, waves["v(dn)"], half, "rise", vdd / 10)
    dn_falls = crossings(time, waves["v(dn)"], half, "fall", vdd / 10)
    count = sweep.references.size
    if ref_rises.size < count or fb_rises.size == 0:
        raise WaveformError(f"ref has {ref_rises.size} rising edges, the sweep {count}")
    references = ref_rises[:count]
    fbs = np.array([fb_rises[np.argmin(np.abs(fb_rises - edge))] for edge in references])
    phases = fbs - references
    if np.any(np.abs(phases - sweep.phases) > 50e-12):
        raise WaveformError("an fb edge lies more than 50 ps from where the sweep puts it")

    def first_after(edges, moment, within):
        later = edges[(edges > moment) & (edges < moment + within)]
        return later[0] - moment if later.size else np.nan

    last = np.arange(WARM_CYCLES + REPEATS - 1, count, REPEATS)
    sets, clears = {"up": [], "dn": []}, {"up": [], "dn": []}
    for k in last:
        if phases[k] >= 100e-12:
            sets["up"].append(first_after(up_falls, references[k], phases[k]))
            clears["up"].append(first_after(up_rises, fbs[k], PERIOD / 4))
        elif phases[k] <= -100e-12:
            sets["dn"].append(first_after(dn_rises, fbs[k], -phases[k]))
            clears["dn"].append(first_after(dn_falls, references[k], PERIOD / 4))
    delays = {}
    for side in ("up", "dn"):
        for kind, values in (("set", sets[side]), ("clear", clears[side])):
            values = np.array(values)
            if values.size == 0 or np.any(np.isnan(values)):
                raise WaveformError(f"{side.upper()} has no clean pulse to time its {kind} delay")
            delays[f"{side}_{kind}_s"] = float(np.median(values))

    charges = pulse_charges(time, waves["i(vhold)"], references[last], steady_current)
    phases = phases[last]
    up_widths = phases + delays["up_clear_s"] - delays["up_set_s"]
    dn_widths = -phases + delays["dn_clear_s"] - delays["dn_set_s"]
    # each side's line only from cycles in which the other switch stays open
    up = phases > max(0.0, delays["dn_clear_s"] - delays["dn_set_s"])
    down = phases < min(0.0, delays["up_set_s"] - delays["up_clear_s"])
    up_slope, up_q0 = line_fit(up_widths[up], charges[up])
    dn_slope, dn_q0 = line_fit(dn_widths[down], -charges[down])
    figures = dict(delays)
    figures.update(up_current=up_slope, up_q0_c=up_q0, dn_current=dn_slope, dn_q0_c=dn_q0,
                   pulse_min_s=narrowest_pulse(up_widths[up], charges[up], up_slope, up_q0),
                   phases=phases, charges=charges)
    return figures


def _transfer(phases, charges):
    phases, charges = np.asarray(phases, float), np.asarray(charges, float)
    if phases.ndim != 1 or phases.shape != charges.shape or phases.size < 3:
        raise WaveformError("a detector transfer needs three or more points, as equal arrays")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(charges))):
        raise WaveformError("a phase or charge of the detector transfer is not finite")
    order = np.argsort(phases)
    phases, charges = phases[order], charges[order]
    if np.any(np.diff(phases) <= 0):
        raise WaveformError("two points of the detector transfer have the same phase")
    return phases, charges


def parked_phase(phases, charges, static_charge):
    """Phase at which the pump's charge per cycle returns the charge that the static currents draw.

    The charges are those of the pump's pulses alone, and static_charge is drawn from the
    filter over one cycle, negative where the static currents charge it. The loop parks where
    the pulses' charge rises through it, taken nearest zero phase where there is more than one
    such crossing.
    """
    phases, charges = _transfer(phases, charges)
    if not math.isfinite(static_charge):
        raise WaveformError(f"the static currents' charge must be finite, not {static_charge}")
    excess = charges - static_charge
    rising = np.nonzero((excess[:-1] < 0) & (excess[1:] >= 0))[0]
    if rising.size == 0:
        raise WaveformError("the pump's charge never rises through the static currents' charge")
    crossings_at = phases[rising] - excess[rising] * (phases[rising + 1] - phases[rising]) / (
        excess[rising + 1] - excess[rising])
    return float(crossings_at[np.argmin(np.abs(crossings_at))])


def near_lock(phases, charges, static_charge, span=NEAR_SPAN):
    """Where the loop parks (see parked_phase), and the slope of the pump's charge there.

    The slope is a least-squares line over the points within span of that phase, in coulombs
    per second.
    """
    centre = parked_phase(phases, charges, static_charge)
    phases, charges = _transfer(phases, charges)
    inside = np.abs(phases - centre) <= span
    if np.count_nonzero(inside) < 3:
        raise WaveformError(f"fewer than three points lie within {span * 1e12:.0f} ps of {centre * 1e12:.1f} ps")
    slope = float(np.polyfit(phases[inside], charges[inside], 1)[0])
    if not slope > 0:
        raise WaveformError("the pump's charge falls with phase near lock")
    return centre, slope


STATIC_DECK = "pump"
# pins of the pump copy in the static deck that the control block sets, each on a DC source
PUMP_PINS = ("pump_en", "up", "assist_up", "assist_dn", "t0", "t1", "t2")


def _set_pins(code, pump_en=1, up=1, assist_up=0, assist_dn=0):
    """alter lines that put the pump copy's pins at a trim code and the given logic levels."""
    levels = dict(zip(PUMP_PINS, (pump_en, up, assist_up, assist_dn, *bits(code))))
    return [f"alter v{pin} dc = {'high' if levels[pin] else 0}" for pin in PUMP_PINS]


def static_decks(models, codes=CODES, assists=True):
    """Pump currents with the switches held, and the open pump's static currents, at each of
    codes, as decks by the name of their subfolder.

    One copy of the pump is set through every case by alter, in one ngspice run. Held at AVDD/2
    with the UP switch closed it gives Icp at each code, in an operating point of its own, and
    with the assist legs on at code 3 where assists is set. Open, both switches open and the
    assists off, it sits with vctrl and zero together on a level that a DC run sweeps over
    STATIC_V, at each code with pump_en high and then low. The three decks of ten and eight
    copies that this run replaced took four to eight times its CPU time, since ngspice solved every
    copy again at each point where one of them needed gmin stepping.
    """
    codes = tuple(codes)
    if not codes or any(code not in CODES for code in codes) or (assists and TRIM_CODE not in codes):
        raise ValueError(f"the static decks need trim codes from 0 to 7, with code {TRIM_CODE} for the assists")
    lines = ["* pump currents, one copy held and then open at each trim code", *models,
             "vavdd avdd 0 {vdd}", "ven en 0 {dvdd}",
             *[f"v{pin} {pin} 0 0" for pin in PUMP_PINS],
             "vlevel level 0 {vdd/2}",
             "xpump avdd 0 en pump_en up 0 assist_up assist_dn t0 t1 t2 vctrl zero tapro_cp",
             "* vctrl and zero each through its own ammeter from one level",
             "vvctrl vctrl level 0", "vzero zero level 0"]
    # Newton from the initial guess never converged on this pump, so each operating point goes
    # straight to gmin stepping, and so does a sweep point that has not converged in 20
    # iterations, which saved a quarter of the iterations. Alone in its matrix the copy stops
    # iterating sooner than eight copies did, and at ss its currents with pump_en low then lay
    # up to 0.3 pA from theirs. The tighter tolerances bring them within 0.02 pA for a few
    # percent more iterations. Source stepping instead of gmin stepping moved the currents by
    # 5e-6 of their size, and tolerances ten times tighter still left ngspice without a
    # solution at some points.
    analyses = ["option noopiter itl2=20 reltol=1e-5 vntol=1e-8 abstol=1e-14"]
    # The logic high is a vector of the const plot, which every later plot sees. The held cases
    # come first, while the level still stands at AVDD/2, and up is active low.
    analyses += ["let high = @ven[dc]"]
    for code in codes:
        analyses += [*_set_pins(code, up=0), "op", f"wrdata held{code}.txt i(vvctrl) i(vzero)"]
    if assists:
        for name, legs in (("assist_up", (1, 0)), ("assist_dn", (0, 1))):
            analyses += [*_set_pins(TRIM_CODE, 1, 1, *legs), "op", f"wrdata {name}.txt i(vvctrl) i(vzero)"]
    step = (STATIC_V[-1] - STATIC_V[0]) / (len(STATIC_V) - 1)
    # the states are named after the level of pump_en
    for state in STATIC_STATES:
        for code in codes:
            analyses += [*_set_pins(code, pump_en=int(state == "on")),
                         f"dc vlevel {STATIC_V[0]} {STATIC_V[-1]} {step:.4f}",
                         f"wrdata {state}{code}.txt i(vvctrl) i(vzero)"]
    return {STATIC_DECK: "\n".join(lines + _control(analyses)) + "\n"}


def filter_deck(models, top_text):
    """The filter's admittances, and the taps' steps into it from 0 V to the mid tap, then low, then high.

    The pump of the static deck stays out of this deck. Its AC run would solve the pump's
    operating point again, and its transient would carry it for every step.
    """
    hold = TAP_HOLD
    lines = ["* filter admittances and tap settling", *models, "vavdd avdd 0 {vdd}",
             "* filter, each node driven with the other held", "xlfv fv fz0 0 tapro_lf", "vfv fv 0 dc {vdd/2} ac 1",
             "vfz0 fz0 0 {vdd/2}", "xlfz fv0 fz 0 tapro_lf", "vfz fz 0 dc {vdd/2} ac 1", "vfv0 fv0 0 {vdd/2}",
             *wire_loads(top_text, {"vctrl": "fv", "zero": "fz"}, "filter"),
             "* taps",
             _steps("sel_mid", [(0.0, 0), (50e-9, 1), (50e-9 + hold, 0)], "{dvdd}"),
             _steps("sel_lo", [(0.0, 0), (50e-9 + hold, 1), (50e-9 + 2 * hold, 0)], "{dvdd}"),
             _steps("sel_hi", [(0.0, 0), (50e-9 + 2 * hold, 1)], "{dvdd}"),
             "xtaps avdd 0 sel_lo sel_mid sel_hi tv tz tapro_taps", "xlft tv tz 0 tapro_lf",
             *wire_loads(top_text, {"vctrl": "tv", "zero": "tz"}, "taps"),
             ".ic v(tv)=0 v(tz)=0"]
    stop = 50e-9 + 3 * hold
    lines += _control([
        f"ac lin 1 {FILTER_HZ:.0f} {FILTER_HZ:.0f}",
        "let gv = real(-i(vfv))", "let bv = imag(-i(vfv))", "let gz = real(-i(vfz))", "let bz = imag(-i(vfz))",
        "wrdata filter.txt gv bv gz bz",
        f"tran 1n {stop:.6e} 0 1n", "wrdata taps.txt v(tv) v(tz)"])
    return "\n".join(lines) + "\n", [(50e-9 + k * hold, 50e-9 + (k + 1) * hold) for k in range(3)]


def read_row(path, names):
    """The first data row of a table that ngspice wrote, by column name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise WaveformError(f"{path} holds no data row")
    header = [word.lower() for word in lines[0]]
    try:
        row = [float(word) for word in lines[1]]
    except ValueError:
        raise WaveformError(f"{path} has a row that is not numeric") from None
    if len(row) != len(header):
        raise WaveformError(f"{path} has {len(row)} values and {len(header)} names")
    values = dict(zip(header, row))
    for name in names:
        if name.lower() not in values:
            raise WaveformError(f"{path} has no column {name}")
    return {name: values[name.lower()] for name in names}


def static_currents(folder, codes=CODES):
    """Model entries of the open pump's static currents at each of codes from the static deck's
    DC sweeps, one file for each state of pump_en and code."""
    folder = Path(folder)
    values = {f"static_v_{k}": float(volts) for k, volts in enumerate(STATIC_V)}
    for state in STATIC_STATES:
        for code in codes:
            path = folder / f"{state}{code}.txt"
            sweep = read_wrdata(path, ["i(vvctrl)", "i(vzero)"])
            if sweep["time"].size != STATIC_POINTS or not np.allclose(sweep["time"], STATIC_V, atol=1e-6):
                raise WaveformError(f"{path} does not sweep vctrl over the {STATIC_POINTS} points of the static grid")
            for node in ("vctrl", "zero"):
                values.update({f"static_{node}_{state}_a_{code}_{k}": float(current)
                               for k, current in enumerate(sweep[f"i(v{node})"])})
    return values


def pump_currents(held, static, vdd, codes=CODES):
    """Icp at each of codes from the pump held at AVDD/2, held being its current into vctrl by code.

    The held pump carries the open pump's static current beside its switched one, so the static
    current at AVDD/2 is taken out, as the model adds it back. Currents into the vctrl source are
    positive when the pump charges the node.
    """
    icp = [held[code] - static_current(static, code, vdd / 2)[0] for code in codes]
    order = np.argsort(codes)
    if any(not value > 0 for value in icp) or np.any(np.diff(np.array(icp)[order]) <= 0):
        raise WaveformError("Icp does not rise with the trim code")
    return icp


def assist_currents(up, down, static, vdd):
    """The assist legs' currents at code 3 into zero, up and down, from the held pump's current
    into zero with each leg on."""
    zero = static_current(static, TRIM_CODE, vdd / 2)[1]
    return up - zero, zero - down


def pump_values(folder, vdd, codes=CODES, assists=True):
    """Model entries of the pump from the static deck's folder under folder: the open pump's
    static tables and Icp at each of codes, and the assist ratio at code 3 where assists is set."""
    folder = Path(folder) / STATIC_DECK
    values = static_currents(folder, codes)
    held = {code: read_row(folder / f"held{code}.txt", ["i(vvctrl)"])["i(vvctrl)"] for code in codes}
    icp = pump_currents(held, values, vdd, codes)
    values.update({f"icp_a_{code}": current for code, current in zip(codes, icp)})
    if assists:
        legs = [read_row(folder / f"{name}.txt", ["i(vzero)"])["i(vzero)"] for name in ("assist_up", "assist_dn")]
        assist_up, assist_dn = assist_currents(*legs, values, vdd)
        values["assist_ratio"] = (assist_up + assist_dn) / 2 / values[f"icp_a_{TRIM_CODE}"]
    return values


def filter_values(row, frequency_hz=FILTER_HZ):
    """R1, C0 and C2 from the admittance of vctrl with zero held, and of zero with vctrl held."""
    omega = 2 * math.pi * frequency_hz
    if not (row["gv"] > 0 and row["gz"] > 0 and row["bv"] > 0 and row["bz"] > 0):
        raise WaveformError("the filter's admittances are not those of a resistor and capacitors")
    r1 = 2 / (row["gv"] + row["gz"])
    return r1, row["bz"] / omega, row["bv"] / omega


def tap_settling(time, value, start, stop):
    """Final value and the time constant of the tail, from the 10% to the 1% residual of a step."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside]
    if t.size < 10:
        raise WaveformError("too few samples in a tap step")
    final = v[-1]
    residual = np.abs(v - final)
    step = residual[0]
    if step < 20e-3:
        raise WaveformError(f"a tap step of {step * 1e3:.1f} mV is too small to time")
    if np.ptp(v[t > t[-1] - 0.1 * (t[-1] - t[0])]) > 0.01 * step:
        raise WaveformError("a tap step is still moving at the end of its hold")
    times = []
    for share in (0.1, 0.01):
        above = np.nonzero(residual > share * step)[0]
        if above.size == 0 or above[-1] + 1 >= t.size:
            raise WaveformError("a tap step does not settle to 1% within its hold")
        times.append(t[above[-1] + 1])
    return float(final), float((times[1] - times[0]) / math.log(10))


def ring_curves(frequencies, vdd):
    """Model entries of the band curves from {(band, share): Hz}."""
    values = {f"ring_v_{k}": share * vdd for k, share in enumerate(RING_SHARES)}
    for band in range(BANDS):
        for k, share in enumerate(RING_SHARES):
            if (band, share) not in frequencies:
                raise WaveformError(f"band {band} has no frequency at {share * vdd:.3f} V")
            values[f"ring_hz_{band}_{k}"] = frequencies[(band, share)]
    return values
