"""Control voltage for 600 MHz from the tables that benches/osc.sp writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tapro.tuning import vctrl_for  # noqa: E402
from tapro.waves import WaveformError  # noqa: E402
from vco_post import measure  # noqa: E402

BANDS = range(8)
TARGET = 600e6
MID = 0.6


def nearest_band(mid, target):
    """The band whose frequency at 0.6 V is nearest target, from a walk over some of the bands.

    The bands rise with the code, so the walk must hold the neighbour on the far side of target
    from the chosen band, or the chosen band must be the first or last."""
    codes = sorted(mid)
    if not codes or any(code not in BANDS for code in codes):
        raise ValueError(f"the scan holds bands {codes}, not a walk within 0 to 7")
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError(f"the scanned bands {codes} are not adjacent")
    frequencies = [mid[code] for code in codes]
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise ValueError(f"the bands do not rise with the code at {MID} V: {frequencies}")
    code = min(codes, key=lambda c: abs(mid[c] - target))
    beyond = code + 1 if mid[code] <= target else code - 1
    if beyond in BANDS and beyond not in mid:
        raise ValueError(f"band {code} is nearest among {codes}, but band {beyond} was not scanned")
    return code


def scanned(folder, vdd):
    """Frequency at 0.6 V of every band that the deck scanned."""
    mid = {}
    for code in BANDS:
        path = folder / f"scan_b{code}.txt"
        if path.exists():
            points = measure(path, vdd)
            if list(points) != [MID]:
                raise WaveformError(f"band {code}: the scan holds {sorted(points)} V, not {MID} V alone")
            mid[code] = points[MID][0]
    return mid


def vctrl_600(folder, vdd):
    """Scanned bands, the band nearest 600 MHz at 0.6 V, and the control voltage for 600 MHz in it."""
    mid = scanned(folder, vdd)
    code = nearest_band(mid, TARGET)
    path = folder / f"curve_b{code}.txt"
    if not path.exists():
        raise WaveformError(f"band {code} is nearest {TARGET / 1e6:.0f} MHz but has no curve table")
    points = measure(path, vdd)
    wanted = (0.3, 0.45) if mid[code] > TARGET else (0.75, 0.9)
    missing = [v for v in wanted if v not in points]
    if missing:
        raise WaveformError(f"band {code} has no plateau at {missing} V")
    levels = sorted(wanted + (MID,))
    frequencies = [mid[code] if v == MID else points[v][0] for v in levels]
    return mid, code, vctrl_for(levels, frequencies, TARGET)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    mid, code, voltage = vctrl_600(folder, vdd)
    for band, frequency in mid.items():
        print(f"f06_mhz_b{band} = {frequency / 1e6:.2f}")
    print(f"best_band_600 = {code}")
    print(f"vctrl_600_v = {voltage:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError) as error:
        print(f"osc_post: {error}", file=sys.stderr)
        sys.exit(1)
