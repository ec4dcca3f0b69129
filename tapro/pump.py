"""Charge, gain and polarity measurements on the phase detector and pump."""

import numpy as np

from tapro.waves import WaveformError


def _pair(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal arrays of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("a sample is not finite")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time is not increasing")
    return time, value


def net_charge(time, current, start, stop):
    """Integral of current from start to stop, with the window ends interpolated."""
    time, current = _pair(time, current)
    if not start < stop:
        raise WaveformError(f"the window {start} to {stop} is empty")
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"the window {start} to {stop} runs outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def cycle_charges(time, current, ref_edges, fb_edges, period, skip=0):
    """Phase error and net charge of each reference cycle.

    The phase error is the fb edge nearest each reference edge minus that edge, so it is
    positive when the reference leads. Each cycle's window starts a quarter period before
    its reference edge, so pulses on either side of the edge fall inside it.
    """
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if fb_edges.size == 0:
        raise WaveformError("there is no fb edge")
    phases, charges = [], []
    for edge in ref_edges[skip:]:
        start, stop = edge - period / 4, edge + 3 * period / 4
        if stop > time[-1]:
            break
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) > period / 4:
            raise WaveformError(f"no fb edge within a quarter period of the reference edge at {edge:.4g} s")
        phases.append(nearest - edge)
        charges.append(net_charge(time, current, start, stop))
    if not phases:
        raise WaveformError("no whole reference cycle in the waveform")
    return np.array(phases), np.array(charges)


def _sorted_curve(phase, charge):
    phase, charge = np.asarray(phase, float), np.asarray(charge, float)
    if phase.ndim != 1 or phase.shape != charge.shape or phase.size < 2:
        raise WaveformError("phase and charge must be equal arrays of two points or more")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(charge))):
        raise WaveformError("a phase or charge is not finite")
    order = np.argsort(phase, kind="stable")
    phase, charge = phase[order], charge[order]
    if np.any(np.diff(phase) == 0):
        raise WaveformError("two points have the same phase")
    return phase, charge


def zero_crossing(phase, charge):
    """Phase at which the net charge rises through zero, interpolated.

    Where the curve rises through zero more than once, the crossing nearest zero phase
    is taken. A curve that never changes sign from negative to positive fails.
    """
    phase, charge = _sorted_curve(phase, charge)
    found = []
    for i in range(phase.size - 1):
        q0, q1 = charge[i], charge[i + 1]
        if q0 < 0 <= q1 or (q0 == 0 and q1 > 0 and i == 0):
            found.append(phase[i] + (0 - q0) * (phase[i + 1] - phase[i]) / (q1 - q0))
    if not found:
        raise WaveformError("the net charge never rises through zero")
    found = np.array(found)
    return float(found[np.argmin(np.abs(found))])


def charge_at(phase, charge, where):
    """Net charge at a phase, interpolated between measured points, never extrapolated."""
    phase, charge = _sorted_curve(phase, charge)
    if not phase[0] <= where <= phase[-1]:
        raise WaveformError(f"phase {where:.4g} lies outside the measured {phase[0]:.4g} to {phase[-1]:.4g}")
    return float(np.interp(where, phase, charge))


def gain_ratio(phase, charge, centre, small, large):
    """Charge per unit phase over centre ± small, divided by that over centre ± large.

    A dead zone around the centre gives a ratio near zero.
    """
    if not 0 < small < large:
        raise ValueError("small and large must satisfy 0 < small < large")
    near = (charge_at(phase, charge, centre + small) - charge_at(phase, charge, centre - small)) / (2 * small)
    far = (charge_at(phase, charge, centre + large) - charge_at(phase, charge, centre - large)) / (2 * large)
    if not far > 0:
        raise WaveformError("the charge does not rise with phase over the large span")
    return near / far


