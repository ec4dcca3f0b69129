"""Writes doc/datasheet.md from the figures of a whole signoff run."""

import csv
import re
import subprocess
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(-?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$")


def figures(folder):
    """Every 'name = number' line that a bench run printed, from its logs."""
    found = {}
    logs = [path for name in ("run.log", "post.log", "command.log") for path in [Path(folder) / name] if path.is_file()]
    if not logs:
        raise FileNotFoundError(f"{folder} holds no run.log, post.log or command.log")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def number(value, digits=3):
    return "" if value is None else f"{value:.{digits}g}"


BENCHES = (
    ("vco", "Oscillator (vco bench)"),
    ("supply", "Supply rejection, 10 mV at 100 MHz on AVDD (supply bench)"),
    ("powerdown", "Power-down and start-up of the oscillator core (powerdown bench)"),
    ("pfd", "Phase detector and pump, phase sweep (pfd bench)"),
    ("pump", "Charge pump (pump bench)"),
    ("detector", "Frequency detection (detector bench)"),
    ("divider", "Dividers and reference buffer (divider bench)"),
    ("taps", "Taps (taps bench)"),
    ("model", "Real-number model, every leaf measured at the corner (model bench)"),
    ("loop", "Closed loop at N = 12 (loop bench, the settling run with a behavioural oscillator and dividers, and ten reference cycles on transistors)"),
    ("logic", "Control logic (logic bench, digital, run once)"),
)


def corner_figures(spec, bench):
    """Figures of a bench at each corner that it ran; a bench with no corner folder fails."""
    found = {corner: figures(spec / bench / corner) for corner in CORNERS if (spec / bench / corner).is_dir()}
    if not found:
        raise FileNotFoundError(f"{spec / bench} holds no corner of {', '.join(CORNERS)}")
    return found


def figure_table(runs, names=None, digits=4):
    corners = list(runs)
    if names is None:
        names = list(dict.fromkeys(name for corner in corners for name in runs[corner]))
    return table(["Figure", *corners], [[name, *[number(runs[c].get(name), digits) for c in corners]] for name in names])


def band_table(vco):
    header = ["Band"] + [f"f at 0.6 V, {c} (MHz)" for c in CORNERS] + ["spread ff/ss"] + [f"Kvco/f, {c} (1/V)" for c in CORNERS] + [f"f at 0 V, {c} (MHz)" for c in CORNERS]
    rows = []
    for code in range(8):
        middle = [vco[c].get(f"f06_mhz_b{code}") for c in CORNERS]
        spread = middle[2] / middle[1] if None not in middle[1:] else None
        rows.append([code, *map(number, middle), number(spread), *[number(vco[c].get(f"kvco_per_f_b{code}"), 2) for c in CORNERS],
                     *[number(vco[c].get(f"f0_mhz_b{code}")) for c in CORNERS]])
    return table(header, rows)


def main(run, output, drawn=None):
    run = Path(run)
    spec = run / "spec"
    runs = {bench: corner_figures(spec, bench) for bench, _ in BENCHES}
    rows = list(csv.DictReader(open(spec / "values.csv")))
    commit = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    samples = [figures(folder).get("offset_ps") for folder in sorted(spec.glob("pfd/tt_sample_*"))]

    text = [
        "# Tapro datasheet",
        "",
        f"Every figure here comes from one whole run of `signoff run signoff/tapro.toml` on commit {commit or 'unknown'}. "
        "The ring, band legs and bias are Magic's extraction of their drawn layout, capacitance only, with each "
        "device's identical fingers folded into one. The other circuits are schematics with junction areas and "
        "estimated wire loads. The model bench's loop figures come from the real-number model built on those blocks "
        "as measured at each corner. "
        "The loop bench's lock, static phase error, spur and ripple figures come from its settling run, whose oscillator "
        "and dividers are behavioural and fitted at each corner to the transistor ring, and its fb counts, correction and "
        "power from ten reference cycles of the whole loop on transistors. "
        "This file is written by `scripts/datasheet.py` from that run's logs and `spec/values.csv`, and is not edited by hand. "
        "Corners are tt (1.2 V, 27 C), ss (1.14 V, 125 C, slow resistors and capacitors) and ff (1.26 V, -40 C, fast resistors and capacitors).",
        "",
        "## Rows of the specification",
        "",
        table(["Row", "Where", "Value", "Unit"], [(row["row"], row["where"], row["value"], row["unit"]) for row in rows]),
        "",
    ]
    for bench, title in BENCHES:
        text += [f"## {title}", ""]
        if bench == "vco":
            text += ["The spread is the frequency at ff over that at ss, for the same band at vctrl = 0.6 V.", "",
                     band_table(runs["vco"]), ""]
            names = ["vctrl_400_v", "vctrl_500_v", "vctrl_600_v", "best_band_400", "best_band_500", "best_band_600", "pulse_ratio",
                     "drift_vctrl_min_v", "drift_vctrl_max_v", "fmax_mhz", "ring_ma_600"]
            text += [figure_table(runs["vco"], names), ""]
            continue
        if bench == "loop":
            text += ["power_avdd_mw is tapro_pll on AVDD. power_dvdd_mw is the clock pins of the load's eight flops, "
                     "the only load on DVDD in the run, and power_mw is the sum of the two. tapro_ctrl is not simulated, "
                     "and its power is included in none of them.", ""]
        text += [figure_table(runs[bench]), ""]
        if bench == "pfd" and samples and None not in samples:
            text += [f"Under mismatch at tt, {len(samples)} samples with fixed seeds gave offset_ps from {min(samples):.4g} to {max(samples):.4g}.", ""]
    if drawn is not None:
        text += drawn_section(Path(drawn))
    Path(output).write_text("\n".join(text))


def drawn_section(run):
    """Rows and areas of the drawn oscillator core's own run, on Magic's extraction as it stands."""
    rows = list(csv.DictReader(open(run / "spec" / "values.csv")))
    if not rows:
        raise ValueError(f"{run} holds no row")
    commit = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    return ["## Drawn oscillator core (signoff/tapro_osc.toml)", "",
            f"From one whole run of `signoff run signoff/tapro_osc.toml` on commit {commit or 'unknown'}, on Magic's "
            "extraction with one device a finger, as the drawn block's own sign-off simulates it.", "",
            table(["Row", "Where", "Value", "Unit"], [(row["row"], row["where"], row["value"], row["unit"]) for row in rows]),
            ""]


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: datasheet.py SIGNOFF_RUN_FOLDER OUTPUT.md [DRAWN_BLOCK_RUN_FOLDER]")
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) == 4 else None)
