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


# lock point from an open-loop sample

FREEZE_SHARE = 0.1
FREEZE_RESOLUTION = 0.25e-12
PEAK_SPAN = 90.0
SHARP_SHARE = 0.05


def sampled_lock_point(time, held, tank_rises, edge, track=(0.8e-9, 0.05e-9), hold=(0.3e-9, 1.5e-9), zero=0.0):
    """Tank phase at the sampling edge at which the held voltage would sit at zero, from one open-loop sample.

    While the sampler tracks, held follows the attenuated tank, and a sine in the tank's own phase
    is fitted to it over track (times before the edge). The sample's phase is where that sine
    passes the held level, and of its two passes the one nearer the moment at which held stops
    following the sine is taken. The lock point lies where the same sine rises through zero, moved
    back by the sampler's delay from the edge.

    The switch opens over tens of picoseconds, so near the sine's peak the held level falls short
    of it and the two passes lie either side of the peak. When they lie within PEAK_SPAN of each
    other, the freeze is taken if the held level is the sine's value there (a sharp switch), and
    the peak itself otherwise.
    """
    time = np.asarray(time, dtype=float)
    held = np.asarray(held, dtype=float)
    window = (time >= edge - track[0]) & (time <= edge - track[1])
    if np.count_nonzero(window) < 20:
        raise MeasureError("too few points of the tracking sampler before the edge")
    angle = 2 * np.pi * cycle_index(tank_rises, time[window])
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, held[window], rcond=None)
    amplitude = float(np.hypot(sine, cosine))
    shift = float(np.arctan2(cosine, sine))
    residual = held[window] - basis @ np.array([sine, cosine, offset])
    if not amplitude > 0 or np.sqrt(np.mean(residual ** 2)) > 0.2 * amplitude:
        raise MeasureError("the tracking sampler does not follow a sine at the tank's frequency")

    def fitted(moments):
        return amplitude * np.sin(2 * np.pi * cycle_index(tank_rises, moments) + shift) + offset

    # the freeze: held as the sine up to it and constant after it, fitted up to a little past
    # the first clear departure
    after = (time >= edge - track[1]) & (time <= edge + hold[0])
    away = np.nonzero(np.abs(held[after] - fitted(time[after])) > FREEZE_SHARE * amplitude)[0]
    if len(away) == 0:
        raise MeasureError("the sampler never leaves the tank after the edge")
    departure = float(time[after][away[0]])
    period = float(np.median(np.diff(tank_rises)))
    near = (time >= departure - 0.75 * period) & (time <= departure + 0.1 * period)
    moments, values = time[near], held[near]
    trials = np.arange(departure - 0.75 * period, departure, FREEZE_RESOLUTION)
    costs = [np.sum((values - fitted(np.minimum(moments, trial))) ** 2) for trial in trials]
    freeze = float(trials[int(np.argmin(costs))])
    freeze_cycle = float(cycle_index(tank_rises, np.array([freeze]))[0])

    # the sample's phase on the sine, in cycles from the first tank crossing
    level = average(time, held, edge + hold[0], edge + hold[1])
    ratio = float(np.clip((level - offset) / amplitude, -1, 1))
    passes = np.array([np.arcsin(ratio), np.pi - np.arcsin(ratio)])
    sharp = abs(level - float(fitted(np.array([freeze]))[0])) < SHARP_SHARE * amplitude
    if abs(wrap(np.degrees(passes[1] - passes[0]))) < PEAK_SPAN:
        passes = np.array([2 * np.pi * freeze_cycle + shift if sharp else np.pi / 2 if ratio > 0 else -np.pi / 2])
    cycles = (passes - shift) / (2 * np.pi)
    cycles += np.round(freeze_cycle - cycles)
    sample = float(cycles[np.argmin(np.abs(cycles - freeze_cycle))])
    delay = 360.0 * (sample - float(cycle_index(tank_rises, np.array([edge]))[0]))

    # the sine rises through the pair's zero at this sample phase
    rising = np.arcsin(np.clip((zero - offset) / amplitude, -1, 1)) - shift
    return float(wrap(np.degrees(rising) - delay)), {"delay_deg": delay, "held_swing_v": amplitude,
                                                     "held_level_v": float(level),
                                                     "freeze_delay_deg": 360.0 * (freeze_cycle - float(
                                                         cycle_index(tank_rises, np.array([edge]))[0]))}
