"""Tuning bench: the loaded oscillator at both ends of the tune window on every band, after a tail trim."""

import re

import numpy as np

from . import sim
from .deck import F_TARGET
from .measure import MeasureError, crossings
from .oscillator import (BANDS, SETTLE, STEP, STRAIGHT_TO_GMIN, SWING_EXPONENT, SWING_TARGET, TAIL_SEARCH_START,
                         WINDOW, band_model, circuit, collector_emitter_peak, find_band, hbt_terminals, kick, log, nodeset,
                         run_points, simulated_ns, swing, tail_current, transients, trim_tail)

VTUNE = (0.3, 0.6, 0.9)
SEARCH_SLACK = 8e6

# Every band is swept at both ends of the tune window, which is all that the tank edges and band
# overlap need. Only the bands that band search may accept are run at 0.6 V as well, for the reach.
EDGES = (VTUNE[0], VTUNE[2])

# A sweep point is read from the first three rising tank crossings after the settle, and its run
# stops 3.3 cycles of the band model's frequency after the settle. In the run of 6e9499e the third
# crossing came at most 3.02 such cycles after the settle, and the points moved by at most 0.6,
# 0.34 and 1.3 MHz at tt, slow and fast against their mean over the earlier 0.6 ns window, whose
# own periods spread by up to 1.6, 1.4 and 4.2 MHz.
SWEEP_CROSSINGS = 3
SWEEP_CYCLES = 3.3

# The highest swing is on band 0 at the top of the tune window. The tank needs several of its
# envelope time constants (2 Q / w, about 0.4 ns) to settle from the kick.
STRESS_VTUNE = 0.9
STRESS_SETTLE = 3e-9
STRESS_WINDOW = 1e-9
STRESS_SWING_LIMIT = 1.8

# the logic's tail clamp, read from the RTL that is delivered
RTL_TOP = sim.ROOT / "rtl" / "sspll_ctrl.sv"
TAIL_MAX_PARAMETER = re.compile(r"\bparameter\s+int\s+TAIL_MAX\s*=\s*(\d+)\s*[,)]")
TAIL_CODES = 32

# Away from 0.6 V the operating point of every point falls into dynamic gmin stepping, because
# the nodesets of the sspd nodes that follow vtune are wrong there. A gmin factor of 100, in place
# of the default 10, reaches the same point in about half the iterations.
GMIN_STEPPING = ".options gminfactor=100\n"

# At slow every operating point of this deck falls into gmin stepping, even from nodesets of its own
# converged solution, and the first Newton attempt spends its 100 iterations for nothing. Where the
# first band search run shows that, the later runs go to gmin stepping at once (STRAIGHT_TO_GMIN).
# They reach the same solution, in 550 iterations in place of 650.
GMIN_NOTE = "starting dynamic gmin stepping"


def newton_fails(session, name="band_search0"):
    """Whether the named run's operating point, started from the nodesets, fell into gmin stepping."""
    try:
        text = (session.folder / f"{name}.log").read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {name}.log: {error}") from None
    return GMIN_NOTE in text.lower()


# measurements

def sweep_frequency(time, difference, start, count=SWEEP_CROSSINGS):
    """Mean frequency over the first count rising zero crossings after start."""
    edges = crossings(time, difference, 0.0, "rise")
    edges = edges[edges >= start][:count]
    if len(edges) < count:
        raise MeasureError(f"{len(edges)} rising tank crossings after {start:g} s, {count} needed")
    return float((count - 1) / (edges[-1] - edges[0]))


def sweep_stop(frequency, settle=SETTLE, cycles=SWEEP_CYCLES, step=STEP):
    """End of a sweep point's run, on the step grid, cycles of the expected frequency after the settle."""
    if not frequency > 0:
        raise MeasureError(f"no sweep stop for an expected frequency of {frequency:g} Hz")
    return float(np.ceil(round((settle + cycles / frequency) / step, 6)) * step)


def sweep(session, points, expected, guess, name="sweep"):
    """(frequency, swing) of each sweep point, each run to its own stop.

    A point that runs slower than the band model expects can lack its third crossing. Such points
    are run once more, together, over the whole settle and window of the band search.
    """
    stops = [sweep_stop(frequency) for frequency in expected]
    runs = list(zip(points, stops, run_points(session, name, points, stops, guess)))
    slow = [index for index, (_, stop, vectors) in enumerate(runs) if not enough_crossings(vectors, SETTLE)]
    if slow:
        log(f"{name}: {len(slow)} points lack {SWEEP_CROSSINGS} crossings before their stop, run again to "
            f"{(SETTLE + WINDOW) * 1e9:g} ns")
        again = run_points(session, f"{name}_again", [points[index] for index in slow], [SETTLE + WINDOW] * len(slow), guess)
        for index, vectors in zip(slow, again):
            runs[index] = (points[index], SETTLE + WINDOW, vectors)
    results = []
    for point, stop, vectors in runs:
        time = vectors["time"]
        difference = vectors["v(tank_p)"] - vectors["v(tank_n)"]
        try:
            results.append((sweep_frequency(time, difference, SETTLE), swing(time, difference, SETTLE, stop)))
        except MeasureError as error:
            raise MeasureError(f"point {point}: {error}") from None
    log(f"{name}: {len(points)} points, {sum(stop for _, stop, _ in runs) * 1e9:.2f} simulated ns")
    return results


