"""Sampler, Gm with pulser, and the helper's dead-zone PFD with its pump, one reference period at a time."""

import numpy as np


def held_voltage(params, phase):
    """Held differential voltage for a tank phase in radians from the lock point."""
    return params.amplitude * np.sin(phase)


def gm_current(params, phase):
    """Current into vtune while the pulser window is open."""
    return float(params.gm_curve(held_voltage(params, phase)))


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


def period_segments(params, phase, wide=True, helper=True):
    """Piecewise-constant filter current over one period from its sampling edge: [(duration, current)]."""
    window = params.d_ratio * params.period
    gm = gm_current(params, phase)
    pump, width = pump_pulse(params, phase, wide) if helper else (0.0, 0.0)

    edges = sorted({0.0, window, width, params.period})
    segments = []
    for start, stop in zip(edges[:-1], edges[1:]):
        current = (gm if start < window else 0.0) + (pump if start < width else 0.0)
        segments.append((stop - start, current))
    return segments
