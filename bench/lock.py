"""Lock measurements: tank phase at the sampling edges, cycle counts, pump pulses, rail power."""

import numpy as np

from .measure import MeasureError, crossings, average


def tank_phase(tank_rises, edges):
    """Phase of the tank, in degrees, at each edge: 0 at a rising zero crossing, wrapped into (-180, 180]."""
    tank_rises = np.asarray(tank_rises, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if len(tank_rises) < 2 or len(edges) == 0:
        raise MeasureError("too few tank crossings or edges for a phase")
    if np.any(np.diff(tank_rises) <= 0):
        raise MeasureError("tank crossings are not increasing")
    index = np.searchsorted(tank_rises, edges, side="right") - 1
    if np.any(index < 0) or np.any(index >= len(tank_rises) - 1):
        raise MeasureError("an edge lies outside the tank crossings")
    period = tank_rises[index + 1] - tank_rises[index]
    phase = 360.0 * (edges - tank_rises[index]) / period
    return np.where(phase > 180.0, phase - 360.0, phase)


def wander(phases):
    """Peak-to-peak spread of phases in degrees, taken about their circular mean."""
    phases = np.asarray(phases, dtype=float)
    if len(phases) < 2 or not np.all(np.isfinite(phases)):
        raise MeasureError("too few or non-finite phases")
    centre = np.degrees(np.angle(np.mean(np.exp(1j * np.radians(phases)))))
    offset = (phases - centre + 180.0) % 360.0 - 180.0
    return float(offset.max() - offset.min())


def cycles(tank_rises, start, stop):
    """Tank cycles in [start, stop): the count of rising zero crossings in that window."""
    tank_rises = np.asarray(tank_rises, dtype=float)
    if not start < stop:
        raise MeasureError("empty window")
    if len(tank_rises) == 0 or tank_rises[0] > start or tank_rises[-1] < stop:
        raise MeasureError("the tank crossings do not cover the window")
    return int(np.count_nonzero((tank_rises >= start) & (tank_rises < stop)))


def count_offset(phases, period):
    """Time after each sampling edge that lies halfway between tank crossings, for a cycle-count window.

    The crossings sit phase/360 of a period before the edges, so a window that starts and ends
    half a period away from them never has a crossing at either end.
    """
    phases = np.asarray(phases, dtype=float)
    if len(phases) == 0 or not np.all(np.isfinite(phases)) or not period > 0:
        raise MeasureError("no phases or no period for the count window")
    centre = np.degrees(np.angle(np.mean(np.exp(1j * np.radians(phases)))))
    return float(((0.5 - centre / 360.0) % 1.0) * period)


def pulse_count(time, values, level, start, stop):
    """High pulses that begin inside [start, stop), including one already high at start."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    rises = crossings(time, values, level, "rise")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("window outside the run")
    high_at_start = np.interp(start, time, values) >= level
    return int(np.count_nonzero((rises >= start) & (rises < stop))) + int(high_at_start)


def rail_power(time, currents, volts, start, stop):
    """Average power drawn from several rails; each current is a source's branch current (negative when it delivers)."""
    if len(currents) != len(volts) or not currents:
        raise MeasureError("one voltage for each rail current")
    return sum(-volt * average(time, current, start, stop) for current, volt in zip(currents, volts))