def enough_crossings(vectors, start, count=SWEEP_CROSSINGS):
    edges = crossings(vectors["time"], vectors["v(tank_p)"] - vectors["v(tank_n)"], 0.0, "rise")
    return np.count_nonzero(edges >= start) >= count


def _edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 2 or edges.shape[1] != len(EDGES) or edges.shape[0] < 2:
        raise MeasureError(f"a band table needs one row per band and {len(EDGES)} columns")
    if not np.all(np.isfinite(edges)) or np.any(edges <= 0):
        raise MeasureError("the band table holds a missing or non-positive frequency")
    return edges


def band_steps(edges):
    """Step from each band to the next code, the mean of the steps at both ends of the tune window.

    Positive when the next code is lower in frequency.
    """
    edges = _edges(edges)
    return (edges[:-1] - edges[1:]).mean(axis=1)


def overlap_min_pct(edges):
    """Least overlap of a band with the next code's band, as a share of the step between them.

    A pair whose next code is not lower in frequency counts as -100 %, because band search
    cannot step through it.
    """
    edges = _edges(edges)
    overlaps = []
    for band, step in enumerate(band_steps(edges)):
        if step <= 0:
            overlaps.append(-100.0)
            continue
        overlaps.append(100.0 * (edges[band + 1, 1] - edges[band, 0]) / step)
    return float(min(overlaps))


def search_tolerance(edges):
    """Distance from the target at which band search may still accept a band."""
    return float(band_steps(edges).max() / 2 + SEARCH_SLACK)


def reach_candidates(edges, target=F_TARGET):
    """Bands whose tune window comes within the search tolerance of the target.

    A band's 0.6 V point lies inside its window, so every band that band search may accept is
    among these.
    """
    edges = _edges(edges)
    tolerance = search_tolerance(edges)
    distance = np.maximum(edges[:, 0] - target, 0) + np.maximum(target - edges[:, 1], 0)
    return [int(band) for band in np.nonzero(distance <= tolerance)[0]]


def _rows(edges, middle):
    edges = _edges(edges)
    if not middle:
        raise MeasureError("no band has a 0.6 V point")
    rows = {}
    for band, frequency in middle.items():
        if not 0 <= band < len(edges) or not (np.isfinite(frequency) and frequency > 0):
            raise MeasureError(f"band {band} has no valid 0.6 V point")
        rows[band] = np.array([edges[band, 0], frequency, edges[band, 1]])
    return rows


def reach_margin(edges, middle, target=F_TARGET):
    """Least reach from 0.6 V, either way, over the bands search may accept, less the tolerance.

    middle maps a band to its frequency at 0.6 V, and must hold every candidate band.
    """
    tolerance = search_tolerance(edges)
    rows = _rows(edges, middle)
    missing = set(reach_candidates(edges, target)) - set(rows)
    if missing:
        raise MeasureError(f"bands {sorted(missing)} lack their 0.6 V point")
    near = [row for row in rows.values() if abs(row[1] - target) <= tolerance]
    if not near:
        raise MeasureError(f"no band lies within {tolerance / 1e6:.1f} MHz of {target / 1e9:g} GHz")
    return float(min(min(row[2] - row[1], row[1] - row[0]) for row in near) - tolerance)


def nearest_band(middle, target=F_TARGET):
    return int(min(middle, key=lambda band: abs(middle[band] - target)))


def kvco(edges, middle, target=F_TARGET):
    """Tuning slope in Hz/V of the band nearest the target, between 0.6 V and the neighbour toward the target."""
    row = _rows(edges, middle)[nearest_band(middle, target)]
    if target >= row[1]:
        return float((row[2] - row[1]) / (VTUNE[2] - VTUNE[1]))
    return float((row[1] - row[0]) / (VTUNE[1] - VTUNE[0]))


def lock_vtune(row, target=F_TARGET):
    """Tune voltage at which a band's three points, joined by a parabola, reach the target."""
    row = np.asarray(row, dtype=float)
    if row.shape != (len(VTUNE),) or not np.all(np.isfinite(row)):
        raise MeasureError(f"a band needs {len(VTUNE)} finite frequencies")
    curve = np.polyfit(VTUNE, row - target, 2)
    roots = [root.real for root in np.roots(curve) if abs(root.imag) < 1e-12]
    inside = [root for root in roots if VTUNE[0] <= root <= VTUNE[-1]]
    if not inside:
        raise MeasureError(f"the band does not reach {target / 1e9:g} GHz between {VTUNE[0]} and {VTUNE[-1]} V")
    return float(min(inside, key=lambda root: abs(root - VTUNE[1])))


