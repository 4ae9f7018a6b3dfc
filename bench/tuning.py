"""Tuning bench: the loaded oscillator at every band and three tune voltages, after a tail trim."""

import numpy as np

from .deck import F_TARGET
from .measure import MeasureError
from .oscillator import (BANDS, SETTLE, SWING_EXPONENT, SWING_TARGET, TAIL_SEARCH_START, WINDOW, band_model, find_band, kick, log,
                         nodeset, simulate, trim_tail)

VTUNE = (0.3, 0.6, 0.9)
SEARCH_SLACK = 8e6


# measurements

def _table(table):
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != len(VTUNE) or table.shape[0] < 2:
        raise MeasureError(f"a band table needs one row per band and {len(VTUNE)} columns")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasureError("the band table holds a missing or non-positive frequency")
    return table


def band_steps(table):
    """Step from each band to the next code at 0.6 V, positive when the next code is lower in frequency."""
    table = _table(table)
    return table[:-1, 1] - table[1:, 1]


def overlap_min_pct(table):
    """Least overlap of a band with the next code's band, as a share of the step between them.

    A pair whose next code is not lower in frequency counts as -100 %, because band search
    cannot step through it.
    """
    table = _table(table)
    steps = band_steps(table)
    overlaps = []
    for band, step in enumerate(steps):
        if step <= 0:
            overlaps.append(-100.0)
            continue
        higher, lower = table[band], table[band + 1]
        overlaps.append(100.0 * (lower.max() - higher.min()) / step)
    return float(min(overlaps))


def search_tolerance(table):
    """Distance from the target at which band search may still accept a band."""
    return float(band_steps(table).max() / 2 + SEARCH_SLACK)


def reach_margin(table, target=F_TARGET):
    """Least reach from 0.6 V, either way, over the bands search may accept, less the tolerance."""
    table = _table(table)
    tolerance = search_tolerance(table)
    near = np.abs(table[:, 1] - target) <= tolerance
    if not np.any(near):
        raise MeasureError(f"no band lies within {tolerance / 1e6:.1f} MHz of {target / 1e9:g} GHz")
    reach = np.minimum(table[near, 2] - table[near, 1], table[near, 1] - table[near, 0])
    return float(reach.min() - tolerance)


def nearest_band(table, target=F_TARGET):
    table = _table(table)
    return int(np.argmin(np.abs(table[:, 1] - target)))


def kvco(table, target=F_TARGET):
    """Tuning slope in Hz/V of the band nearest the target, between 0.6 V and the neighbour toward the target."""
    table = _table(table)
    row = table[nearest_band(table, target)]
    if target >= row[1]:
        return float((row[2] - row[1]) / (VTUNE[2] - VTUNE[1]))
    return float((row[1] - row[0]) / (VTUNE[1] - VTUNE[0]))


def run(session):
    guess = nodeset(session)
    measured = {}
    band = find_band(session, measured, guess)
    estimate = band_model(measured)
    log(f"band {band} is nearest {F_TARGET / 1e9:g} GHz at tail {TAIL_SEARCH_START}")

    tail, swings = trim_tail(session, band, measured[band], guess)
    log(f"tail trimmed to code {tail}")

    reference = swings.get(tail, SWING_TARGET)
    points = []
    for each in range(BANDS):
        amplitude = reference * (estimate[each] / estimate[band]) ** SWING_EXPONENT
        points += [(each, tail, vtune, kick(amplitude, estimate[each])) for vtune in VTUNE]
    results = simulate(session, "sweep", points, SETTLE, WINDOW, guess)

    table = np.array([frequency for frequency, _ in results]).reshape(BANDS, len(VTUNE))
    swing_table = np.array([amplitude for _, amplitude in results]).reshape(BANDS, len(VTUNE))
    for each in range(BANDS):
        log(f"band {each}: " + ", ".join(f"{f / 1e9:.4f} GHz at {v} V" for f, v in zip(table[each], VTUNE))
            + f", swing {swing_table[each, 1]:.3f} V")
    if nearest_band(table) != band:
        log(f"the sweep puts band {nearest_band(table)} nearest the target, the search chose band {band}")

    steps = band_steps(table)
    return {
        "fmin_ghz": float(table[:, 0].min() / 1e9),
        "fmax_ghz": float(table[:, 2].max() / 1e9),
        "overlap_min_pct": overlap_min_pct(table),
        "reach_margin_mhz": reach_margin(table) / 1e6,
        "kvco_mhz_per_v": kvco(table) / 1e6,
        "band_step_max_mhz": float(steps.max() / 1e6),
        "tail_code": float(tail),
        "swing_vpk": float(swing_table[band, 1]),
        "cpu_min": session.cpu_minutes(),
    }
