#!/usr/bin/env python3
"""Results table for the README from a sign-off run.

python3 tools/results_table.py build/signoff/sspll/spec RUN
It reads the figures that each bench printed at each corner (BENCH/CORNER/command.log) and takes
the worst over a row's corners as sign-off does. RUN names the run in the table's caption. Rows with
no value say why, from signoff/pending.
"""

import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow", "fast")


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


def met(row, value):
    return row.get("min", value) <= value <= row.get("max", value)


def limit(row):
    parts = []
    if "min" in row and "max" in row and row["min"] == row["max"]:
        return f"= {row['min']:g}"
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$", re.M)


def printed(folder):
    """{bench: {corner: {figure: value}}} from the command logs of a run."""
    found = {}
    for log in Path(folder).glob("*/*/command.log"):
        bench, corner = log.parent.parent.name, log.parent.name
        found.setdefault(bench, {})[corner] = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
    if not found:
        raise SystemExit(f"{folder}: no command logs")
    return found


def main(folder, run):
    figures = printed(folder)
    values = {}
    sources = {}
    for row in rows("signoff/sspll.toml"):
        bench, _, figure = row["figure"].partition(".")
        for corner, printed_here in figures.get(bench, {}).items():
            if figure in printed_here:
                values.setdefault(row["name"], {})[corner] = printed_here[figure]
                sources[row["name"]] = "schematic"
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
        if f"sspll:spec:{name}" in reasons:
            status = (status + ", " if status else "") + "pending"
        elif name in values and not row.get("stretch"):
            status = "met" if all(met(row, value) for value in values[name].values()) else "missed"
        lines.append(f"| {name} | {row['figure']} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {sources.get(name, '')} | {status} |")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: results_table.py VALUES.csv RUN")
    main(*sys.argv[1:])
