"""Figures of the detector bench from the runs that benches/detector.sp wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tapro import pump  # noqa: E402
from tapro.waves import WaveformError, crossings, read_wrdata  # noqa: E402

PERIOD = 20e-9
BEAT = 100e-9
FIRST_EDGE = 1
BEATS = 4
FB_EDGES = {"fast": 6, "slow": 4}


def beat_starts(ref, rises, falls, half, slip, beats=BEATS):
    """Reference edges that start the beats of a run whose clock was stretched between beats.

    Each stretch makes one gap between fb edges slip longer than half an fb period, and the next
    beat starts at the reference edge inside that gap. That edge must come more than slip after
    the fb edge before it, or the later phase would put that fb edge after the reference edge.
    The first beat starts one beat before the second, and no other gap may be stretched.
    """
    ref = np.asarray(ref, float)
    edges = np.sort(np.concatenate([np.asarray(rises, float), np.asarray(falls, float)]))
    if ref.size <= FIRST_EDGE or edges.size < 2:
        raise WaveformError(f"{ref.size} reference edges and {edges.size} fb edges")
    gaps = np.diff(edges)
    after = edges[1:] > ref[FIRST_EDGE]
    stretched = np.flatnonzero(after & (np.abs(gaps - half - slip) < slip / 2))
    if stretched.size != beats - 1:
        raise WaveformError(f"{stretched.size} stretched fb gaps after the warm-up, {beats - 1} expected")
    starts = []
    for index in stretched:
        inside = ref[(ref > edges[index] + slip) & (ref <= edges[index + 1])]
        if inside.size != 1:
            raise WaveformError(f"no reference edge lies more than {slip * 1e9:.3g} ns into the stretched fb gap "
                                f"at {edges[index] * 1e9:.4g} ns")
        starts.append(inside[0])
    first = ref[np.argmin(np.abs(ref - (starts[0] - BEAT)))]
    starts = np.array([first] + starts)
    if first < ref[FIRST_EDGE] or np.any(np.abs(np.diff(starts) - BEAT) > slip / 2):
        raise WaveformError(f"the beats start at {np.round(starts * 1e9, 3)} ns, not one beat apart after the warm-up")
    inside = (edges[:-1] >= starts[0]) & (edges[1:] <= starts[-1] + BEAT)
    inside[stretched] = False
    if np.any(np.abs(gaps[inside] - half) > slip / 2):
        raise WaveformError("an fb gap inside the beats is not half an fb period")
    return starts


def beat_means(path, case, vdd):
    """Mean pump current over each beat of one run, and fb's duty cycle over each."""
    table = read_wrdata(path, ["v(ref)", "v(fb)", "i(vhold)"])
    time = table["time"]
    ref = crossings(time, table["v(ref)"], vdd / 2, "rise", 0.1 * vdd)
    rises = crossings(time, table["v(fb)"], vdd / 2, "rise", 0.1 * vdd)
    falls = crossings(time, table["v(fb)"], vdd / 2, "fall", 0.1 * vdd)
    step = PERIOD / FB_EDGES[case]
    try:
        starts = beat_starts(ref, rises, falls, BEAT / FB_EDGES[case] / 2, step / 4)
        return [pump.beat_mean(time, table["i(vhold)"], start, BEAT, rises, falls, FB_EDGES[case]) for start in starts]
    except WaveformError as error:
        raise WaveformError(f"{path.name}: {error}") from None


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for divide in (8, 10, 12):
        means, duties = {}, []
        for case in ("fast", "slow"):
            values = beat_means(run / f"fd_n{divide}_{case}.txt", case, vdd)
            means[case] = float(np.mean([value[0] for value in values]))
            duties += [value[1] for value in values]
        print(f"fd_sign_n{divide} = {pump.frequency_detector_sign(means['fast'], means['slow'])}")
        # mean pump current in nA, to set beside the pump bench's Icp at code 3
        print(f"fd_fast_n{divide}_na = {means['fast'] * 1e9:.4g}")
        print(f"fd_slow_n{divide}_na = {means['slow'] * 1e9:.4g}")
        print(f"fb_duty_n{divide}_pct = {100 * np.mean(duties):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, KeyError, ValueError) as error:
        print(f"detector_post: {error}", file=sys.stderr)
        sys.exit(1)
