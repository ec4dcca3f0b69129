"""Band and trim presets as the calibration would find them, and the size of a netlist."""

import math
import re

REFERENCE_HZ = 50e6
TRIM_CYCLES = 128

# Icp x Kvco / N is held at its centre value: 9.5 units of I0 at a count difference of 46,
# which is Kvco = 360 MHz/V at N = 12.
CENTRE_UNITS = 9.5
CENTRE_COUNT = 46.08


def fb_count(ring_hz, n, cycles=TRIM_CYCLES, reference_hz=REFERENCE_HZ):
    """Whole fb cycles counted over `cycles` reference cycles."""
    if ring_hz <= 0 or n <= 0:
        raise ValueError("the ring frequency and N must be positive")
    return math.floor(cycles * ring_hz / (n * reference_hz))


def count_difference(low_hz, high_hz, n):
    """fb count at the 0.9 V tap minus that at the 0.3 V tap, over 128 reference cycles."""
    return fb_count(high_hz, n) - fb_count(low_hz, n)


def trim_code(difference):
    """Pump trim code 0 to 7 for a count difference, so that (6 + code) x difference stays near 437."""
    if difference <= 0:
        raise ValueError(f"a count difference of {difference} means the oscillator does not tune")
    return min(7, max(0, round(CENTRE_UNITS * CENTRE_COUNT / difference) - 6))


def device_count(netlist, top):
    """Kit devices under subcircuit `top`, counting each instance of a subcircuit that the text defines as its contents."""
    bodies, current = {}, None
    for raw in netlist.splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            current = line.split()[1].lower()
            bodies[current] = []
        elif lowered.startswith(".ends"):
            current = None
        elif current is not None and lowered.startswith("x"):
            words = [word for word in line.split() if "=" not in word]
            bodies[current].append(words[-1].lower())
    if top.lower() not in bodies:
        raise ValueError(f"the netlist has no subcircuit {top}")

    def count(name, path):
        if name in path:
            raise ValueError(f"subcircuit {name} contains itself")
        if name not in bodies:
            return 1
        return sum(count(child, path + (name,)) for child in bodies[name])

    return count(top.lower(), ())


def include_paths(text):
    """Files named by .include lines, in order."""
    return re.findall(r"^\s*\.include\s+\"?([^\s\"]+)", text, flags=re.MULTILINE | re.IGNORECASE)
