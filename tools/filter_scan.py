#!/usr/bin/env python3
"""Loop filter scan: each corner's loop rebuilt from a model bench run's printed figures, with R, C1 and C2 scaled.

D and A can be set to one value at every corner, to see what a detector gain that holds over the
corners would leave.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import loop, spread  # noqa: E402
from model.detector import response_from_shares  # noqa: E402
from model.parameters import GmCurve, Parameters  # noqa: E402

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.M)
SHARES = re.compile(r"^model: detector step .* shares ([-0-9., ]+)$", re.M)
NEEDED = ("kvco_mhz_per_v", "held_swing_v", "gm_us", "d_ratio", "r_kohm", "c1_pf", "c2_pf", "window_start_ps",
          "kvco_spread_low", "kvco_spread_high", "amplitude_spread_pct", "d_spread_low_pct", "d_spread_high_pct",
          "gm_r_spread_pct", "bw_mhz", "pm_deg", "bw_stack_min_mhz", "bw_stack_max_mhz")

# The rebuilt loop must give the run's own printed figures back before any filter is scaled
AGREEMENT = 2e-3


class ScanError(Exception):
    pass


def read_run(path):
    """(figures, shares) of one model bench command log; the last detector step's shares count."""
    text = Path(path).read_text(errors="replace")
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise ScanError(f"{path}: no {', '.join(missing)}")
    steps = SHARES.findall(text)
    if not steps:
        raise ScanError(f"{path}: no detector step shares")
    return figures, [float(value) for value in steps[-1].split(",")]


def parameters(figures, shares, r_scale=1.0, c1_scale=1.0, c2_scale=1.0, d_ratio=None, held_swing=None):
    """The small-signal loop of a run. The Gm curve is a straight line at the step's Gm, because only
    the bandwidth, margin and stack are read, and the pump and zones play no part in them."""
    gm = figures["gm_us"] * 1e-6
    held = np.linspace(-0.3, 0.3, 7)
    amplitude = figures["amplitude_spread_pct"] / 100
    gm_r = figures["gm_r_spread_pct"] / 100
    return Parameters(
        kvco=figures["kvco_mhz_per_v"] * 1e6, amplitude=held_swing or figures["held_swing_v"],
        gm_curve=GmCurve(tuple(held), tuple(-gm * held)), d_ratio=d_ratio or figures["d_ratio"],
        r=figures["r_kohm"] * 1e3 * r_scale, c1=figures["c1_pf"] * 1e-12 * c1_scale,
        c2=figures["c2_pf"] * 1e-12 * c2_scale,
        pump_up=80e-6, pump_down=80e-6, dz_narrow_lead=1e-10, dz_narrow_lag=1e-10, dz_wide_lead=5e-10,
        dz_wide_lag=5e-10, response=response_from_shares(shares), window_start=figures["window_start_ps"] * 1e-12,
        spread={"kvco": (figures["kvco_spread_low"], figures["kvco_spread_high"]),
                "amplitude": (1 - amplitude, 1 + amplitude),
                "d_ratio": (1 + figures["d_spread_low_pct"] / 100, 1 + figures["d_spread_high_pct"] / 100),
                "gm": (1 - gm_r, 1 + gm_r)})


def loop_figures(params):
    """(bandwidth MHz, margin deg, stack low MHz, stack high MHz)."""
    low, high = spread.bandwidth_extremes(params)
    return loop.unity_gain_frequency(params) / 1e6, loop.phase_margin(params), low / 1e6, high / 1e6


def window_figures(params):
    """(low, high) bandwidth in MHz with Kvco at each end of its spread over the lock window."""
    bandwidths = [loop.unity_gain_frequency(params.scaled(kvco=factor)) / 1e6 for factor in params.spread["kvco"]]
    return min(bandwidths), max(bandwidths)


WINDOW = ("bw_window_min_mhz", "bw_window_max_mhz")


def check_rebuilt(figures, shares, name):
    params = parameters(figures, shares)
    rebuilt = loop_figures(params)
    printed = (figures["bw_mhz"], figures["pm_deg"], figures["bw_stack_min_mhz"], figures["bw_stack_max_mhz"])
    labels = ("bandwidth", "margin", "stack low", "stack high")

    # runs from before the window rows have no window figures to compare
    if all(key in figures for key in WINDOW):
        rebuilt += window_figures(params)
        printed += tuple(figures[key] for key in WINDOW)
        labels += ("window low", "window high")
    for label, mine, theirs in zip(labels, rebuilt, printed):
        if abs(mine - theirs) > AGREEMENT * abs(theirs):
            raise ScanError(f"{name}: the rebuilt {label} {mine:.4f} differs from the printed {theirs:.4f}")


def scan(runs, r_scales, c1_scales, c2_scales, d_ratio=None, held_swing=None):
    """Lines of a markdown table, a filter a row, the corners' bandwidth and margin in each."""
    loaded = {name: read_run(path) for name, path in runs.items()}
    for name, (figures, shares) in loaded.items():
        check_rebuilt(figures, shares, name)
    lines = ["| R, C1, C2 (scale) | " + " | ".join(loaded) + " |", "|---|" + "---|" * len(loaded)]
    for r_scale in r_scales:
        for c1_scale in c1_scales:
            for c2_scale in c2_scales:
                cells = []
                for figures, shares in loaded.values():
                    params = parameters(figures, shares, r_scale, c1_scale, c2_scale, d_ratio, held_swing)
                    bandwidth, margin, low, high = loop_figures(params)
                    window = "window {:.2f} to {:.2f} MHz, ".format(*window_figures(params))
                    cells.append(f"{bandwidth:.2f} MHz, {margin:.1f}°, {window}stack {low:.2f} to {high:.2f} MHz")
                lines.append(f"| {r_scale:g}, {c1_scale:g}, {c2_scale:g} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop filter scan from model bench runs")
    parser.add_argument("runs", nargs="+", help="CORNER=path of a model bench command.log")
    parser.add_argument("--r", default="1", help="scales of R, with commas")
    parser.add_argument("--c1", default="1", help="scales of C1, with commas")
    parser.add_argument("--c2", default="1", help="scales of C2, with commas")
    parser.add_argument("--d", type=float, help="D at every corner in place of each run's")
    parser.add_argument("--held-swing", type=float, help="A in V/rad at every corner in place of each run's")
    arguments = parser.parse_args(argv)
    try:
        runs = dict(run.split("=", 1) for run in arguments.runs)
        scales = [[float(value) for value in text.split(",")] for text in (arguments.r, arguments.c1, arguments.c2)]
        sys.stdout.write(scan(runs, *scales, d_ratio=arguments.d, held_swing=arguments.held_swing))
    except (OSError, ValueError, ScanError) as error:
        print(f"filter_scan: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
