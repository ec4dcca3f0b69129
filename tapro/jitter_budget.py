"""Each noise source of the loop as a timing spectrum at the output, for one N."""

import numpy as np

from . import phase_noise
from .blocks import parked_phase
from .loop_fit import open_loop
from .model_parameters import detector_table, static_charge
from .phase_noise import JitterError

SOURCES = ("ring", "bias", "pump", "r1", "reference")
SIDES = {"ring": "ring", "bias": "ring", "r1": "ring", "pump": "reference", "reference": "reference"}


def on_grid(frequency_hz, spectrum, at):
    """A spectrum interpolated in log f and log density onto other frequencies inside its sweep."""
    frequency_hz = phase_noise.finite("the sweep", frequency_hz, positive=True)
    spectrum = phase_noise.finite("a spectrum", spectrum)
    at = np.asarray(at, float)
    if spectrum.shape != frequency_hz.shape or np.any(spectrum <= 0):
        raise JitterError("a spectrum must be positive at every frequency of its sweep")
    if at.min() < frequency_hz[0] * 0.999 or at.max() > frequency_hz[-1] * 1.001:
        raise JitterError(f"{at.min():.3g} to {at.max():.3g} Hz lies outside the sweep")
    return np.exp(np.interp(np.log(at), np.log(frequency_hz), np.log(spectrum)))


def amplitude_on_grid(frequency_hz, spectrum, at):
    """Square root of a spectrum, linear in log f, on other frequencies inside its sweep.

    A device that is off gives zero, which a log of the density could not carry.
    """
    frequency_hz = phase_noise.finite("the sweep", frequency_hz, positive=True)
    spectrum = np.asarray(spectrum, float)
    at = np.atleast_1d(np.asarray(at, float))
    if np.any(spectrum < 0) or not np.all(np.isfinite(spectrum)):
        raise JitterError("a noise spectrum is negative or not finite")
    if at.min() < frequency_hz[0] * 0.999 or at.max() > frequency_hz[-1] * 1.001:
        raise JitterError(f"{at.min():.3g} to {at.max():.3g} Hz lies outside the sweep")
    amplitude = np.sqrt(spectrum)
    grid = np.log(frequency_hz)
    return np.apply_along_axis(lambda row: np.interp(np.log(at), grid, row), -1, amplitude)


def ring_devices(run, frequency_hz, spectra, offsets, carrier_hz):
    """Each device's noise amplitude weighted by the sensitivity of the node it reaches, summed
    over the nodes, at each snapshot: what phase_noise.ring_timing takes.

    spectra is [device, node, snapshot, frequency] in A^2/Hz. Every node takes ph0's measured
    sensitivity, moved by its measured delay after ph0.
    """
    spectra = np.asarray(spectra, float)
    devices, nodes, count, _ = spectra.shape
    if nodes != len(run.delays):
        raise JitterError(f"the spectra hold {nodes} nodes and the run {len(run.delays)}")
    phases = np.arange(count) / count
    weights = np.array([phase_noise.periodic(run.phases, run.sensitivity, phases - delay) for delay in run.delays])
    amplitude = amplitude_on_grid(frequency_hz, spectra, offsets)
    white = amplitude_on_grid(frequency_hz, spectra, [carrier_hz])[..., 0]
    return [(np.einsum("ks,ksf->sf", weights, amplitude[d]), np.einsum("ks,ks->s", weights, white[d]))
            for d in range(devices)]


def pump_duty(values, trim, vctrl, reference_hz):
    """Share of a reference cycle for which a pump switch is on near lock, where the loop parks
    at vctrl on the static currents there."""
    phases, charges = detector_table(values)
    centre = parked_phase(phases, charges, static_charge(values, trim, vctrl, reference_hz))
    if centre >= 0:
        width = centre + values["up_clear_s"] - values["up_set_s"]
    else:
        width = -centre + values["dn_clear_s"] - values["dn_set_s"]
    if not 0 < width < 0.5 / reference_hz:
        raise JitterError(f"the pump's pulse near lock is {width * 1e12:.1f} ps wide")
    return width * reference_hz


