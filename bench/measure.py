"""Time-domain measurements on simulated waveforms."""

import numpy as np


class MeasureError(Exception):
    pass


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("time and values differ in shape")
    if len(time) < 2:
        raise MeasureError("fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("non-finite samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not sorted")
    return time, values


def _window(time, values, start, stop):
    if not start < stop:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the run {time[0]:g} to {time[-1]:g}")
    return time, values


def crossings(time, values, level, edge="rise"):
    """Times at which values cross level in the given direction, by linear interpolation."""
    time, values = _checked(time, values)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    above = values >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = values[index], values[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, values, level, start, stop):
    """Mean frequency from the first to the last rising crossing inside the window."""
    time, values = _window(*_checked(time, values), start, stop)
    edges = crossings(time, values, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising crossings in the window, at least 3 needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty(time, values, level, start, stop):
    """Share of time above level over the whole periods between rising crossings in the window."""
    time, values = _window(*_checked(time, values), start, stop)
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 2:
        raise MeasureError("less than one whole period in the window")
    high = 0.0
    for first, last in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < last)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling crossings within one period")
        high += inside[0] - first
    return high / (rises[-1] - rises[0])


def pulses(time, values, level):
    """(start, width) of every whole high pulse above level."""
    time, values = _checked(time, values)
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            found.append((float(rise), float(later[0] - rise)))
    return found


def average(time, values, start, stop):
    """Time average over the window by the trapezoid rule, with the ends interpolated."""
    time, values = _window(*_checked(time, values), start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)) / (stop - start))


def sine_fit(phases, values):
    """Least-squares (sine, cosine, offset) of values = sine sin(phase) + cosine cos(phase) + offset, phase in degrees."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1 or len(phases) < 3:
        raise MeasureError("a sine fit needs at least three points of equal count")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise MeasureError("non-finite points in the sine fit")
    radians = np.radians(phases)
    basis = np.column_stack([np.sin(radians), np.cos(radians), np.ones_like(radians)])
    if np.linalg.matrix_rank(basis) < 3:
        raise MeasureError("the phases do not fix a sine")
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(sine), float(cosine), float(offset)
