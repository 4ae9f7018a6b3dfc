#!/usr/bin/env python3
"""Lock transient plot from the loop bench's lock_trace.csv."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(trace, picture):
    data = np.genfromtxt(trace, delimiter=",", names=True)
    if data.size < 2:
        raise SystemExit(f"{trace}: too few rows")
    figure, (phase, vtune) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    # unwrapped and taken from the mean of the last 21 edges, since lock can sit near ±180°
    unwrapped = np.degrees(np.unwrap(np.radians(data["phase_deg"])))
    phase.plot(data["time_ns"], unwrapped - unwrapped[-21:].mean(), "o-", markersize=3)
    phase.set_ylabel("tank phase at sampling\nedge, from the last 20\nperiods' mean (deg)")
    phase.grid(True, alpha=0.3)
    vtune.plot(data["time_ns"], data["vtune_v"], "o-", markersize=3, color="tab:red")
    vtune.set_ylabel("vtune (V)")
    vtune.set_xlabel("time (ns)")
    vtune.grid(True, alpha=0.3)
    figure.suptitle("Closed loop on transistors, typical corner (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py TRACE.csv PICTURE.png")
    main(*sys.argv[1:])
