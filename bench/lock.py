"""Lock measurements and the closed-loop restart: phases, counts, pulses, power, tuning fit, snapshots."""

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


def wrap(degrees):
    """Angles folded into [-180, 180)."""
    return (np.asarray(degrees, dtype=float) + 180.0) % 360.0 - 180.0


def circular_mean(phases):
    """Mean direction of phases in degrees, so that a lock near +-180 degrees averages correctly."""
    phases = np.asarray(phases, dtype=float)
    if len(phases) == 0 or not np.all(np.isfinite(phases)):
        raise MeasureError("no phases or non-finite phases")
    resultant = np.mean(np.exp(1j * np.radians(phases)))
    if abs(resultant) < 1e-9:
        raise MeasureError("phases spread evenly round the circle have no mean")
    return float(np.degrees(np.angle(resultant)))


def wander(phases):
    """Peak-to-peak spread of phases in degrees, taken about their circular mean."""
    phases = np.asarray(phases, dtype=float)
    if len(phases) < 2:
        raise MeasureError("too few phases")
    offset = wrap(phases - circular_mean(phases))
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
    if not period > 0:
        raise MeasureError("no period for the count window")
    return float(((0.5 - circular_mean(phases) / 360.0) % 1.0) * period)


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


# tuning fit

def cycle_index(tank_rises, times):
    """Tank cycles from the first rising crossing to each time, with the fraction of the cycle under way."""
    tank_rises = np.asarray(tank_rises, dtype=float)
    times = np.asarray(times, dtype=float)
    index = np.searchsorted(tank_rises, times, side="right") - 1
    if len(tank_rises) < 2 or np.any(index < 0) or np.any(index >= len(tank_rises) - 1):
        raise MeasureError("a time lies outside the tank crossings")
    return index + (times - tank_rises[index]) / (tank_rises[index + 1] - tank_rises[index])


def period_frequencies(tank_rises, edges):
    """Tank frequency over each reference period: the cycles between two sampling edges over their spacing."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("too few or unordered sampling edges")
    return np.diff(cycle_index(tank_rises, edges)) / np.diff(edges)


class OffsetFit:
    """Vtune for a target frequency from periods at a known tuning slope, with the spread of its own points."""

    def __init__(self, vtune, frequency, slope):
        vtune = np.asarray(vtune, dtype=float)
        frequency = np.asarray(frequency, dtype=float)
        if vtune.shape != frequency.shape or len(vtune) < 3:
            raise MeasureError("the tuning fit needs at least three periods")
        if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(frequency))):
            raise MeasureError("non-finite points in the tuning fit")
        if not slope > 0:
            raise MeasureError(f"the tuning slope {slope / 1e6:.1f} MHz/V is not positive")
        self.slope = float(slope)
        self.centre = float(vtune.mean())
        self.offset = float(frequency.mean())
        residual = frequency - self.at(vtune)
        self.sigma = float(np.sqrt(np.sum(residual ** 2) / (len(vtune) - 1)))
        self.count = len(vtune)

    def at(self, vtune):
        """Frequency at vtune on the line through the points' mean."""
        return self.offset + self.slope * (np.asarray(vtune, dtype=float) - self.centre)

    def vtune_for(self, frequency):
        return float(self.centre + (frequency - self.offset) / self.slope)

    def error(self, vtune, target):
        """Frequency error left at vtune: the line's error there, widened by the standard error of its mean."""
        return float(abs(self.at(vtune) - target) + self.sigma / np.sqrt(self.count))


# restart

def snapshot(time, vectors, at):
    """Every vector's value at one time, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"snapshot at {at:g} s lies outside the run")
    return {name: float(np.interp(at, time, values)) for name, values in vectors.items()}


def initial_conditions(values):
    """.ic lines, one node each, from {node: volts}."""
    return "".join(f".ic v({node})={volts:.7g}\n" for node, volts in values.items())


def delay_drift(reference, edges):
    """Peak-to-peak of the delay from each reference crossing to the next sampling edge."""
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    index = np.searchsorted(reference, edges, side="right") - 1
    if len(edges) < 2 or np.any(index < 0):
        raise MeasureError("a sampling edge has no reference crossing before it")
    delay = edges - reference[index]
    return float(delay.max() - delay.min())


def spread(phases):
    """Peak-to-peak of phases in degrees, unwrapped in their order."""
    phases = np.asarray(phases, dtype=float)
    if len(phases) < 2 or not np.all(np.isfinite(phases)):
        raise MeasureError("a spread needs at least two finite phases")
    return float(np.ptp(np.degrees(np.unwrap(np.radians(phases)))))
