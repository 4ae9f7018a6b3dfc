"""Handover from the helper loop to the subsampler, started where the helper may leave it."""

from itertools import product

import numpy as np

from . import loop

FREQUENCY_ERROR = 4e6
PERIODS = 500


def cases(params):
    """Start states at both edges of the narrow dead zone and at either frequency error."""
    starts = []
    for error, offset in product((params.dz_narrow_lead, -params.dz_narrow_lag), (FREQUENCY_ERROR, -FREQUENCY_ERROR)):
        phase = -np.degrees(2 * np.pi * params.f_out * error)
        vtune = params.vtune_lock + offset / params.kvco
        starts.append(loop.Start(phase=phase, vtune=vtune, c1=vtune))
    return starts


def exits(params, periods=PERIODS):
    """Cases in which the timing error leaves the wide dead zone or the pump fires after the handover."""
    count = 0
    for start in cases(params):
        run = loop.trace(params, start, periods, wide=True, helper=True)
        outside = np.any(run.timing_error > params.dz_wide_lead) or np.any(-run.timing_error > params.dz_wide_lag)
        count += int(outside or run.pump_pulses.any())
    return count
