"""Bank bench: the capacitor bank's code steps at the carries, from the loaded tank at 0.6 V."""

import numpy as np

from .measure import MeasureError
from .oscillator import (BANDS, SETTLE, SWING_TARGET, TAIL_SEARCH_START, WINDOW, kick, log, nodeset,
                         simulate, simulated_ns)
from .deck import F_TARGET

VTUNE = 0.6

# The tank's capacitance goes as 1/f^2, so a code step is taken in 1/f^2 and compared with the mean
# step over the whole bank. That takes out the f^3 growth of the frequency steps toward band 0.
# The steps read are the least significant bit's and the carry into every higher bit, where a
# binary bank goes wrong: codes 0, 1, 2, 3, 4, 7, 8, 15, 16 and 31.
BAND_BITS = BANDS.bit_length() - 1
CARRIES = tuple((1 << bit) - 1 for bit in range(BAND_BITS))
CODES = tuple(sorted({0, BANDS - 1} | set(CARRIES) | {code + 1 for code in CARRIES}))

# Same gmin factor as the tuning bench, for the same reason.
GMIN_STEPPING = ".options gminfactor=100\n"


# measurements

def code_steps(frequencies, carries=CARRIES, codes=BANDS):
    """Step of each carry in units of the mean code step, both in 1/f^2.

    frequencies maps a code to its tank frequency, and must hold code 0, the top code and both
    codes of every carry. A step is positive when the higher code is lower in frequency.
    """
    needed = {0, codes - 1} | set(carries) | {carry + 1 for carry in carries}
    missing = sorted(needed - set(frequencies))
    if missing:
        raise MeasureError(f"codes {missing} have no frequency")
    values = {code: float(frequencies[code]) for code in needed}
    if not all(np.isfinite(value) and value > 0 for value in values.values()):
        raise MeasureError("a code has a missing or non-positive frequency")
    inverse = {code: 1 / value ** 2 for code, value in values.items()}
    mean = (inverse[codes - 1] - inverse[0]) / (codes - 1)
    if not mean > 0:
        raise MeasureError("the top code is not lower in frequency than code 0")
    return {carry: (inverse[carry + 1] - inverse[carry]) / mean for carry in carries}


def step_error_max(steps):
    """Largest distance of a step from the mean step, in mean steps, with its carry."""
    if not steps:
        raise MeasureError("no steps")
    carry = max(steps, key=lambda each: abs(steps[each] - 1))
    return float(abs(steps[carry] - 1)), carry


def run(session):
    guess = nodeset(session) + GMIN_STEPPING
    start = kick(SWING_TARGET, F_TARGET)
    points = [(code, TAIL_SEARCH_START, VTUNE, start) for code in CODES]
    results = simulate(session, "bank", points, SETTLE, WINDOW, guess)
    frequencies = {code: frequency for code, (frequency, _) in zip(CODES, results)}
    for code in CODES:
        log(f"code {code:2d}: {frequencies[code] / 1e9:.5f} GHz")

    steps = code_steps(frequencies)
    for carry, step in steps.items():
        log(f"step {carry} to {carry + 1}: {step:.4f} of the mean step")
    error, worst = step_error_max(steps)
    log(f"largest step error {error:.4f} at the carry from {worst} to {worst + 1}")
    mean = (frequencies[0] - frequencies[BANDS - 1]) / (BANDS - 1)
    return {
        "step_error_max": error,
        "step_min": float(min(steps.values())),
        "step_max": float(max(steps.values())),
        "mean_step_mhz": float(mean / 1e6),
        "simulated_ns": simulated_ns(session),
        "cpu_min": session.cpu_minutes(),
    }
