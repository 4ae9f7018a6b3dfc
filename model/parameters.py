"""Loop parameters as the block benches measure them at one corner."""

from dataclasses import dataclass, field, replace

import numpy as np

F_REF = 250e6
DIVIDE = 32


class ParameterError(Exception):
    pass


@dataclass(frozen=True)
class GmCurve:
    """Output current into vtune (A) against the held differential voltage (V), as measured."""

    held: tuple
    current: tuple

    def __post_init__(self):
        held = np.asarray(self.held, dtype=float)
        current = np.asarray(self.current, dtype=float)
        if held.ndim != 1 or held.shape != current.shape or len(held) < 3:
            raise ParameterError("a Gm curve needs at least three points of held voltage and current")
        if not (np.all(np.isfinite(held)) and np.all(np.isfinite(current))):
            raise ParameterError("the Gm curve holds a non-finite point")
        if np.any(np.diff(held) <= 0):
            raise ParameterError("the Gm curve's held voltages must rise strictly")
        if not current[0] > 0 > current[-1]:
            raise ParameterError("the Gm curve must source current at its low end and sink it at its high end")

    def zero(self):
        """Held voltage at which the output current falls through zero."""
        held = np.asarray(self.held)
        current = np.asarray(self.current)
        index = int(np.nonzero((current[:-1] > 0) & (current[1:] <= 0))[0][0])
        fraction = current[index] / (current[index] - current[index + 1])
        return float(held[index] + fraction * (held[index + 1] - held[index]))

    def __call__(self, offset):
        """Current at a held voltage offset from the zero. Beyond the ends the end values hold, as the pair saturates."""
        return np.interp(np.asarray(offset, dtype=float) + self.zero(), self.held, self.current)

    def transconductance(self):
        """Small-signal Gm at the zero, positive when a rising held voltage sinks current."""
        held = np.asarray(self.held)
        current = np.asarray(self.current)
        centre = self.zero()
        nearest = np.argsort(np.abs(held - centre))[:3]
        return float(-np.polyfit(held[nearest], current[nearest], 1)[0])


@dataclass(frozen=True)
class Parameters:
    kvco: float            # Hz/V, local slope at the lock vtune
    amplitude: float       # V peak differential, held swing at the sampler
    gm_curve: GmCurve
    d_ratio: float         # share of the period in which the Gm drives vtune
    r: float               # ohm
    c1: float              # F
    c2: float              # F
    pump_up: float         # A
    pump_down: float       # A
    dz_narrow_lead: float  # s, fdiv late
    dz_narrow_lag: float   # s, fdiv early
    dz_wide_lead: float
    dz_wide_lag: float
    vtune_lock: float = 0.6
    f_ref: float = F_REF
    divide: int = DIVIDE
    spread: dict = field(default_factory=dict)
    response: tuple = (1.0,)   # detector's impulse response per period, sums to 1
    window_start: float = 0.0  # s from the sampling edge to the opening of the Gm window

    def __post_init__(self):
        for name in ("kvco", "amplitude", "d_ratio", "r", "c1", "c2", "pump_up", "pump_down",
                     "dz_narrow_lead", "dz_narrow_lag", "dz_wide_lead", "dz_wide_lag", "f_ref"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and np.isfinite(value) and value > 0):
                raise ParameterError(f"{name} must be a positive finite number, not {value!r}")
        if not 0 < self.d_ratio < 1:
            raise ParameterError(f"d_ratio {self.d_ratio} lies outside (0, 1)")
        response = np.asarray(self.response, dtype=float)
        if response.ndim != 1 or len(response) < 1 or not np.all(np.isfinite(response)):
            raise ParameterError("the detector response needs at least one finite value")
        if abs(response.sum() - 1) > 1e-6:
            raise ParameterError(f"the detector response sums to {response.sum():.6f}, not 1")
        if not (np.isfinite(self.window_start) and self.window_start >= 0):
            raise ParameterError(f"window_start {self.window_start!r} must be finite and not negative")
        if self.window_start + self.d_ratio * self.period > self.period:
            raise ParameterError("the Gm window runs past the next sampling edge")

    @property
    def period(self):
        return 1.0 / self.f_ref

    @property
    def f_out(self):
        return self.f_ref * self.divide

    @property
    def gm(self):
        return self.gm_curve.transconductance()

    @property
    def kpd(self):
        """Average detector current per radian of tank phase, A Gm D."""
        return self.amplitude * self.gm * self.d_ratio

    def scaled(self, **factors):
        """A copy with named quantities multiplied by the given factors (gm scales the whole curve)."""
        changes = {}
        for name, factor in factors.items():
            if name == "gm":
                curve = self.gm_curve
                changes["gm_curve"] = GmCurve(tuple(curve.held), tuple(np.asarray(curve.current) * factor))
            else:
                changes[name] = getattr(self, name) * factor
        return replace(self, **changes)