def reference_edge(sources, slew_v_per_s, edge_s, low_hz=phase_noise.LOW_HZ):
    """rms error of a reference edge from the noise at refin, referred to the 50 ohm source.

    The noise is integrated from low_hz up to 1 / (2 x edge_s), the band that one edge of
    10 to 90% time edge_s passes, and divided by the edge's slew at the buffer's threshold.
    """
    top = min(0.5 / edge_s, sources.frequency[-1])
    inside = (sources.frequency >= low_hz) & (sources.frequency <= top)
    grid = np.geomspace(low_hz, top, 200)
    if np.count_nonzero(inside) < 2:
        raise JitterError("the reference's sweep does not cover its edge's band")
    return phase_noise.edge_rms(grid, on_grid(sources.frequency, sources.reference, grid), slew_v_per_s)


def free_spectra(offsets, ring, sources, values, trim, vctrl, gain_a, kvco_hz_per_v, carrier_hz, reference_hz,
                 temperature_c, reference_edge_s):
    """Each source's timing spectrum before the loop shapes it, s^2/Hz on the offsets.

    ring is the ring's own free-running spectrum, sources the Sources of the .noise deck, and
    vctrl the lock voltage.
    """
    duty = pump_duty(values, trim, vctrl, reference_hz)
    pump = (duty * on_grid(sources.frequency, sources.pump_on[trim], offsets) +
            (1 - duty) * on_grid(sources.frequency, sources.pump_off[trim], offsets))
    r1 = phase_noise.resistor_at_vctrl(offsets, values["r1_ohm"], values["c0_f"], values["c2_f"], temperature_c)
    return {
        "ring": ring,
        "bias": phase_noise.tuning_timing(offsets, on_grid(sources.frequency, sources.bias, offsets),
                                          kvco_hz_per_v, carrier_hz),
        "pump": phase_noise.pump_timing(pump, gain_a, reference_hz),
        "r1": phase_noise.tuning_timing(offsets, r1, kvco_hz_per_v, carrier_hz),
        "reference": phase_noise.sampled_edges(offsets, reference_edge_s, reference_hz),
    }


def output_spectra(offsets, free, values, gain_a, kvco_hz_per_v, n, reference_hz):
    """The free spectra shaped by the loop that the fit gives at this N, and their sum."""
    def loop_gain(frequency_hz):
        return open_loop(frequency_hz, gain_a, values["r1_ohm"], values["c0_f"], values["c2_f"],
                         kvco_hz_per_v, n, reference_hz)

    shaped = {name: phase_noise.shaped(offsets, free[name], loop_gain, SIDES[name]) for name in SOURCES}
    shaped["total"] = np.sum([shaped[name] for name in SOURCES], axis=0)
    return shaped


def write_table(path, offsets, shaped, carrier_hz):
    """The shaped spectra as phase noise in dBc/Hz at the carrier, one row an offset."""
    columns = list(SOURCES) + ["total"]
    lines = [f"# phase noise in dBc/Hz at {carrier_hz:.6e} Hz, an estimate from simulated sensitivities "
             "and device noise", "frequency " + " ".join(columns)]
    table = np.column_stack([offsets] + [phase_noise.phase_noise_dbc(shaped[name], carrier_hz) for name in columns])
    lines += [" ".join(f"{value:.6e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def read_table(path):
    """Carrier, offsets and the columns of a table that write_table wrote."""
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 4 or not lines[0].startswith("# phase noise in dBc/Hz at "):
        raise JitterError(f"{path} is not a phase noise table")
    try:
        carrier = float(lines[0].split()[6])
        header = lines[1].split()
        rows = np.array([[float(word) for word in line.split()] for line in lines[2:]])
    except (ValueError, IndexError):
        raise JitterError(f"{path} has a line that is not numeric") from None
    if rows.ndim != 2 or rows.shape[1] != len(header) or header[0] != "frequency":
        raise JitterError(f"{path} has rows that do not match its header")
    return carrier, {name: rows[:, k] for k, name in enumerate(header)}