def pulse_width(time, value, level, active_low, start, stop):
    """Time within start to stop that value spends beyond level on its active side."""
    time, value = _pair(time, value)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise WaveformError(f"the window {start} to {stop} is empty or outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    excess = np.interp(points, time, value) - level
    if active_low:
        excess = -excess
    width = 0.0
    for t0, t1, e0, e1 in zip(points[:-1], points[1:], excess[:-1], excess[1:]):
        if e0 >= 0 and e1 >= 0:
            width += t1 - t0
        elif e0 > 0 or e1 > 0:
            width += (t1 - t0) * max(e0, e1) / abs(e1 - e0)
    return width


def up_is_wider(up_width, dn_width):
    """1 when the up pulse is strictly wider than the dn pulse, else 0."""
    widths = np.array([up_width, dn_width], float)
    if not np.all(np.isfinite(widths)) or np.any(widths < 0):
        raise WaveformError("pulse widths must be finite and not negative")
    return int(widths[0] > widths[1])


def frequency_detector_sign(charge_fast, charge_slow):
    """+1 when fb running fast gives net discharge and fb running slow gives net charge, else -1."""
    charges = np.array([charge_fast, charge_slow], float)
    if not np.all(np.isfinite(charges)):
        raise WaveformError("a frequency-detector charge is not finite")
    return 1 if charges[0] < 0 < charges[1] else -1


def pulse_charge(time, current, edge, period, quiet_start, quiet_stop):
    """Charge of one cycle's pump pulse, with the steady current of that cycle taken away.

    The cycle runs from a quarter period before the reference edge to three quarters after
    it. The steady current (the bleed, and any leakage) is the mean over quiet_start to
    quiet_stop after the edge, a stretch with no pulse in it.
    """
    if not 0 < quiet_start < quiet_stop <= 3 * period / 4:
        raise ValueError("the quiet stretch must lie after the edge and inside the cycle")
    total = net_charge(time, current, edge - period / 4, edge + 3 * period / 4)
    steady = net_charge(time, current, edge + quiet_start, edge + quiet_stop) / (quiet_stop - quiet_start)
    return total - steady * period


def transfer_fit(widths, charges, low, high):
    """Slope and intercept of charge against pulse width, fitted over widths low to high.

    Fails with fewer than three distinct widths in the range.
    """
    widths, charges = np.asarray(widths, float), np.asarray(charges, float)
    if widths.ndim != 1 or widths.shape != charges.shape:
        raise WaveformError("widths and charges must be equal arrays")
    if not (np.all(np.isfinite(widths)) and np.all(np.isfinite(charges))):
        raise WaveformError("a width or charge is not finite")
    inside = (widths >= low) & (widths <= high)
    if np.unique(widths[inside]).size < 3:
        raise WaveformError(f"fewer than three distinct pulse widths between {low:.3g} and {high:.3g} s")
    slope, intercept = np.polyfit(widths[inside], charges[inside], 1)
    return float(slope), float(intercept)


def worst_mismatch(vctrl, up, dn):
    """Largest |up - dn| over their mean, in percent, over a sweep of vctrl."""
    vctrl, up, dn = (np.asarray(x, float) for x in (vctrl, up, dn))
    if vctrl.ndim != 1 or vctrl.size < 2 or up.shape != vctrl.shape or dn.shape != vctrl.shape:
        raise WaveformError("vctrl, up and dn must be equal arrays of two points or more")
    if not all(np.all(np.isfinite(x)) for x in (vctrl, up, dn)):
        raise WaveformError("a current is not finite")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise WaveformError("a pump current is not positive")
    return float(np.max(np.abs(up - dn) / (0.5 * (up + dn))) * 100)


def start_time(enable, edges, charges, settled_count, tolerance):
    """Time from the enable to the first pulse whose charge is within tolerance of the settled charge.

    edges and charges belong to the cycles after the enable, in order. The settled charge is
    the mean of the last settled_count of them.
    """
    edges, charges = np.asarray(edges, float), np.asarray(charges, float)
    if edges.ndim != 1 or edges.shape != charges.shape or edges.size <= settled_count or settled_count < 1:
        raise WaveformError("too few cycles after the enable to find the settled charge")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(charges))):
        raise WaveformError("an edge or charge is not finite")
    if np.any(edges <= enable) or np.any(np.diff(edges) <= 0):
        raise WaveformError("the cycles must follow the enable in order")
    settled = float(np.mean(charges[-settled_count:]))
    if settled == 0:
        raise WaveformError("the settled charge is zero")
    close = np.abs(charges - settled) <= tolerance * abs(settled)
    return float(edges[int(np.argmax(close))] - enable)


def beat_mean(time, current, start, beat, fb_rises, fb_falls, fb_cycles):
    """Mean current over one beat from start, and fb's duty cycle over that beat.

    fb must rise exactly fb_cycles times in the beat, or the divider did not divide as meant.
    """
    fb_rises, fb_falls = np.asarray(fb_rises, float), np.asarray(fb_falls, float)
    inside = fb_rises[(fb_rises >= start) & (fb_rises < start + beat)]
    if inside.size != fb_cycles:
        raise WaveformError(f"fb rises {inside.size} times in the beat, {fb_cycles} expected")
    highs = []
    for rise in inside[:-1]:
        later = fb_falls[fb_falls > rise]
        if later.size == 0:
            raise WaveformError("fb never falls after a rising edge")
        highs.append(later[0] - rise)
    if not highs:
        raise WaveformError("too few fb cycles in the beat for a duty cycle")
    duty = float(np.mean(highs) / np.mean(np.diff(inside)))
    return net_charge(time, current, start, start + beat) / beat, duty


def _open_sweep(vctrl, current, low, high):
    vctrl, current = _pair(vctrl, current)
    if np.any(np.diff(vctrl) <= 0):
        raise WaveformError("the vctrl sweep is not strictly increasing")
    if vctrl[0] > low + 1e-9 or vctrl[-1] < high - 1e-9:
        raise WaveformError(f"the sweep covers {vctrl[0]:.3g} to {vctrl[-1]:.3g} V, not {low:.3g} to {high:.3g} V")
    inside = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
    return vctrl[inside], current[inside]


def open_bleed_error(vctrl, current, reference=0.6, low=0.25, high=0.95):
    """Largest distance of the open-switch current from its own value at reference, in percent of
    that value, and the vctrl where it occurs.

    current is the net current into the filter with every switch open and pump_en high, so it
    is the bleed and must be negative at the reference point.
    """
    vctrl, current = _open_sweep(vctrl, current, low, high)
    if not vctrl[0] <= reference <= vctrl[-1]:
        raise WaveformError(f"the reference point {reference} V lies outside the sweep")
    bleed = float(np.interp(reference, vctrl, current))
    if not bleed < 0:
        raise WaveformError(f"the current at {reference} V is {bleed:.3g} A, where a bleed out of the filter is expected")
    error = np.abs(current - bleed) / -bleed * 100
    worst = int(np.argmax(error))
    return float(error[worst]), float(vctrl[worst])


def off_leak(vctrl, current, low=0.25, high=0.95):
    """Largest magnitude of the net current over the sweep, and the vctrl where it occurs."""
    vctrl, current = _open_sweep(vctrl, current, low, high)
    worst = int(np.argmax(np.abs(current)))
    return float(abs(current[worst])), float(vctrl[worst])
