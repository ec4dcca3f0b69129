"""Jitter budget: the ring's impulse sensitivity, device noise and the loop's shaping of each source.

Every spectrum here is one-sided. Edge timing deviation is in seconds, so a source at the
reference and one at the oscillator add in the same units whatever N is, and the phase noise
at the output is (2 pi f_out)^2 / 2 times the timing spectrum.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
LOW_HZ, HIGH_HZ = 10e3, 25e6
# kicks whose edges this many cycles after them still carry the disturbed waveform are skipped
SETTLE_CYCLES = 2
# settled edges on each side of a kick that its fit takes at most
WINDOW_CYCLES = 4
# an edge this share of a cycle or less from a kick is taken as disturbed by it
GUARD = 0.05


class JitterError(ValueError):
    """An input of the budget is missing, garbled or out of the range it is defined on."""


def offsets(points=400, low=LOW_HZ, high=HIGH_HZ):
    """Logarithmic grid of offset frequencies over the integration band."""
    return np.geomspace(low, high, points)


def finite(name, values, positive=False):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise JitterError(f"{name} is empty or not finite")
    if positive and np.any(values <= 0):
        raise JitterError(f"{name} must be positive")
    return values


def kick_sensitivity(edges, kicks, charge):
    """Each kick's phase in the cycle and the edge shift per coulomb that it caused.

    edges are the rising edges of the observed phase, kicks the centre times of equal charge
    kicks. Around each kick, up to WINDOW_CYCLES settled edges on each side are fitted by one
    line with a step at the kick, so the shift is read against the settled phase before it and
    a slow drift of the period cancels. Edges within SETTLE_CYCLES after a kick are left out.
    A positive shift makes every later edge late. Returns the phases (0 to 1 after the edge
    before the kick), the shifts per coulomb, and the worst rms residual of the fits in seconds.
    """
    edges = finite("the edge times", edges)
    kicks = np.sort(finite("the kick times", kicks))
    if not (math.isfinite(charge) and charge != 0):
        raise JitterError(f"the kick charge must be finite and not zero, not {charge}")
    if edges.size < 10 or np.any(np.diff(edges) <= 0):
        raise JitterError("the edges must be ten or more increasing times")
    period = float(np.median(np.diff(edges)))
    if kicks[0] < edges[0] + 3 * period or kicks[-1] > edges[-1] - (SETTLE_CYCLES + 2) * period:
        raise JitterError("every kick needs settled edges before and after it")

    count = np.arange(edges.size, dtype=float)
    bounds = np.concatenate([[edges[0] - period], kicks, [edges[-1] + period]])
    phases, shifts, worst_residual = [], [], 0.0
    for k, kick in enumerate(kicks):
        guard = GUARD * period
        before = ((edges > max(bounds[k] + SETTLE_CYCLES * period, kick - WINDOW_CYCLES * period)) &
                  (edges < kick - guard))
        after = ((edges > kick + SETTLE_CYCLES * period) &
                 (edges < min(bounds[k + 2] - guard, kick + (SETTLE_CYCLES + WINDOW_CYCLES) * period)))
        if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
            raise JitterError(f"the kick at {kick * 1e9:.2f} ns has fewer than two settled edges on a side")
        chosen = before | after
        basis = np.column_stack([np.ones(np.count_nonzero(chosen)), count[chosen] - count[chosen][0],
                                 after[chosen].astype(float)])
        solution, *_ = np.linalg.lstsq(basis, edges[chosen], rcond=None)
        residual = edges[chosen] - basis @ solution
        worst_residual = max(worst_residual, float(np.sqrt(np.mean(residual ** 2))))
        last = edges[edges < kick][-1]
        phases.append(((kick - last) / solution[1]) % 1.0)
        shifts.append(solution[2] / charge)
    return np.array(phases), np.array(shifts), worst_residual


def periodic(phases, values, at):
    """Values of a function of the cycle's phase (0 to 1) at other phases, interpolated around the cycle."""
    phases, values = finite("the phases", phases), finite("the values", values)
    if phases.shape != values.shape or phases.size < 4:
        raise JitterError("a periodic function needs four or more points, as equal arrays")
    return np.interp(np.asarray(at, float) % 1.0, phases % 1.0, values, period=1.0)


