#!/usr/bin/env python3
"""README results table from the tables that one sign-off run left in build/signoff/NAME/."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path


# Benches whose figures come from the phase-domain model, with its parameters measured on the blocks
MODEL_BENCHES = ("model", "noise")


class RunError(Exception):
    pass


def configuration(path, root):
    """[[spec]] rows and corner names of a configuration and the files it includes, in order."""
    data = tomllib.loads((Path(root) / path).read_text())
    rows, corners = [], []
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        more_rows, more_corners = configuration(name, root)
        rows += more_rows
        corners += more_corners
    return rows + data.get("spec", []), corners + [corner["name"] for corner in data.get("corner", [])]


def markdown_table(path):
    """Rows of a markdown table as lists of cells, with the header checked."""
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("|") or set(lines[1]) - set("|-: "):
        raise RunError(f"{path}: no markdown table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    table = []
    for line in lines[2:]:
        if not line.startswith("|") or not line.endswith("|"):
            raise RunError(f"{path}: unreadable line {line!r}")
        # a pipe inside a cell is written as \|
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]
        if len(cells) != len(header):
            raise RunError(f"{path}: {len(cells)} cells where the header has {len(header)}: {line!r}")
        table.append(dict(zip(header, cells)))
    return header, table


def read_run(folder):
    folder = Path(folder)
    report_path = folder / "report.json"
    try:
        report = json.loads(report_path.read_text())
    except (OSError, ValueError) as error:
        raise RunError(f"{report_path}: {error}") from None
    if not report.get("verdict"):
        raise RunError(f"{report_path}: no verdict")

    header, table = markdown_table(folder / "spec" / "table.md")
    for column in ("Row", "Limit", "Unit", "Status"):
        if column not in header:
            raise RunError(f"{folder / 'spec' / 'table.md'}: no {column} column")

    values = {}
    with open(folder / "spec" / "values.csv", newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise RunError(f"{folder / 'spec' / 'values.csv'}: columns {reader.fieldnames}")
        for line in reader:
            key = (line["row"], line["where"])
            if key in values:
                raise RunError(f"values.csv: two values of {line['row']} at {line['where']}")
            values[key] = line
    return report, table, values


def match_rows(rows, table):
    """Pair each line of signoff's table with its [[spec]] row; signoff labels a row by its about, else its name."""
    waiting = list(rows)
    paired = []
    for line in table:
        found = next((row for row in waiting if row.get("about", row["name"]) == line["Row"]), None)
        if found is None:
            raise RunError(f"table.md row {line['Row']!r} is no row of the configuration")
        waiting.remove(found)
        paired.append((found, line))
    return paired


def results(folder, commit, machine, config, root="."):
    report, table, values = read_run(folder)
    rows, corners = configuration(config, root)
    paired = match_rows(rows, table)
    named = {row["name"] for row, _ in paired}
    stray = sorted({row for row, _ in values} - named)
    if stray:
        raise RunError(f"values.csv holds rows that table.md does not list: {', '.join(stray)}")
    corners += [where for _, where in values if where not in corners]
    corners = list(dict.fromkeys(corners))

    name = report.get("name") or Path(folder).name
    lines = [f"Figures from the sign-off run {name} of commit {commit}, run on {machine}. "
             f"Its verdict was SIGNOFF {report['verdict']}.",
             "",
             "| Row | Figure | Limit | Unit | " + " | ".join(corners) + " | From | Status |",
             "|---|---|---|---|" + "---|" * len(corners) + "---|---|"]
    for row, line in paired:
        cells = [values[(row["name"], corner)]["value"] if (row["name"], corner) in values else ""
                 for corner in corners]
        sources = sorted({values[key]["netlist"] for key in values if key[0] == row["name"]})
        if row["figure"].split(".")[0] in MODEL_BENCHES:
            sources = [f"model, {source} blocks" for source in sources]
        lines.append(f"| {row['name']} | {row['figure']} | {line['Limit']} | {line['Unit']} | " + " | ".join(cells)
                     + f" | {', '.join(sources)} | {line['Status']} |")
    lines += ["", "Written by tools/results_table.py from that run's spec/table.md, spec/values.csv and report.json."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="README results table from one sign-off run")
    parser.add_argument("run", help="the run's folder, build/signoff/NAME")
    parser.add_argument("--commit", required=True, help="the commit that was run")
    parser.add_argument("--machine", required=True, help="what it was run on, for example '8 cores'")
    parser.add_argument("--config", default="signoff/sspll.toml")
    parser.add_argument("--root", default=".", help="the project's root, which configuration paths start from")
    arguments = parser.parse_args(argv)
    try:
        text = results(arguments.run, arguments.commit, arguments.machine, arguments.config, arguments.root)
    except (OSError, RunError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
