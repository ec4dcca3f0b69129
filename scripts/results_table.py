"""Writes the README's results table from a whole signoff run of signoff/tapro.toml."""

import csv
import json
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
# where each bench's figures come from, beyond the schematic
SOURCES = {"vco": "extraction", "supply": "extraction", "powerdown": "extraction", "model": "model", "logic": "RTL",
           "flow": "flow"}
SETTLING_ROWS = ("lock_typical", "lock", "static_phase_error", "reference_spur")


def rows(configurations):
    """Each [[spec]] row of the configuration texts: name, bench, min, max, unit and stretch, in order."""
    found = []
    for block in re.split(r"\n\[\[", "\n" + "\n".join(configurations)):
        if not block.startswith("spec]]"):
            continue
        name = re.search(r'^name = "(\w+)"', block, flags=re.MULTILINE)
        figure = re.search(r'^figure = "(\w+)\.', block, flags=re.MULTILINE)
        if not name or not figure:
            raise ValueError(f"a [[spec]] row has no name or figure: {block[:60]!r}")
        low = re.search(r"^min = ([-\d.eE+]+)", block, flags=re.MULTILINE)
        high = re.search(r"^max = ([-\d.eE+]+)", block, flags=re.MULTILINE)
        unit = re.search(r'^unit = "([^"]+)"', block, flags=re.MULTILINE)
        found.append({"name": name.group(1), "bench": figure.group(1), "min": low and low.group(1),
                      "max": high and high.group(1), "unit": unit and unit.group(1),
                      "stretch": re.search(r"^stretch = true", block, flags=re.MULTILINE) is not None})
    return found


def limit(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    if row["min"] and row["max"]:
        return f"{row['min']} to {row['max']}{unit}"
    if row["min"]:
        return f"at least {row['min']}{unit}"
    if row["max"]:
        return f"at most {row['max']}{unit}"
    raise ValueError(f"row {row['name']} has no limit")


def source(row):
    if row["bench"] == "loop":
        if row["name"] in SETTLING_ROWS:
            return "settling run"
        return "transistor check and model" if row["name"] == "model_agreement" else "transistor check run"
    return SOURCES.get(row["bench"], "schematic")


def within(row, figures):
    """Whether every figure lies within the row's limits."""
    return all((row["min"] is None or float(value) >= float(row["min"])) and
               (row["max"] is None or float(value) <= float(row["max"])) for value in figures)


def status(row, verdicts, pending, figures=()):
    """met or missed by the run's own verdict, with listed where the pending list holds the row.
    A stretch row is no item of the run's verdict, so its figures are held to its limits here."""
    if row["stretch"]:
        if not figures:
            return "stretch, not measured"
        return "stretch, " + ("met" if within(row, figures) else "missed")
    verdict = verdicts.get(row["name"])
    if verdict is None:
        return "not run"
    met = verdict == "pass"
    listed = re.search(rf"^tapro:spec:{row['name']}\s", pending, flags=re.MULTILINE) is not None
    return ("met" if met else "missed") + (", listed" if listed else "")


def main(run, pending_path, *configuration_paths):
    run = Path(run)
    report = json.loads((run / "report.json").read_text())
    verdicts = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
    values = {}
    with open(run / "spec" / "values.csv", newline="") as table:
        for line in csv.DictReader(table):
            values.setdefault(line["row"], {})[line["where"]] = line["value"]
    pending = Path(pending_path).read_text()
    lines = ["| Row | Limit | tt | ss | ff | From | Status |", "|---|---|---|---|---|---|---|"]
    for row in rows([Path(path).read_text() for path in configuration_paths]):
        figures = values.get(row["name"], {})
        if row["name"] == "static_phase_error_mismatch" and figures:
            samples = sorted(float(value) for value in figures.values())
            cells = [f"{samples[0]:g} to {samples[-1]:g} ({len(samples)} samples)", "", ""]
        else:
            cells = [figures.get(corner, "") for corner in CORNERS]
        lines.append(f"| {row['name']} | {limit(row)} | {' | '.join(cells)} | {source(row)} | "
                     f"{status(row, verdicts, pending, list(figures.values()))} |")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: results_table.py RUN_FOLDER PENDING CONFIGURATION [CONFIGURATION ...]")
    main(*sys.argv[1:])
