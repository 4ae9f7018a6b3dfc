"""Time constants and lock-in range of the two loops, in the terms the logic's plant takes."""

import numpy as np

from . import loop


def helper_time_constant(params):
    """1 / (zeta wn) of the helper loop: PFD and pump on the reference phase, tank phase over N.

    Its gain is I Kvco (1 + s R C1) / (N (C1 + C2) s^2), so wn^2 = I Kvco / (N C) and
    zeta wn = I Kvco R C1 / (2 N C), with I the mean of the up and down currents.
    """
    current = (params.pump_up + params.pump_down) / 2
    return 2 * params.divide * (params.c1 + params.c2) / (current * params.kvco * params.r * params.c1)


def subsampler_time_constant(params):
    return 1 / (2 * np.pi * loop.unity_gain_frequency(params))


def lock_range(params):
    """Largest frequency error the proportional path holds: the Gm's largest current over the window, through R."""
    held = params.amplitude * np.array([-1.0, 1.0])
    peak = np.max(np.abs(params.gm_curve(held)))
    return float(peak * params.d_ratio * params.r * params.kvco)
