"""The subsampling loop: linear open-loop gain for bandwidth and margin, and its time-domain run."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from . import detector, filter as loop_filter

GRID = np.logspace(3, 9, 6001)


class LoopError(Exception):
    pass


# linear loop

def filter_impedance(params, f):
    """vtune per unit current of R in series with C1, all across C2."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    series = params.r + 1 / (s * params.c1)
    return series / (1 + s * params.c2 * series)


def open_loop_gain(params, f):
    """G(f) = Kpd Z(f) 2 pi Kvco / s, delayed by half a reference period from sampling to the window's centre."""
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    delay = np.exp(-s * params.period / 2)
    return params.kpd * filter_impedance(params, f) * 2 * np.pi * params.kvco / s * delay


def _falling_crossing(function, level, grid):
    """Lowest frequency of grid where function falls through level, refined on a log scale."""
    values = np.array([function(f) for f in grid])
    below = values < level
    index = np.nonzero(~below[:-1] & below[1:])[0]
    if len(index) == 0:
        raise LoopError(f"no fall through {level:g} between {grid[0]:g} and {grid[-1]:g} Hz")
    low, high = grid[index[0]], grid[index[0] + 1]
    return brentq(lambda x: function(np.exp(x)) - level, np.log(low), np.log(high), xtol=1e-10)


def unity_gain_frequency(params):
    return float(np.exp(_falling_crossing(lambda f: abs(open_loop_gain(params, f)), 1.0, GRID)))


def phase_margin(params):
    """180 degrees plus the open-loop phase at the unity-gain frequency, unwrapped from low frequency.

    Two integrators put the phase at -180 degrees far below the zero, where np.angle may give
    either +180 or -180, so the unwrapped phase is anchored there.
    """
    crossing = unity_gain_frequency(params)
    grid = np.append(GRID[GRID < crossing], crossing)
    phase = np.degrees(np.unwrap(np.angle(open_loop_gain(params, grid))))
    phase -= 360.0 * np.round((phase[0] + 180.0) / 360.0)
    return float(180.0 + phase[-1])


def closed_loop_gain(params, f):
    gain = open_loop_gain(params, f)
    return gain / (1 + gain)


def closed_loop_bandwidth(params):
    """Frequency at which the closed loop first falls 3 dB below its gain of one in band."""
    level = 1 / np.sqrt(2)
    return float(np.exp(_falling_crossing(lambda f: abs(closed_loop_gain(params, f)), level, GRID)))


# time-domain loop

@dataclass(frozen=True)
class Start:
    phase: float   # degrees of tank phase from the lock point at the first sampling edge
    vtune: float   # V
    c1: float      # V


@dataclass
class Trace:
    phase: np.ndarray       # degrees at each sampling edge, unwrapped
    vtune: np.ndarray       # V at each sampling edge
    c1: np.ndarray
    pump_pulses: np.ndarray  # 1 where the helper pump fired in the period that begins at the edge
    timing_error: np.ndarray  # s, fdiv less the reference edge


def trace(params, start, periods, wide=True, helper=True):
    """Run the loop for whole reference periods from a start state; one entry per sampling edge."""
    if periods < 1:
        raise LoopError("at least one period")
    state = np.array([start.vtune - params.vtune_lock, start.c1 - params.vtune_lock, np.radians(start.phase)])
    phases, vtunes, c1s, pulses, errors = [], [], [], [], []
    for _ in range(periods):
        phase = state[2]
        segments = detector.period_segments(params, phase, wide=wide, helper=helper)
        phases.append(np.degrees(phase))
        vtunes.append(state[0] + params.vtune_lock)
        c1s.append(state[1] + params.vtune_lock)
        pulses.append(int(helper and detector.pump_pulse(params, phase, wide)[1] > 0))
        errors.append(detector.timing_error(params, phase))
        state = loop_filter.advance(params, state, segments)
        if not np.all(np.isfinite(state)):
            raise LoopError("the loop state left finite values")
    return Trace(*(np.array(values) for values in (phases, vtunes, c1s, pulses, errors)))


def simulate(params, start, periods):
    """Tank phase in degrees at each of periods sampling edges, the first being the start."""
    return trace(params, start, periods).phase
