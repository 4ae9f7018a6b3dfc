"""Bandwidth with every loop-gain factor at the same edge of its spread."""

from . import loop

FACTORS = ("amplitude", "gm", "d_ratio", "kvco")


def stacked(params, direction):
    """params with each factor at its high (direction +1) or low (-1) edge.

    params.spread maps a factor to (low, high) as ratios to its value here. The filter stays as
    measured, because its own corner is already in the run.
    """
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    missing = [name for name in FACTORS if name not in params.spread]
    if missing:
        raise ValueError(f"no spread for {', '.join(missing)}")
    edge = 1 if direction > 0 else 0
    return params.scaled(**{name: params.spread[name][edge] for name in FACTORS})


def bandwidth_extremes(params):
    """(lowest, highest) unity-gain frequency of the stacked loop, in Hz."""
    return loop.unity_gain_frequency(stacked(params, -1)), loop.unity_gain_frequency(stacked(params, 1))
