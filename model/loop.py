"""The subsampling loop: linear open-loop gain for bandwidth and margin, and its time-domain run."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from . import detector, filter as loop_filter

LOWEST = 1e3
GRID_POINTS = 6001


class LoopError(Exception):
    pass


# linear loop

def grid(params):
    """Log grid from 1 kHz to just below half the reference rate, where the sampled gain folds."""
    return np.logspace(np.log10(LOWEST), np.log10(0.4999 * params.f_ref), GRID_POINTS)


def filter_impedance(params, f):
    """vtune per unit current of R in series with C1, all across C2."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    series = params.r + 1 / (s * params.c1)
    return series / (1 + s * params.c2 * series)


def pulse_state(params):
    """Filter and phase state at the next sampling edge after one period's Gm window of unit current."""
    width = params.d_ratio * params.period
    _, charged = loop_filter.step(params, width)
    rest, _ = loop_filter.step(params, params.period - params.window_start - width)
    return rest @ charged


def detector_gain(params, z):
    """The detector's own transfer in z: its response per period, normalised to one at DC."""
    response = np.asarray(params.response, dtype=float)
    return sum(value * z ** -index for index, value in enumerate(response))


def open_loop_gain(params, f):
    """Loop gain at the reference rate, exactly: Gm window current per radian, filter and oscillator in z.

    The tank phase at each sampling edge after one period's window is c Phi^(m-1) x1 (m >= 1), so
    the plant is c (z I - Phi)^-1 x1 with Phi the free step over one period. The detector's
    response per period multiplies it.
    """
    f = np.asarray(f, dtype=float)
    z = np.exp(2j * np.pi * f * params.period)
    phi, _ = loop_filter.step(params, params.period)
    x1 = pulse_state(params)
    flat = np.atleast_1d(z)
    matrices = flat[:, None, None] * np.eye(3) - phi
    vectors = np.broadcast_to(x1.astype(complex), (len(flat), 3))[..., None]
    plant = np.linalg.solve(matrices, vectors)[:, 2, 0].reshape(np.shape(z))
    window_gain = params.kpd / params.d_ratio
    return window_gain * plant * detector_gain(params, z)


def _falling_crossing(function, level, grid):
    """Lowest frequency of grid where function falls through level, refined on a log scale."""
    values = np.asarray(function(np.asarray(grid, dtype=float)), dtype=float)
    below = values < level
    index = np.nonzero(~below[:-1] & below[1:])[0]
    if len(index) == 0:
        raise LoopError(f"no fall through {level:g} between {grid[0]:g} and {grid[-1]:g} Hz")
    low, high = grid[index[0]], grid[index[0] + 1]
    return brentq(lambda x: function(np.exp(x)) - level, np.log(low), np.log(high), xtol=1e-10)


def unity_gain_frequency(params):
    return float(np.exp(_falling_crossing(lambda f: abs(open_loop_gain(params, f)), 1.0, grid(params))))


def phase_margin(params):
    """180 degrees plus the open-loop phase at the unity-gain frequency, unwrapped from low frequency.

    Two integrators put the phase at -180 degrees far below the zero, where np.angle may give
    either +180 or -180, so the unwrapped phase is anchored there.
    """
    crossing = unity_gain_frequency(params)
    points = grid(params)
    points = np.append(points[points < crossing], crossing)
    phase = np.degrees(np.unwrap(np.angle(open_loop_gain(params, points))))
    phase -= 360.0 * np.round((phase[0] + 180.0) / 360.0)
    return float(180.0 + phase[-1])


def closed_loop_gain(params, f):
    gain = open_loop_gain(params, f)
    return gain / (1 + gain)


def closed_loop_bandwidth(params):
    """Frequency at which the closed loop first falls 3 dB below its gain of one in band."""
    level = 1 / np.sqrt(2)
    return float(np.exp(_falling_crossing(lambda f: abs(closed_loop_gain(params, f)), level, grid(params))))


# time-domain loop

@dataclass(frozen=True)
class Start:
    phase: float   # degrees of tank phase from the lock point at the first sampling edge
    vtune: float   # V
    c1: float      # V
    before: float = None  # degrees at the samples before the first edge, by default the start phase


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
    response = np.asarray(params.response, dtype=float)

    # held samples, newest first
    earlier = state[2] if start.before is None else np.radians(start.before)
    samples = np.full(len(response), detector.held_voltage(params, earlier))
    phases, vtunes, c1s, pulses, errors = [], [], [], [], []
    for _ in range(periods):
        phase = state[2]
        samples = np.roll(samples, 1)
        samples[0] = detector.held_voltage(params, phase)
        segments = detector.period_segments(params, phase, wide=wide, helper=helper, held=float(response @ samples))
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
