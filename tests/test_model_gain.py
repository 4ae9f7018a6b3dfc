import numpy as np
import pytest

from bench import blocks
from bench import model as model_bench
from bench.measure import MeasureError
from model.parameters import GmCurve

LOCK = 40.0
FUNDAMENTAL = 0.275
THIRD = 0.04
D_RATIO = 0.48
PEAK_CURRENT = 9e-6
KNEE = 0.25


def held_at(phases):
    """A flat-topped held curve, a sine plus its third harmonic, steeper at the lock point than its fundamental."""
    radians = np.radians(np.asarray(phases, dtype=float) - LOCK)
    return FUNDAMENTAL * (np.sin(radians) + THIRD * np.sin(3 * radians))


def static_at(held):
    return -PEAK_CURRENT * np.tanh(np.asarray(held) / KNEE)


def flat_topped_detector():
    phases = np.arange(16) * 22.5 - 170.0
    held = held_at(phases)
    static = static_at(held)
    return blocks.detector_figures(phases, held, static, D_RATIO * static)


def flat_topped_step(step_deg=10.0, periods=5):
    phases = np.array([LOCK - step_deg / 2] * periods + [LOCK + step_deg / 2] * periods)
    held = held_at(phases)
    static = static_at(held)
    return blocks.step_figures(D_RATIO * static, phases, periods, static, held)


def test_model_kpd_is_the_steps_on_a_flat_topped_curve():
    detector, step = flat_topped_detector(), flat_topped_step()
    amplitude, curve = model_bench.step_gain(detector, step)
    assert amplitude * curve.transconductance() * step["d_ratio"] == pytest.approx(step["kpd"], rel=0.02)

    # the whole turn's sine reads the held slope and Kpd low, which is why the step's are taken
    assert detector["amplitude"] < 0.93 * amplitude
    assert detector["kpd"] < 0.93 * step["kpd"]


def test_model_parameters_take_the_steps_kpd():
    detector, step = flat_topped_detector(), flat_topped_step()
    oscillator = {"kvco": 200e6, "kvco_spread": (0.95, 1.05), "vtune_lock": 0.6}
    zones = {(False, "lead"): 170e-12, (False, "lag"): 160e-12, (True, "lead"): 500e-12, (True, "lag"): 490e-12}
    detector = dict(detector, d_spread=(0.99, 1.01), window_start=60e-12)
    step = dict(step, shares=np.ones(5))
    params = model_bench.parameters(oscillator, detector, step, (80e-6, 78e-6), zones, (10e3, 16e-12, 0.6e-12),
                                    (0.95, 1.05), (0.98, 1.02))
    assert params.kpd == pytest.approx(step["kpd"], rel=0.02)
    assert params.d_ratio == step["d_ratio"]


def test_step_gain_keeps_the_curves_shape_and_zero():
    detector, step = flat_topped_detector(), flat_topped_step()
    _, curve = model_bench.step_gain(detector, step)
    measured = GmCurve(*detector["curve"])
    assert curve.zero() == pytest.approx(measured.zero(), abs=1e-12)
    ratio = np.asarray(curve.current) / np.asarray(measured.current)
    assert np.allclose(ratio, ratio[0]) and ratio[0] > 1
    assert curve.transconductance() == pytest.approx(step["gm"], rel=1e-9)


def test_step_gain_refuses_a_garbled_step():
    detector, step = flat_topped_detector(), flat_topped_step()
    for broken in ({"gm": -step["gm"]}, {"amplitude": np.nan}, {"amplitude": 0.0}):
        with pytest.raises(MeasureError):
            model_bench.step_gain(detector, dict(step, **broken))
    with pytest.raises(KeyError):
        model_bench.step_gain(detector, {"gm": step["gm"]})
