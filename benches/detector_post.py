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
PHASES = 4
FB_EDGES = {"fast": 6, "slow": 4}


def mean_current(path, case, vdd):
    """Mean pump current over one whole beat, and fb's duty cycle over it."""
    table = read_wrdata(path, ["v(ref)", "v(fb)", "i(vhold)"])
    time = table["time"]
    ref = crossings(time, table["v(ref)"], vdd / 2, "rise", 0.1 * vdd)
    if ref.size < FIRST_EDGE + 1:
        raise WaveformError(f"{path.name} holds {ref.size} reference edges")
    rises = crossings(time, table["v(fb)"], vdd / 2, "rise", 0.1 * vdd)
    falls = crossings(time, table["v(fb)"], vdd / 2, "fall", 0.1 * vdd)
    try:
        return pump.beat_mean(time, table["i(vhold)"], ref[FIRST_EDGE], BEAT, rises, falls, FB_EDGES[case])
    except WaveformError as error:
        raise WaveformError(f"{path.name}: {error}") from None


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for divide in (8, 10, 12):
        means, duties = {}, []
        for case in ("fast", "slow"):
            values = [mean_current(run / f"fd_n{divide}_{case}_{phase}.txt", case, vdd) for phase in range(PHASES)]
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
