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


def runs(params, periods=PERIODS):
    return [loop.trace(params, start, periods, wide=True, helper=True) for start in cases(params)]


def exits(params, periods=PERIODS):
    """Cases in which the timing error leaves the wide dead zone or the pump fires after the handover."""
    count = 0
    for run in runs(params, periods):
        outside = np.any(run.timing_error > params.dz_wide_lead) or np.any(-run.timing_error > params.dz_wide_lag)
        count += int(outside or run.pump_pulses.any())
    return count


def margin(params, periods=PERIODS):
    """Least distance in seconds from the largest timing error of any case to the wide zone's edge on its side."""
    distances = []
    for run in runs(params, periods):
        distances.append(params.dz_wide_lead - run.timing_error.max())
        distances.append(params.dz_wide_lag + run.timing_error.min())
    return float(min(distances))
