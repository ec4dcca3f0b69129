"""Figures of the taps bench from the tables that benches/taps.sp writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tapro.taps import mean_current, release_step, select_holds, settling, transitions  # noqa: E402
from tapro.waves import WaveformError, read_wrdata  # noqa: E402

TOLERANCE = 3e-3
AT = 1e-6
STILL = 1e-6
RELEASE_SETTLE = 100e-9
COLUMNS = ["v(vctrl)", "v(zero)", "v(sel_lo)", "v(sel_mid)", "v(sel_hi)", "i(vtaps)"]
EXPECTED = {("0v", "lo"), ("0v", "mid"), ("0v", "hi"), ("lo", "mid"), ("lo", "hi"), ("mid", "lo"),
            ("mid", "hi"), ("hi", "lo"), ("hi", "mid")}


def run_figures(table, dvdd, figures, seen):
    """Settling of every change onto a tap in one run, its forcing currents and its release."""
    time, vctrl, current = table["time"], table["v(vctrl)"], table["i(vtaps)"]
    holds = select_holds(time, table["v(sel_lo)"], table["v(sel_mid)"], table["v(sel_hi)"], dvdd / 2)
    if holds[0][2] != 0 or holds[-1][2] != 0 or len(holds) < 3:
        raise WaveformError("a run must start and end with every tap released")

    # the run starts from a discharged filter, which the idle stretch before the first select shows
    first_stop = holds[0][1]
    if abs(vctrl[0]) > TOLERANCE:
        raise WaveformError(f"vctrl starts at {vctrl[0]:.4g} V, not 0 V")
    idle = 1e9 * mean_current(time, current, first_stop - 100e-9, first_stop - 10e-9)
    figures["idle_na"] = max(figures.get("idle_na", idle), idle)

    final = None
    for (start_tap, tap), (start, stop, _) in transitions(holds):
        if (start_tap, tap) in seen:
            raise WaveformError(f"the change from {start_tap} to {tap} is run twice")
        seen.add((start_tap, tap))
        final, error, settle = settling(time, vctrl, start, stop, TOLERANCE, AT, STILL)
        figures[f"settle_ns_{start_tap}_{tap}"] = 1e9 * settle
        figures["settle_error_mv"] = max(figures.get("settle_error_mv", 1e3 * error), 1e3 * error)
        figures[f"tap_v_{tap}"] = final
        # trapezoidal steps make the current alternate from sample to sample, so take a mean
        figures[f"forcing_ua_{tap}"] = 1e6 * mean_current(time, current, stop - 110e-9, stop - 10e-9)

    release = holds[-1][0]
    figures[f"release_mv_{tap}"] = 1e3 * release_step(time, vctrl, release, final, RELEASE_SETTLE)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        dvdd = float(os.environ["SIGNOFF_DVDD"])
    except (KeyError, ValueError) as problem:
        print(f"taps_post: SIGNOFF_DIR and SIGNOFF_DVDD must be set ({problem})", file=sys.stderr)
        return 1
    figures, seen = {}, set()
    try:
        for name in ("taps_sequence.txt", "taps_mid.txt", "taps_hi.txt"):
            run_figures(read_wrdata(folder / name, COLUMNS), dvdd, figures, seen)
        if seen != EXPECTED:
            raise WaveformError(f"the runs change taps {sorted(seen)}, not every pair and not every tap from 0 V")
    except WaveformError as problem:
        print(f"taps_post: {problem}", file=sys.stderr)
        return 1
    for name in sorted(figures):
        print(f"{name} = {figures[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