def rtl_tail_max(path=None):
    """Highest tail code that sspll_ctrl allows, from its TAIL_MAX parameter."""
    path = path or RTL_TOP
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the tail clamp from {path.name}: {error}") from None
    found = TAIL_MAX_PARAMETER.findall(text)
    if len(found) != 1:
        raise MeasureError(f"{path.name} holds {len(found)} TAIL_MAX parameters, expected one")
    code = int(found[0])
    if code >= TAIL_CODES:
        raise MeasureError(f"TAIL_MAX = {code} in {path.name} is no tail code")
    return code


def stress(session, tail, amplitude, frequency, guess):
    """Largest collector-emitter voltage of any HBT on band 0 at the given tail code, with the instance."""
    terminals = hbt_terminals(circuit(session), [session.netlist.read_text()] + [
        (sim.ROOT / path).read_text() for path in sim.SUPPORT])
    probes = sorted({node for _, collector, emitter in terminals for node in (collector, emitter)} - {"0", "gnd"})
    point = (0, tail, STRESS_VTUNE, kick(min(amplitude, STRESS_SWING_LIMIT), frequency))
    vectors, = transients(session, "stress", [point], STRESS_SETTLE + STRESS_WINDOW, guess, probes)
    return collector_emitter_peak(vectors, terminals, STRESS_SETTLE, STRESS_SETTLE + STRESS_WINDOW)


def run(session):
    tail_max = rtl_tail_max()
    guess = nodeset(session) + GMIN_STEPPING
    measured = {}
    band = find_band(session, measured, guess)
    estimate = band_model(measured)
    log(f"band {band} is nearest {F_TARGET / 1e9:g} GHz at tail {TAIL_SEARCH_START}")

    if newton_fails(session):
        log("band search fell into gmin stepping from the nodesets, so later runs skip the first Newton attempt")
        guess += STRAIGHT_TO_GMIN
    tail, swings = trim_tail(session, band, measured[band], guess)
    log(f"tail trimmed to code {tail}")

    reference = swings.get(tail, SWING_TARGET)

    def point(each, vtune):
        amplitude = reference * (estimate[each] / estimate[band]) ** SWING_EXPONENT
        return (each, tail, vtune, kick(amplitude, estimate[each]))

    # both ends of every band
    points = [point(each, vtune) for each in range(BANDS) for vtune in EDGES]
    results = sweep(session, points, [estimate[each] for each, *_ in points], guess)
    edges = np.array([frequency for frequency, _ in results]).reshape(BANDS, len(EDGES))
    for each in range(BANDS):
        log(f"band {each}: " + ", ".join(f"{f / 1e9:.4f} GHz at {v} V" for f, v in zip(edges[each], EDGES)))

    # 0.6 V on the bands that band search may accept, and on the band it chose
    chosen = sorted(set(reach_candidates(edges)) | {band})
    points = [point(each, VTUNE[1]) for each in chosen]
    results = sweep(session, points, [estimate[each] for each in chosen], guess, name="middle")
    middle = {each: frequency for each, (frequency, _) in zip(chosen, results)}
    swing_middle = {each: amplitude for each, (_, amplitude) in zip(chosen, results)}
    for each in chosen:
        log(f"band {each}: {middle[each] / 1e9:.4f} GHz at {VTUNE[1]} V, swing {swing_middle[each]:.3f} V")
    if nearest_band(middle) != band:
        log(f"the sweep puts band {nearest_band(middle)} nearest the target, the search chose band {band}")

    try:
        vtune = lock_vtune([edges[band, 0], middle[band], edges[band, 1]])
    except MeasureError as error:
        vtune = None
        log(f"lock_vtune_v left out: band {band}: {error}")

    top = reference * (estimate[0] / estimate[band]) ** SWING_EXPONENT * tail_current(tail_max) / tail_current(tail)
    vce, device = stress(session, tail_max, top, estimate[0], guess)
    log(f"band 0, tail {tail_max}, {STRESS_VTUNE} V: {vce:.3f} V collector to emitter at {device}")

    steps = band_steps(edges)
    try:
        reach = reach_margin(edges, middle) / 1e6
    except MeasureError as error:
        reach = None
        log(f"reach_margin_mhz left out: {error}")
    # a figure with no value in this run is left out, and the log says why
    figures = {
        "fmin_ghz": float(edges[:, 0].min() / 1e9),
        "fmax_ghz": float(edges[:, 1].max() / 1e9),
        "overlap_min_pct": overlap_min_pct(edges),
        "reach_margin_mhz": reach,
        "kvco_mhz_per_v": kvco(edges, middle) / 1e6,
        "lock_vtune_v": vtune,
        "vce_max_v": vce,
        "band_step_max_mhz": float(steps.max() / 1e6),
        "tail_code": float(tail),
        "swing_vpk": float(swing_middle[band]),
        "simulated_ns": simulated_ns(session),
        "cpu_min": session.cpu_minutes(),
    }
    return {name: value for name, value in figures.items() if value is not None}
