"""Loop gain from block figures, and bandwidth, crossover and margin from fits or measured transfers."""

import math

import numpy as np

HALF_POWER = 1 / math.sqrt(2)


def open_loop(frequency_hz, icp_a, r1_ohm, c0_f, c2_f, kvco_hz_per_v, n, reference_hz):
    """G(f) = Icp/2pi x Z x Kvco/(N s) x e^(-sT/2), Z = (R1 + 1/sC0) in parallel with 1/sC2.

    Kvco is in Hz/V, so Icp/2pi x Kvco in rad/s/V is Icp x Kvco in Hz/V.
    """
    for name, value in (("Icp", icp_a), ("R1", r1_ohm), ("C0", c0_f), ("C2", c2_f),
                        ("Kvco", kvco_hz_per_v), ("N", n), ("reference", reference_hz)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, not {value}")
    s = 2j * np.pi * np.asarray(frequency_hz, float)
    series = r1_ohm + 1 / (s * c0_f)
    z = series / (1 + s * c2_f * series)
    return icp_a * z * kvco_hz_per_v / (n * s) * np.exp(-s / (2 * reference_hz))


def _margin(phase_deg):
    """180 degrees plus a loop gain's phase, taken as a lag between 0 and 360 degrees."""
    lag = (-phase_deg) % 360
    return 180 - lag


def _solve(function, low, high, steps=200):
    """The lowest f between low and high, on a log grid refined by bisection, where function(f) changes sign."""
    grid = np.geomspace(low, high, steps)
    values = np.array([function(f) for f in grid])
    changes = np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]
    if changes.size == 0:
        raise ValueError(f"no crossing between {low:.3g} and {high:.3g} Hz")
    a, b = grid[changes[0]], grid[changes[0] + 1]
    fa = function(a)
    for _ in range(60):
        middle = math.sqrt(a * b)
        fm = function(middle)
        if np.sign(fm) == np.sign(fa):
            a, fa = middle, fm
        else:
            b = middle
    return math.sqrt(a * b)


def figures(gain, reference_hz):
    """Unity-gain crossover, phase margin and closed-loop -3 dB bandwidth of a loop gain function.

    The bandwidth is where |G/(1+G)| falls through 1/sqrt(2) above the crossover.
    """
    top = reference_hz / 2
    crossover = _solve(lambda f: abs(gain(f)) - 1, 1e3, top)
    margin = _margin(math.degrees(np.angle(gain(crossover))))
    closed = lambda f: abs(gain(f) / (1 + gain(f))) - HALF_POWER  # noqa: E731
    bandwidth = _solve(closed, crossover, top)
    return {"crossover_hz": crossover, "phase_margin_deg": margin, "bandwidth_hz": bandwidth}


def fit_figures(icp_a, r1_ohm, c0_f, c2_f, kvco_hz_per_v, n, reference_hz):
    return figures(lambda f: open_loop(f, icp_a, r1_ohm, c0_f, c2_f, kvco_hz_per_v, n, reference_hz), reference_hz)


def tone(times, values, frequency_hz):
    """Complex amplitude A of a tone at frequency_hz in samples taken at times, values ~ Re(A e^(j w t)).

    An offset and a linear drift are fitted beside the tone, so a frequency error or a slow
    settling tail does not leak into it. The times must be free of the modulation itself.
    """
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 8:
        raise ValueError("a tone needs eight or more samples, as equal arrays of times and values")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("a sample is not finite")
    span = times[-1] - times[0]
    if span * frequency_hz < 1:
        raise ValueError(f"the samples span {span * frequency_hz:.2f} periods of the tone, less than one")
    middle = times - times.mean()
    angle = 2 * np.pi * frequency_hz * times
    basis = np.column_stack([np.ones_like(times), middle / span, np.cos(angle), np.sin(angle)])
    (offset, drift, cosine, sine), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(cosine, -sine)


def _crossing(log_f, level, target):
    """Interpolated log f where level first falls through target from above."""
    below = np.nonzero(level < target)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the measured points do not bracket the crossing")
    k = below[0]
    share = (level[k - 1] - target) / (level[k - 1] - level[k])
    return log_f[k - 1] + share * (log_f[k] - log_f[k - 1]), k, share


def measured_figures(frequency_hz, transfer):
    """Bandwidth, crossover and margin from a jitter transfer H measured at rising frequencies.

    The loop gain is G = H / (1 - H). The bandwidth is where |H| first falls through
    1/sqrt(2) after its peak, the crossover where |G| falls through 1, both interpolated
    linearly in log f and dB, and the margin is 180 degrees plus the phase of G there.
    """
    frequency_hz, transfer = np.asarray(frequency_hz, float), np.asarray(transfer, complex)
    if frequency_hz.ndim != 1 or frequency_hz.shape != transfer.shape or frequency_hz.size < 3:
        raise ValueError("a transfer needs three or more points, as equal arrays")
    if np.any(np.diff(frequency_hz) <= 0) or np.any(frequency_hz <= 0):
        raise ValueError("the transfer's frequencies must be positive and rising")
    if not np.all(np.isfinite(transfer)):
        raise ValueError("a transfer point is not finite")
    log_f = np.log10(frequency_hz)
    magnitude = 20 * np.log10(np.abs(transfer))
    peak = int(np.argmax(magnitude))
    found, k, share = _crossing(log_f[peak:], magnitude[peak:], 20 * math.log10(HALF_POWER))
    bandwidth = 10 ** found

    gain = transfer / (1 - transfer)
    gain_db = 20 * np.log10(np.abs(gain))
    found, k, share = _crossing(log_f, gain_db, 0.0)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    margin = _margin(phase[k - 1] + share * (phase[k] - phase[k - 1]))
    return {"crossover_hz": 10 ** found, "phase_margin_deg": float(margin), "bandwidth_hz": bandwidth}


def delayed_margin(crossover_hz, r1_ohm, c0_f, c2_f, reference_hz):
    """Phase margin at a given crossover of the loop with the filter and the delay e^(-sT/2).

    Icp, Kvco and N only scale the gain, so at a known crossover the margin rests on the
    filter's phase, the integrator's 90 degrees and the sampling delay.
    """
    gain = open_loop(crossover_hz, 1.0, r1_ohm, c0_f, c2_f, 1.0, 1, reference_hz)
    return _margin(math.degrees(np.angle(gain)))
