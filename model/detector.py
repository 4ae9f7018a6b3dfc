"""Sampler, Gm with pulser, and the helper's dead-zone PFD with its pump, one reference period at a time."""

import numpy as np


def held_voltage(params, phase):
    """Held differential voltage for a tank phase in radians from the lock point."""
    return params.amplitude * np.sin(phase)


def gm_current(params, phase, held=None):
    """Current into vtune while the pulser window is open, from the held voltage (by default the phase's own)."""
    if held is None:
        held = held_voltage(params, phase)
    return float(params.gm_curve(held))


def response_from_shares(shares, tail=3):
    """Impulse response per period from the shares of a step reached in each period after it.

    The last tail shares average to one by their definition, so they are taken as the final value
    and the response sums to one exactly.
    """
    shares = np.asarray(shares, dtype=float)
    if shares.ndim != 1 or len(shares) <= tail or not np.all(np.isfinite(shares)):
        raise ValueError(f"a response needs more than {tail} finite shares")
    settled = np.append(shares[:len(shares) - tail], 1.0)
    return tuple(float(value) for value in np.diff(settled, prepend=0.0))


def timing_error(params, phase):
    """fdiv edge time less the reference edge, positive when fdiv is late (tank phase lagging)."""
    return -phase / (2 * np.pi * params.f_out)


def pump_pulse(params, phase, wide):
    """(current, width) of the helper pump in one period; width 0 inside the dead zone.

    The pulse is taken as long as the whole timing error. The PFD's latch holds a pulse that
    clears the zone until reset, so this is the longest the pump can drive.
    """
    error = timing_error(params, phase)
    lead = params.dz_wide_lead if wide else params.dz_narrow_lead
    lag = params.dz_wide_lag if wide else params.dz_narrow_lag
    width = min(abs(error), params.period)
    if error > lead:
        return params.pump_up, width
    if -error > lag:
        return -params.pump_down, width
    return 0.0, 0.0


def period_segments(params, phase, wide=True, helper=True, held=None):
    """Piecewise-constant filter current over one period from its sampling edge: [(duration, current)]."""
    opens = params.window_start
    closes = opens + params.d_ratio * params.period
    gm = gm_current(params, phase, held)
    pump, width = pump_pulse(params, phase, wide) if helper else (0.0, 0.0)

    edges = sorted({0.0, opens, closes, width, params.period})
    segments = []
    for start, stop in zip(edges[:-1], edges[1:]):
        current = (gm if opens <= start < closes else 0.0) + (pump if start < width else 0.0)
        segments.append((stop - start, current))
    return segments
