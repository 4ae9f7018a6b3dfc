#!/usr/bin/env python3
"""Phase noise plot by source from the noise bench's phase_noise.csv."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.noise import read_csv  # noqa: E402


def run_name(table):
    """The run that wrote the table, from its place under build/signoff: configuration, bench and corner."""
    parts = Path(table).resolve().parts
    if "signoff" in parts:
        below = parts[parts.index("signoff") + 1:-1]
        if below:
            return " / ".join(below)
    return str(table)


def main(table, picture, run=None):
    frequency, curves = read_csv(table)
    if "total" not in curves:
        raise SystemExit(f"{table}: no total column")
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    for name, values in curves.items():
        if name == "total":
            continue
        axes.semilogx(frequency, values, label=name, linewidth=1)
    axes.semilogx(frequency, curves["total"], label="total", color="black", linewidth=2)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    axes.set_title(f"Output phase noise by source, an estimate from simulated sensitivities and device noise\n"
                   f"(model, run {run or run_name(table)})", fontsize=9)
    figure.tight_layout()
    Path(picture).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(picture)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Phase noise plot by source")
    parser.add_argument("table", help="phase_noise.csv of a noise bench run")
    parser.add_argument("picture")
    parser.add_argument("--run", help="how the title names the run, for example its command, corner and commit")
    arguments = parser.parse_args()
    main(arguments.table, arguments.picture, arguments.run)
