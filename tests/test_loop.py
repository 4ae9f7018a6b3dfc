import numpy as np
import pytest

from bench import loop
from bench.measure import MeasureError

PERIOD = 1 / 8e9


class Waves(dict):
    def __init__(self, time, **vectors):
        super().__init__({f"v({name})": values for name, values in vectors.items()})
        self.time = time


class Session:
    vdd = 1.2


def open_loop_waves(edge_phase_deg, fdiv_offset):
    """Tank at 8 GHz, ref_clk falling where the tank is at edge_phase_deg, fdiv rising fdiv_offset after it."""
    time = np.arange(0, 14e-9, 0.5e-12)
    tank = 0.45 * np.sin(2 * np.pi * time / PERIOD)
    first_fall = 5e-9 + edge_phase_deg / 360 * PERIOD
    ref = np.where(((time - first_fall) % 4e-9) < 2e-9, 0.0, 1.2)
    fdiv = np.where(((time - first_fall - fdiv_offset) % 4e-9) < 2e-9, 1.2, 0.0)
    return Waves(time, tank_p=1.5 + tank, tank_n=1.5 - tank, ref_clk=ref, fdiv=fdiv)


def test_delay_puts_the_edge_ten_degrees_after_the_lock_point():
    waves = open_loop_waves(30.0, 0.0)
    delay, _, period = loop.alignment(Session(), waves, lock_estimate=-176.0)
    fraction = delay % PERIOD
    assert period == pytest.approx(PERIOD, rel=1e-4)
    assert (30.0 + 360 * fraction / PERIOD) % 360 == pytest.approx((-176.0 + 10.0) % 360, abs=0.5)


def test_whole_periods_centre_fdiv_on_the_moved_edge():
    for offset in (0.7e-9, -1.3e-9):
        waves = open_loop_waves(0.0, offset)
        delay, remaining, _ = loop.alignment(Session(), waves, lock_estimate=0.0)
        moved = offset - delay
        folded = (moved + 2e-9) % 4e-9 - 2e-9
        assert abs(folded) <= PERIOD / 2 + 1e-12
        assert delay < 4e-9


def test_no_fdiv_edge_fails():
    waves = open_loop_waves(0.0, 0.0)
    waves["v(fdiv)"] = np.zeros_like(waves.time)
    with pytest.raises(MeasureError):
        loop.alignment(Session(), waves, lock_estimate=0.0)
