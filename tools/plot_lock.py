#!/usr/bin/env python3
"""Lock plot from the loop bench's lock_trace.csv."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

COLUMNS = ("time_ns", "phase_deg", "vtune_v", "judged")
WINDOW_DEG = 1.5


class TraceError(Exception):
    pass


def read(path):
    with open(path) as stream:
        header = stream.readline().strip().split(",")
        if tuple(header) != COLUMNS:
            raise TraceError(f"{path}: columns {','.join(header)}, expected {','.join(COLUMNS)}")
        rows = []
        for number, line in enumerate(stream, start=2):
            if not line.strip():
                continue
            fields = line.strip().split(",")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise TraceError(f"{path}:{number}: unreadable line {line.strip()!r}") from None
            if len(values) != len(COLUMNS) or not np.all(np.isfinite(values)):
                raise TraceError(f"{path}:{number}: unreadable line {line.strip()!r}")
            rows.append(values)
    if len(rows) < 2:
        raise TraceError(f"{path}: fewer than two sampling edges")
    data = dict(zip(COLUMNS, np.array(rows).T))
    if np.any(np.diff(data["time_ns"]) <= 0):
        raise TraceError(f"{path}: time is not rising")
    if not set(np.unique(data["judged"])) <= {0.0, 1.0}:
        raise TraceError(f"{path}: judged holds values other than 0 and 1")
    judged = np.nonzero(data["judged"])[0]
    if len(judged) < 2 or np.any(np.diff(judged) != 1) or judged[-1] != len(rows) - 1:
        raise TraceError(f"{path}: the judged edges are not one run of at least two at the end")
    return data


def near(phase_deg, lock_point_deg):
    """Phase moved by whole turns to within half a turn of the lock point."""
    offset = (np.asarray(phase_deg, dtype=float) - lock_point_deg + 180.0) % 360.0 - 180.0
    return lock_point_deg + offset


def plot(data, lock_point_deg, picture, run, step_ns=None):
    time = data["time_ns"]
    judged = data["judged"] == 1
    phase = near(data["phase_deg"], lock_point_deg)
    span = (time[judged][0], time[judged][-1])

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), dpi=100)

    # tank phase at every sampling edge
    top.plot(time[~judged], phase[~judged], "o-", markersize=3, color="tab:blue", label="settling")
    top.plot(time[judged], phase[judged], "o-", markersize=3, color="tab:green", label="judged periods")
    top.axhline(lock_point_deg, color="black", linewidth=0.8, linestyle="--", label=f"lock point {lock_point_deg:.2f}°")
    top.fill_between(span, lock_point_deg - WINDOW_DEG, lock_point_deg + WINDOW_DEG, color="tab:green", alpha=0.2,
                     label=f"±{WINDOW_DEG:g}° window")
    if step_ns is not None:
        top.axvline(step_ns, color="tab:orange", linewidth=0.8, label="10° reference step")
    top.set_ylabel("tank phase at the\nsampling edge (deg)")
    top.grid(True, alpha=0.3)
    top.legend(fontsize=7, loc="best")

    # tune voltage
    bottom.plot(time, data["vtune_v"], "o-", markersize=3, color="tab:red")
    bottom.axvspan(*span, color="tab:green", alpha=0.1)
    bottom.set_ylabel("vtune (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, alpha=0.3)

    figure.suptitle("Closed loop on transistors (schematic)\n" + run, fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock plot from lock_trace.csv")
    parser.add_argument("trace")
    parser.add_argument("picture")
    parser.add_argument("--lock-point", type=float, required=True, help="lock_point_deg as the loop bench printed it")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--figures", default="", help="the run's figures, as printed")
    parser.add_argument("--step-ns", type=float, help="step_time_ns as the loop bench printed it")
    arguments = parser.parse_args(argv)
    try:
        data = read(arguments.trace)
    except (OSError, TraceError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    run = f"commit {arguments.commit}, corner {arguments.corner}"
    if arguments.figures:
        run += f"\n{arguments.figures}"
    if arguments.step_ns is not None and not data["time_ns"][0] < arguments.step_ns < data["time_ns"][-1]:
        print(f"plot_lock: the step at {arguments.step_ns} ns lies outside the trace", file=sys.stderr)
        return 1
    plot(data, arguments.lock_point, arguments.picture, run, arguments.step_ns)
    return 0


if __name__ == "__main__":
    sys.exit(main())