def ring_timing(frequency_hz, devices):
    """Free-running timing spectrum of the ring, s^2/Hz, from each device's noise over the cycle.

    devices holds, for each device, (weighted, white): at each of a set of phases spread evenly
    over the cycle, the device's noise amplitude (A/sqrt(Hz)) at every node times that node's
    edge shift per coulomb, summed over the nodes, once on frequency_hz and once near the
    carrier. A device's noise near zero frequency enters through the cycle's mean of that
    product, so flicker is carried by the sensitivity's mean. Its white noise near every
    harmonic enters through the rest of the product's power. Devices are independent of each
    other, and each one's noise keeps its sign over the cycle.
    """
    frequency_hz = finite("the offsets", frequency_hz, positive=True)
    rate = np.zeros_like(frequency_hz)
    for weighted, white in devices:
        weighted = finite("a weighted noise amplitude", weighted)
        white = finite("a white amplitude", white)
        if weighted.ndim != 2 or weighted.shape[1] != frequency_hz.size or white.shape != (weighted.shape[0],):
            raise JitterError("each phase of the cycle needs one amplitude for each offset and one white amplitude")
        mean = np.mean(weighted, axis=0)
        folded = np.mean(white ** 2) - np.mean(white) ** 2
        rate += mean ** 2 + folded
    return rate / (2 * np.pi * frequency_hz) ** 2


def tuning_timing(frequency_hz, vctrl_spectrum, kvco_hz_per_v, carrier_hz):
    """Free-running timing spectrum from a noise voltage referred to vctrl, s^2/Hz."""
    frequency_hz = finite("the offsets", frequency_hz, positive=True)
    vctrl_spectrum = finite("the vctrl spectrum", vctrl_spectrum)
    if vctrl_spectrum.shape != frequency_hz.shape or np.any(vctrl_spectrum < 0):
        raise JitterError("the vctrl spectrum must be one non-negative value for each offset")
    finite("Kvco and the carrier", [kvco_hz_per_v, carrier_hz], positive=True)
    return vctrl_spectrum * (kvco_hz_per_v / carrier_hz) ** 2 / (2 * np.pi * frequency_hz) ** 2


def resistor_at_vctrl(frequency_hz, r1_ohm, c0_f, c2_f, temperature_c):
    """Spectrum at vctrl, V^2/Hz, of R1's thermal noise with the pump's output open."""
    finite("R1, C0 and C2", [r1_ohm, c0_f, c2_f], positive=True)
    kelvin = temperature_c + 273.15
    if not kelvin > 0:
        raise JitterError(f"{temperature_c} C is below absolute zero")
    s = 2j * np.pi * finite("the offsets", frequency_hz, positive=True)
    divider = (1 / (s * c2_f)) / (r1_ohm + 1 / (s * c0_f) + 1 / (s * c2_f))
    return 4 * BOLTZMANN * kelvin * r1_ohm * np.abs(divider) ** 2


def pump_timing(current_spectrum, gain_a, reference_hz):
    """Timing spectrum at the reference, s^2/Hz, of the pump's mean output current noise.

    gain_a is the detector's charge per cycle per second of phase error, so a mean current i
    stands for a phase error of i / (gain x reference).
    """
    current_spectrum = finite("the pump's spectrum", current_spectrum)
    if np.any(current_spectrum < 0):
        raise JitterError("the pump's spectrum is negative")
    finite("the detector gain and the reference", [gain_a, reference_hz], positive=True)
    return current_spectrum / (gain_a * reference_hz) ** 2


def sampled_edges(frequency_hz, edge_rms_s, reference_hz):
    """Flat timing spectrum, s^2/Hz, of independent edge errors of a given rms once a cycle."""
    frequency_hz = finite("the offsets", frequency_hz, positive=True)
    finite("the edge rms", [edge_rms_s])
    if edge_rms_s < 0 or np.any(frequency_hz > reference_hz / 2):
        raise JitterError("edge errors are defined up to half the reference, with a non-negative rms")
    return np.full_like(frequency_hz, edge_rms_s ** 2 / (reference_hz / 2))


