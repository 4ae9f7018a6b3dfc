"""Loop filter and oscillator as one linear system, integrated exactly over constant-current segments.

State x = (vtune, C1 voltage, tank phase), the voltages counted from the lock vtune and the phase
in radians from the lock point.
"""

from functools import lru_cache

import numpy as np
from scipy.linalg import expm


def matrices(r, c1, c2, kvco):
    a = np.array([[-1 / (r * c2), 1 / (r * c2), 0.0],
                  [1 / (r * c1), -1 / (r * c1), 0.0],
                  [2 * np.pi * kvco, 0.0, 0.0]])
    b = np.array([1 / c2, 0.0, 0.0])
    return a, b


@lru_cache(maxsize=256)
def _step(r, c1, c2, kvco, duration):
    a, b = matrices(r, c1, c2, kvco)
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = a
    augmented[:3, 3] = b
    exact = expm(augmented * duration)
    return exact[:3, :3], exact[:3, 3]


def step(params, duration):
    """(Phi, Gamma) such that x(t + duration) = Phi x(t) + Gamma i for a constant current i."""
    return _step(params.r, params.c1, params.c2, params.kvco, float(duration))


def advance(params, state, segments):
    for duration, current in segments:
        if duration <= 0:
            continue
        phi, gamma = step(params, duration)
        state = phi @ state + gamma * current
    return state
