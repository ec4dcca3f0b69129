"""The model's static phase error with its lock point moved over the lock range."""

import numpy as np

from . import lock, model_parameters, model_runs
from .blocks import parked_phase
from .model_runs import ModelError
from .presets import REFERENCE_HZ

PERIOD = 1 / REFERENCE_HZ
# lock voltages over the range that a temperature swing can move the loop to
VOLTAGES = tuple(round(0.3 + 0.1 * k, 1) for k in range(7))
# a small phase step to settle from, and a settling time several times the slowest loop's
LEAD = 0.2e-9
SETTLE = 6e-6
SETTLED_CYCLES = 50
TOLERANCE = 5e-12


def moved(values, band, n, vctrl):
    """The parameters with the band's curve scaled so that it reaches N times the reference at vctrl."""
    reached = model_parameters.band_hz(values, band, vctrl)
    if not reached > 0:
        raise ValueError(f"band {band} has no frequency at {vctrl:.3f} V")
    scale = n * REFERENCE_HZ / reached
    result = dict(values)
    for k in range(model_parameters.RING_POINTS):
        result[f"ring_hz_{band}_{k}"] = values[f"ring_hz_{band}_{k}"] * scale
    return result


def pulse_transfer(values):
    """The detector table, at trim code 3, carried out to a quarter period on each side by
    each side's line of charge against width, as the model moves charge beyond the table."""
    phases, charges = model_parameters.detector_table(values)
    unit = values[f"icp_a_{model_parameters.DETECTOR_TRIM}"]
    early, late = -PERIOD / 4, PERIOD / 4
    dn_width = -early + values["dn_clear_s"] - values["dn_set_s"]
    up_width = late + values["up_clear_s"] - values["up_set_s"]
    first = -(values["dn_slope"] * unit * dn_width + values["dn_q0_c"])
    last = values["up_slope"] * unit * up_width + values["up_q0_c"]
    return np.concatenate([[early], phases, [late]]), np.concatenate([[first], charges, [last]])


def predicted(values, trim, vctrl):
    """fb minus the reference at refin where the pump's pulses return the static currents' charge
    at vctrl, from the detector table and the static tables alone."""
    phases, charges = pulse_transfer(values)
    drawn = model_parameters.static_charge(values, trim, vctrl, REFERENCE_HZ)
    return parked_phase(phases, charges, drawn) + values["refbuf_rise_s"]


def settled(command, folder, parameters, n, band, trim, vctrl, lead=LEAD, settle=SETTLE):
    """fb minus the reference at refin once the forced-code bench has settled from a phase step.

    The run starts from vctrl and C0 at vctrl, the lock voltage of the parameters given, and the
    last SETTLED_CYCLES cycles must lie within TOLERANCE of their mean.
    """
    first, enable, step = model_runs.step_start(command, folder, parameters, n, band, trim, vctrl, lead)
    stop = step + settle
    cycles = int(np.floor((stop - first) / PERIOD)) + 1
    edges = model_runs.run(command, folder, model_runs.forced_plusargs(
        parameters, n, band, trim, vctrl, first_ns=first * 1e9, pump_ns=enable * 1e9, cycles=cycles))
    if "ref" not in edges or "fb" not in edges:
        raise ModelError(f"the bench in {folder} wrote no reference or fb edges")
    references = edges["ref"][(edges["ref"] > enable) & (edges["ref"] < stop - PERIOD / 2)]
    phases = lock.cycle_phases(references, edges["fb"], PERIOD)
    if lock.locked_cycles(phases, tolerance=TOLERANCE, last=SETTLED_CYCLES) < SETTLED_CYCLES:
        raise ModelError(f"the model did not settle within {settle * 1e6:.1f} us at {vctrl:.2f} V in {folder}")
    return lock.final_phase(phases, SETTLED_CYCLES)


def sweep(values, band, trim, n, folder, command, voltages=VOLTAGES):
    """Static phase error from the model at each lock voltage, and the tables' prediction beside it."""
    result = {}
    for vctrl in voltages:
        place = folder / f"n{n}_{vctrl * 1e3:.0f}mv"
        place.mkdir(parents=True, exist_ok=True)
        parameters = place / "model_parameters.txt"
        model_parameters.write(parameters, moved(values, band, n, vctrl))
        result[vctrl] = (settled(command, place, parameters, n, band, trim, vctrl), predicted(values, trim, vctrl))
    return result