def edge_rms(frequency_hz, voltage_spectrum, slew_v_per_s):
    """rms edge error of a threshold crossed at slew_v_per_s, from a voltage spectrum integrated over frequency_hz."""
    frequency_hz = finite("the frequencies", frequency_hz, positive=True)
    voltage_spectrum = finite("the voltage spectrum", voltage_spectrum)
    if voltage_spectrum.shape != frequency_hz.shape or np.any(voltage_spectrum < 0):
        raise JitterError("the voltage spectrum must be one non-negative value for each frequency")
    finite("the slew rate", [slew_v_per_s], positive=True)
    return math.sqrt(integrate(frequency_hz, voltage_spectrum)) / slew_v_per_s


def shaped(frequency_hz, timing, loop_gain, side):
    """A source's timing spectrum at the output: H = G / (1 + G) at the reference, 1 - H at the ring."""
    frequency_hz = finite("the offsets", frequency_hz, positive=True)
    timing = finite("the timing spectrum", timing)
    gain = np.asarray(loop_gain(frequency_hz), complex)
    if not np.all(np.isfinite(gain)):
        raise JitterError("the loop gain is not finite")
    if side == "reference":
        return timing * np.abs(gain / (1 + gain)) ** 2
    if side == "ring":
        return timing * np.abs(1 / (1 + gain)) ** 2
    raise JitterError(f"a source sits at the reference or at the ring, not {side!r}")


def integrate(frequency_hz, spectrum):
    """Integral of a spectrum over its frequencies, trapezoids in log f."""
    frequency_hz = finite("the frequencies", frequency_hz, positive=True)
    spectrum = finite("the spectrum", spectrum)
    if frequency_hz.shape != spectrum.shape or frequency_hz.size < 2 or np.any(np.diff(frequency_hz) <= 0):
        raise JitterError("a spectrum needs two or more rising frequencies, one value each")
    weighted = spectrum * frequency_hz
    return float(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(np.log(frequency_hz))))


def rms_jitter(frequency_hz, timing):
    """rms edge jitter in seconds from a timing spectrum over the band of frequency_hz."""
    return math.sqrt(integrate(frequency_hz, timing))


def phase_noise_dbc(timing, carrier_hz):
    """Single-sideband phase noise in dBc/Hz at the carrier from a timing spectrum."""
    timing = finite("the timing spectrum", timing)
    return 10 * np.log10((2 * np.pi * carrier_hz) ** 2 * timing / 2)


def worst(jitters):
    """The key with the largest jitter."""
    if not jitters:
        raise JitterError("no jitter to pick from")
    for key, value in jitters.items():
        finite(f"the jitter at {key}", [value])
    return max(jitters, key=lambda key: jitters[key])


def dither(static_a, icp_a, q0_c, r1_ohm, c0_f, c2_f, kvco_hz_per_v, carrier_hz, reference_hz, harmonics=400):
    """Peak-to-peak and rms of the periodic edge deviation that the pump's static current and the
    pulse that returns it leave.

    Near lock the static current static_a flows without pause, drawn from the filter or, where
    it is negative, into it, and one pulse a cycle returns the same charge, as wide as that
    charge less Q0 at the returning side's Icp. The ripple that this drives into the filter
    moves the ring's frequency, and its integral is the edge deviation, deterministic and
    periodic at the reference. The ripple lies far above the bandwidth, so the loop is left open.
    The deviation only changes sign with the static current, so its size is that of |static_a|.
    """
    finite("Icp, R1, C0, C2, Kvco, carrier and reference",
           [icp_a, r1_ohm, c0_f, c2_f, kvco_hz_per_v, carrier_hz, reference_hz], positive=True)
    finite("the static current and Q0", [static_a, q0_c])
    period = 1 / reference_hz
    charge = abs(static_a) * period
    width = max(charge - q0_c, 0.0) / icp_a
    if width >= period / 2:
        raise JitterError("the returning UP pulse is longer than half a reference cycle")

    m = np.arange(1, harmonics + 1)
    s = 2j * np.pi * m * reference_hz
    current = charge / period * np.sinc(m * width / period) * np.exp(-1j * np.pi * m * width / period)
    series = r1_ohm + 1 / (s * c0_f)
    voltage = current * series / (1 + s * c2_f * series)
    deviation = voltage * kvco_hz_per_v / carrier_hz / s
    times = np.linspace(0, period, 2000, endpoint=False)
    wave = 2 * np.real(np.exp(np.outer(times, s)) @ deviation)
    return float(np.ptp(wave)), float(np.sqrt(np.mean(wave ** 2)))
