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

MODEL = Path(__file__).resolve().parents[1] / "model/tapro_analog.sv"
ARRAYS = {"icp_a": BANDS, "tap_v": TAPS, "fb_duty": TAPS, "ring_v": RING_POINTS, "ring_hz": BANDS * RING_POINTS}

SCALARS = (
    "avdd_v", "refbuf_rise_s", "refbuf_fall_s",
    "up_set_s", "up_clear_s", "dn_set_s", "dn_clear_s", "pulse_min_s",
    "up_slope", "dn_slope", "up_q0_c", "dn_q0_c", "bleed_ratio", "assist_ratio",
    "r1_ohm", "c0_f", "c2_f", "tap_vctrl_tau_s", "tap_zero_tau_s",
    "ring_start_s", "clkout_delay_s", "fb_rise_s", "fb_fall_s",
)
# Q0 may take either sign; every other scalar is a size or a time and must be positive
SIGNED = ("up_q0_c", "dn_q0_c")


def names():
    """Every name the model reads, in the order the file is written."""
    listed = list(SCALARS)
    listed += [f"icp_a_{code}" for code in range(BANDS)]
    listed += [f"tap_v_{k}" for k in range(TAPS)]
    listed += [f"fb_duty_{k}" for k in range(TAPS)]
    listed += [f"ring_v_{k}" for k in range(RING_POINTS)]
    listed += [f"ring_hz_{band}_{k}" for band in range(BANDS) for k in range(RING_POINTS)]
    return listed


def check(values):
    """Raise ValueError unless values holds every name, and only those, with sane numbers."""
    expected = set(names())
    missing = sorted(expected - set(values))
    extra = sorted(set(values) - expected)
    if missing:
        raise ValueError(f"model parameters lack {', '.join(missing[:5])}")
    if extra:
        raise ValueError(f"unknown model parameters {', '.join(extra[:5])}")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"model parameter {name} is not a finite number: {value!r}")
        if name not in SIGNED and not value > 0 and not name.startswith("ring_v_"):
            raise ValueError(f"model parameter {name} must be positive, not {value}")
    grid = ring_grid(values)
    if grid[0] != 0 or np.any(np.diff(grid) <= 0) or not math.isclose(grid[-1], values["avdd_v"], rel_tol=1e-6):
        raise ValueError("the ring's vctrl grid must rise from 0 V to AVDD")
    for k in range(TAPS):
        if not 0.4 <= values[f"fb_duty_{k}"] <= 0.7:
            raise ValueError(f"fb duty {values[f'fb_duty_{k}']} is not a divider's")


def write(path, values):
    check(values)
    lines = [f"{name} {values[name]:.9g}" for name in names()]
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
    for name in SCALARS:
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
        else:
            keys = [f"{array}_{k}" for k in range(count)]
        values.update(zip(keys, numbers))
    check(values)
    return values
