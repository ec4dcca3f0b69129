"""Plot of the jitter budget's phase noise by source at the corner and N with the most jitter in a model bench run."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tapro import jitter_budget, phase_noise  # noqa: E402

LABELS = {"ring": "ring devices (ISF)", "bias": "bias and band legs", "pump": "charge pump", "r1": "R1",
          "reference": "reference and tapro_refbuf", "total": "total"}


def timing(carrier, dbc):
    return 2 * 10 ** (np.asarray(dbc) / 10) / (2 * np.pi * carrier) ** 2


def tables_in(folder):
    """Every phase noise table in a corner's folder, or in each corner's folder below it, by (corner, N)."""
    folder = Path(folder)
    paths = sorted(folder.glob("phase_noise_n*.txt")) or sorted(folder.glob("*/phase_noise_n*.txt"))
    return {(path.parent.name, int(path.stem.split("_n")[-1])): jitter_budget.read_table(path) for path in paths}


def main(folder, output):
    tables = tables_in(folder)
    if not tables:
        sys.exit(f"plot_phase_noise: {folder} holds no phase_noise_nN.txt; run the model bench first")
    jitters = {key: phase_noise.rms_jitter(columns["frequency"], timing(carrier, columns["total"]))
               for key, (carrier, columns) in tables.items()}
    corner, worst = phase_noise.worst(jitters)
    carrier, columns = tables[(corner, worst)]

    figure, axis = plt.subplots(figsize=(6.4, 4))
    for k, name in enumerate(LABELS):
        share = phase_noise.rms_jitter(columns["frequency"], timing(carrier, columns[name]))
        axis.semilogx(columns["frequency"], columns[name], "--" if name == "total" else "-",
                      linewidth=1.4 if name == "total" else 1.0, color="black" if name == "total" else f"C{k}",
                      label=f"{LABELS[name]}, {share * 1e12:.2f} ps")
    # the reference's floor lies far below the rest and would squash the plot
    axis.set_ylim(bottom=max(axis.get_ylim()[0], -180))
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(f"{corner}, N = {worst}, {carrier / 1e6:.0f} MHz: estimate from simulated "
                   "sensitivities and device noise", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_phase_noise.py MODEL_RUN_FOLDER OUTPUT.png  (a corner's folder, or the one above)")
    main(sys.argv[1], sys.argv[2])
