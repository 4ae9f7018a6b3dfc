import numpy as np
import pytest

from model import acquisition, loop
from model.parameters import GmCurve, Parameters

HELD = np.linspace(-0.5, 0.5, 41)


def params(**changes):
    values = dict(kvco=190e6, amplitude=0.35, gm_curve=GmCurve(tuple(HELD), tuple(-18e-6 * np.clip(HELD, -0.25, 0.25))),
                  d_ratio=0.48, r=9e3, c1=16e-12, c2=0.8e-12, pump_up=80e-6, pump_down=76e-6,
                  dz_narrow_lead=170e-12, dz_narrow_lag=160e-12, dz_wide_lead=500e-12, dz_wide_lag=490e-12)
    values.update(changes)
    return Parameters(**values)


def test_helper_time_constant_known_answer():
    # wn^2 = I Kvco / (N C), zeta = R C1 wn / 2 for the helper's own gain
    p = params()
    current = 78e-6
    natural = np.sqrt(current * 190e6 / (32 * 16.8e-12))
    zeta = 9e3 * 16e-12 * natural / 2
    assert acquisition.helper_time_constant(p) == pytest.approx(1 / (zeta * natural), rel=1e-9)


def test_helper_is_faster_with_more_pump_current():
    assert acquisition.helper_time_constant(params(pump_up=160e-6, pump_down=152e-6)) == pytest.approx(
        acquisition.helper_time_constant(params()) / 2, rel=1e-9)


def test_subsampler_time_constant_follows_the_bandwidth():
    p = params()
    assert acquisition.subsampler_time_constant(p) == pytest.approx(1 / (2 * np.pi * loop.unity_gain_frequency(p)))


def test_lock_range_uses_the_saturated_current():
    # the held swing of 0.35 V passes the 0.25 V limit, so the largest current is 18 uS x 0.25 V
    assert acquisition.lock_range(params()) == pytest.approx(18e-6 * 0.25 * 0.48 * 9e3 * 190e6, rel=1e-9)
    assert acquisition.lock_range(params(amplitude=0.2)) == pytest.approx(18e-6 * 0.2 * 0.48 * 9e3 * 190e6, rel=1e-9)
