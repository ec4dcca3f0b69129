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


def main(run, output):
    run = Path(run)
    spec = run / "spec"
    runs = {bench: {corner: figures(spec / bench / corner) for corner in CORNERS}
            for bench in ("vco", "pfd", "divider", "loop")}
    rows = list(csv.DictReader(open(spec / "values.csv")))
    vco, pfd, divider, loop = (runs[name] for name in ("vco", "pfd", "divider", "loop"))
    get = lambda bench, corner, name: bench[corner].get(name)
    commit = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    samples = [figures(folder).get("offset_ps") for folder in sorted(spec.glob("pfd/tt_sample_*"))]

    text = [
        "# Tapro datasheet",
        "",
        f"Every figure here comes from the schematic, from one whole run of `signoff run signoff/tapro.toml` on commit {commit or 'unknown'}. "
        "This file is written by `scripts/datasheet.py` from that run's logs and `spec/values.csv`, and is not edited by hand. "
        "Corners are tt (1.2 V, 27 C), ss (1.14 V, 125 C, slow resistors and capacitors) and ff (1.26 V, -40 C, fast resistors and capacitors).",
        "",
        "## Rows of the specification",
        "",
        table(["Row", "Where", "Value", "Unit"], [(row["row"], row["where"], row["value"], row["unit"]) for row in rows]),
        "",
        "## Oscillator (vco bench)",
        "",
        "The spread is the frequency at ff over that at ss, for the same band at vctrl = 0.6 V.",
        "",
    ]
    header = ["Band"] + [f"f at 0.6 V, {c} (MHz)" for c in CORNERS] + ["spread ff/ss"] + [f"Kvco/f, {c} (1/V)" for c in CORNERS] + [f"f at 0 V, {c} (MHz)" for c in CORNERS]
    band_rows = []
    for code in range(8):
        middle = [get(vco, c, f"f06_mhz_b{code}") for c in CORNERS]
        spread = middle[2] / middle[1] if None not in middle[1:] else None
        band_rows.append([code, *map(number, middle), number(spread), *[number(get(vco, c, f"kvco_per_f_b{code}"), 2) for c in CORNERS],
                          *[number(get(vco, c, f"f0_mhz_b{code}")) for c in CORNERS]])
    text += [table(header, band_rows), ""]
    names = ["vctrl_400_v", "vctrl_500_v", "vctrl_600_v", "best_band_400", "best_band_500", "best_band_600", "pulse_ratio",
             "drift_vctrl_min_v", "drift_vctrl_max_v", "fmax_mhz", "ring_ma_600", "df_davdd_mhz_per_v"]
    text += [table(["Figure", *CORNERS], [[name, *[number(get(vco, c, name), 4) for c in CORNERS]] for name in names]), ""]

    text += ["## Phase detector and pump (pfd bench)", ""]
    names = ["gain_ratio", "up_leads", "offset_ps", *[f"icp_ua_t{k}" for k in range(8)], "mismatch_pct", "pd_gain_near_ua",
             "pd_gain_far_ua", "fd_sign_n8", "fd_sign_n10", "fd_sign_n12", "fd_charge_fast_pc", "fd_charge_slow_pc"]
    text += [table(["Figure", *CORNERS], [[name, *[number(get(pfd, c, name), 4) for c in CORNERS]] for name in names]), ""]
    if samples and None not in samples:
        text += [f"Under mismatch at tt, {len(samples)} samples with fixed seeds gave offset_ps from {min(samples):.4g} to {max(samples):.4g}.", ""]

    text += ["## Dividers and reference buffer (divider bench)", ""]
    names = ["div2_ok_1300", "div2_ok_low", "div456_ok_n8", "div456_ok_n10", "div456_ok_n12", "div456_switch_ok",
             "fb_duty_pct_n8", "fb_duty_pct_n10", "fb_duty_pct_n12", "refbuf_delay_ps", "divider_ua"]
    text += [table(["Figure", *CORNERS], [[name, *[number(get(divider, c, name), 4) for c in CORNERS]] for name in names]), ""]

    text += ["## Closed loop at N = 12 (loop bench, every block on transistors)", ""]
    names = ["preset_band", "preset_trim", "preset_count_difference", "preset_vctrl_v", "initial_phase_ps", "locked_cycles",
             "phase_error_ps", "clkout_mhz", "spur_dbc", "power_avdd_mw", "power_dvdd_mw", "power_mw", "vctrl_final_v",
             "vctrl_ripple_mv", "devices", "loop_run_minutes", "bench_minutes"]
    text += [table(["Figure", *CORNERS], [[name, *[number(get(loop, c, name), 4) for c in CORNERS]] for name in names]), ""]
    Path(output).write_text("\n".join(text))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: datasheet.py SIGNOFF_RUN_FOLDER OUTPUT.md")
    main(sys.argv[1], sys.argv[2])
