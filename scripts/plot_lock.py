"""Plot of the closed loop's lock transient from a loop bench run folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tapro.waves import read_wrdata  # noqa: E402


def main(folder, output):
    # the settling run of the two-run pair, or the whole transistor run where a corner had it
    folder = Path(folder)
    run, title = "settling", "settling run, oscillator and dividers behavioural"
    if (folder / "loop").is_dir():
        run, title = "loop", "whole run on transistors"
    waves = read_wrdata(folder / run / "wave.txt", ["v(xpll.vctrl)"])
    phases = np.loadtxt(folder / f"{run}_phases.txt")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(waves["time"] * 1e6, waves["v(xpll.vctrl)"], linewidth=0.6)
    top.set_ylabel("vctrl (V)")
    top.set_title(f"Tapro closed loop, N = 12, tt, schematic, {title} (loop bench)")
    bottom.plot(phases[:, 0] * 1e6, phases[:, 1] * 1e12, ".", markersize=3)
    bottom.set_ylabel("fb - reference (ps)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
