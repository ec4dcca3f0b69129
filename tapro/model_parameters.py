"""The parameter file of the real-number model tapro_analog: one "name value" a line, SI units."""

import math
import re
from pathlib import Path

import numpy as np

BANDS = 8
TAPS = 3
RING_POINTS = 7
# vctrl grid of the band curves, as shares of AVDD; 1/4, 1/2 and 3/4 are the taps
RING_SHARES = (0.0, 0.25, 0.375, 0.5, 0.625, 0.75, 1.0)
MODULUS = {8: 0, 10: 1, 12: 2}
# points of the detector and pump's charge per cycle against phase, measured at trim code 3
DETECTOR_POINTS = 32
DETECTOR_TRIM = 3
# vctrl grid of the open pump's static currents, with vctrl and zero together, and the states
# of pump_en they are measured in
STATIC_V = tuple(round(0.25 + 0.05 * k, 2) for k in range(15))
STATIC_POINTS = len(STATIC_V)
STATIC_STATES = ("on", "off")

MODEL = Path(__file__).resolve().parents[1] / "model/tapro_analog.sv"
CODES = 8
# the open pump's static currents, code by code over the grid, as the model declares them
STATIC_TABLES = tuple(f"static_{node}_{state}_a" for state in STATIC_STATES for node in ("vctrl", "zero"))
ARRAYS = {"icp_a": CODES, "tap_v": TAPS, "fb_duty": TAPS, "ring_v": RING_POINTS, "ring_hz": BANDS * RING_POINTS,
          "detector_phase_s": DETECTOR_POINTS, "detector_charge_c": DETECTOR_POINTS, "static_v": STATIC_POINTS,
          **{table: CODES * STATIC_POINTS for table in STATIC_TABLES}}

SCALARS = (
    "avdd_v", "refbuf_rise_s", "refbuf_fall_s",
    "up_set_s", "up_clear_s", "dn_set_s", "dn_clear_s", "pulse_min_s",
    "up_slope", "dn_slope", "up_q0_c", "dn_q0_c", "assist_ratio",
    "r1_ohm", "c0_f", "c2_f", "tap_vctrl_tau_s", "tap_zero_tau_s",
    "ring_start_s", "clkout_delay_s", "fb_rise_s", "fb_fall_s",
)
# Q0, the detector's table and the static currents may take either sign, and every other value
# is a size or a time
SIGNED = ("up_q0_c", "dn_q0_c", "ring_v_", "detector_phase_s_", "detector_charge_c_", "static_vctrl_", "static_zero_")
# Entries a file may leave out, where the model keeps its typical value. The ring's tuning lag
# is written by the loop bench alone, and zero leaves it out.
OPTIONAL = ("tuning_tau_s",)


def names():
    """Every name the model reads, in the order the file is written."""
    listed = list(SCALARS)
    listed += [f"icp_a_{code}" for code in range(CODES)]
    listed += [f"tap_v_{k}" for k in range(TAPS)]
    listed += [f"fb_duty_{k}" for k in range(TAPS)]
    listed += [f"ring_v_{k}" for k in range(RING_POINTS)]
    listed += [f"ring_hz_{band}_{k}" for band in range(BANDS) for k in range(RING_POINTS)]
    listed += [f"detector_phase_s_{k}" for k in range(DETECTOR_POINTS)]
    listed += [f"detector_charge_c_{k}" for k in range(DETECTOR_POINTS)]
    listed += [f"static_v_{k}" for k in range(STATIC_POINTS)]
    listed += [f"{table}_{code}_{k}" for table in STATIC_TABLES for code in range(CODES) for k in range(STATIC_POINTS)]
    return listed


def check(values):
    """Raise ValueError unless values holds every name, and only those, with sane numbers."""
    expected = set(names())
    missing = sorted(expected - set(values))
    extra = sorted(set(values) - expected - set(OPTIONAL))
    if missing:
        raise ValueError(f"model parameters lack {', '.join(missing[:5])}")
    if extra:
        raise ValueError(f"unknown model parameters {', '.join(extra[:5])}")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"model parameter {name} is not a finite number: {value!r}")
        if name in OPTIONAL:
            if value < 0:
                raise ValueError(f"model parameter {name} must not be negative, not {value}")
        elif not name.startswith(SIGNED) and not value > 0:
            raise ValueError(f"model parameter {name} must be positive, not {value}")
    grid = ring_grid(values)
    if grid[0] != 0 or np.any(np.diff(grid) <= 0) or not math.isclose(grid[-1], values["avdd_v"], rel_tol=1e-6):
        raise ValueError("the ring's vctrl grid must rise from 0 V to AVDD")
    phases, charges = detector_table(values)
    if np.any(np.diff(phases) <= 0) or phases[0] > -200e-12 or phases[-1] < 400e-12:
        raise ValueError("the detector's phases must rise and span -200 to +400 ps at least")
    if not charges[-1] > charges[0]:
        raise ValueError("the detector's charge must grow from its first phase to its last")
    grid = static_grid(values)
    if np.any(np.diff(grid) <= 0) or grid[0] > 0.25 + 1e-9 or grid[-1] < 0.95 - 1e-9:
        raise ValueError("the static currents' vctrl grid must rise and span 0.25 to 0.95 V")
    for k in range(TAPS):
        if not 0.4 <= values[f"fb_duty_{k}"] <= 0.7:
            raise ValueError(f"fb duty {values[f'fb_duty_{k}']} is not a divider's")


