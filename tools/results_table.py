#!/usr/bin/env python3
"""Results table for the README from a sign-off run's spec/values.csv.

python3 tools/results_table.py build/signoff/sspll/spec/values.csv RUN
RUN names the run in the table's caption. Rows with no value say why, from signoff/pending.
"""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
SOURCE = {"schematic": "schematic", "extracted": "extracted", "model": "model"}


def rows(config):
    found = []
    for path in (Path("signoff/sspll.limits.toml"), Path(config)):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            found.append(row)
    return found


def pending():
    reasons = {}
    for line in Path("signoff/pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            reasons[key] = reason.strip()
    return reasons


def limit(row):
    parts = []
    if "min" in row and "max" in row and row["min"] == row["max"]:
        return f"= {row['min']:g}"
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def main(values_file, run):
    values = {}
    sources = {}
    with open(values_file, newline="") as stream:
        for record in csv.DictReader(stream):
            values.setdefault(record["row"], {})[record["where"]] = float(record["value"])
            sources[record["row"]] = SOURCE.get(record["netlist"], record["netlist"])
    reasons = pending()
    lines = [f"Figures from {run}.", "",
             "| Row | Figure | Limit | Unit | tt | slow | fast | From | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows("signoff/sspll.toml"):
        name = row["name"]
        corners = row.get("corners", CORNERS)
        cells = []
        for corner in CORNERS:
            if corner not in corners:
                cells.append("")
            elif corner in values.get(name, {}):
                cells.append(f"{values[name][corner]:.4g}")
            else:
                cells.append("not yet")
        status = "stretch" if row.get("stretch") else ""
        reason = reasons.get(f"sspll:spec:{name}", "")
        if reason:
            status = (status + ", " if status else "") + "pending: " + reason
        lines.append(f"| {name} | {row['figure']} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {sources.get(name, '')} | {status} |")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: results_table.py VALUES.csv RUN")
    main(*sys.argv[1:])
