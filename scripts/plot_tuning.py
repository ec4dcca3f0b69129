"""Plot of the tuning curves that the vco bench measured at each corner."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from vco_post import gather  # noqa: E402

VDD = {"tt": 1.2, "ss": 1.14, "ff": 1.26}
STYLE = {"tt": "-", "ss": "--", "ff": ":"}


def main(folder, output):
    figure, axis = plt.subplots(figsize=(7, 4.5))
    for corner, vdd in VDD.items():
        run = Path(folder) / corner
        points = gather(run, "corner_b{code}.txt", vdd)
        for code, extra in gather(run, "corner_curve_b{code}.txt", vdd).items():
            points[code].update(extra)
        for code in sorted(points):
            levels = sorted(points[code])
            axis.plot(levels, [points[code][v][0] / 1e6 for v in levels], STYLE[corner], marker=".",
                      linewidth=0.8, color=f"C{code}", label=f"band {code}" if corner == "tt" else None)
    for target in (400, 500, 600):
        axis.axhline(target, color="0.6", linewidth=0.5)
    axis.axvspan(0.3, 0.9, color="0.93", zorder=0)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("output frequency (MHz)")
    axis.set_title("Tapro tuning, schematic (vco bench): tt solid, ss dashed, ff dotted")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tuning.py VCO_RUN_FOLDER OUTPUT.png  (the folder holding tt, ss and ff)")
    main(sys.argv[1], sys.argv[2])