def write(path, values):
    check(values)
    lines = [f"{name} {values[name]:.9g}" for name in (*names(), *OPTIONAL) if name in values]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ValueError(f"{path}:{number} is not a name and a value: {line.strip()[:60]}")
        if words[0] in values:
            raise ValueError(f"{path}:{number} repeats {words[0]}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise ValueError(f"{path}:{number} has no number: {line.strip()[:60]}") from None
    check(values)
    return values


def ring_grid(values):
    return np.array([values[f"ring_v_{k}"] for k in range(RING_POINTS)])


def detector_table(values):
    """Phases and the pump's charge per cycle at trim code 3, as the model interpolates them."""
    return (np.array([values[f"detector_phase_s_{k}"] for k in range(DETECTOR_POINTS)]),
            np.array([values[f"detector_charge_c_{k}"] for k in range(DETECTOR_POINTS)]))


def static_grid(values):
    return np.array([values[f"static_v_{k}"] for k in range(STATIC_POINTS)])


def static_current(values, trim, vctrl, state="on"):
    """The open pump's static currents into vctrl and into zero at vctrl, interpolated as the
    model does and held at the end values beyond the grid. Positive charges the node."""
    if state not in STATIC_STATES:
        raise ValueError(f"the pump's state is on or off, not {state!r}")
    grid = static_grid(values)
    return tuple(float(np.interp(vctrl, grid, [values[f"static_{node}_{state}_a_{trim}_{k}"]
                                               for k in range(STATIC_POINTS)]))
                 for node in ("vctrl", "zero"))


def static_charge(values, trim, vctrl, reference_hz):
    """Charge that the static currents draw from the filter over one reference period, at vctrl
    with pump_en high, in the detector table's units of trim code 3. The loop parks where the
    pump's pulses return it."""
    into_vctrl, into_zero = static_current(values, trim, vctrl)
    return -(into_vctrl + into_zero) / reference_hz * values[f"icp_a_{DETECTOR_TRIM}"] / values[f"icp_a_{trim}"]


def band_curve(values, band):
    """vctrl grid and the band's frequencies on it."""
    return ring_grid(values), np.array([values[f"ring_hz_{band}_{k}"] for k in range(RING_POINTS)])


def band_hz(values, band, vctrl):
    """Frequency of a band at vctrl, interpolated as the model does."""
    grid, hz = band_curve(values, band)
    return float(np.interp(vctrl, grid, hz))


def typical(path=MODEL):
    """The typical values built into tapro_analog, read from its declarations."""
    text = Path(path).read_text()
    values = {}
    for name in (*SCALARS, *OPTIONAL):
        match = re.search(rf"^\s*real {name} = ([-+0-9.e]+);", text, flags=re.MULTILINE)
        if not match:
            raise ValueError(f"tapro_analog declares no typical {name}")
        values[name] = float(match.group(1))
    for array, count in ARRAYS.items():
        match = re.search(rf"^\s*real {array} \[[^\]]+\] = '\{{([^}}]*)\}};", text, flags=re.MULTILINE)
        if not match:
            raise ValueError(f"tapro_analog declares no typical {array}")
        numbers = [float(word) for word in match.group(1).replace("\n", " ").split(",")]
        if len(numbers) != count:
            raise ValueError(f"tapro_analog gives {len(numbers)} typical {array}, not {count}")
        if array == "ring_hz":
            keys = [f"ring_hz_{k // RING_POINTS}_{k % RING_POINTS}" for k in range(count)]
        elif array in STATIC_TABLES:
            keys = [f"{array}_{k // STATIC_POINTS}_{k % STATIC_POINTS}" for k in range(count)]
        else:
            keys = [f"{array}_{k}" for k in range(count)]
        values.update(zip(keys, numbers))
    check(values)
    return values
