import numpy as np
import pytest

from bench import lock
from bench.measure import MeasureError

PERIOD = 125e-12


def test_phase_of_edges_after_and_before_a_crossing():
    rises = np.arange(10) * PERIOD
    edges = np.array([2 * PERIOD + PERIOD / 36, 5 * PERIOD - PERIOD / 18])
    assert lock.tank_phase(rises, edges) == pytest.approx([10.0, -20.0])


def test_phase_sign_follows_a_late_edge():
    rises = np.arange(10) * PERIOD
    late = lock.tank_phase(rises, [3 * PERIOD + 2e-12])
    early = lock.tank_phase(rises, [3 * PERIOD - 2e-12])
    assert late[0] > 0 > early[0]
    assert late[0] == pytest.approx(5.76, abs=0.01)


def test_edge_outside_the_crossings_fails():
    with pytest.raises(MeasureError):
        lock.tank_phase(np.arange(5) * PERIOD, [10 * PERIOD])
    with pytest.raises(MeasureError):
        lock.tank_phase([0.0], [0.0])


def test_wander_across_the_wrap():
    assert lock.wander([179.0, -179.0, 178.0]) == pytest.approx(3.0)
    assert lock.wander([-1.0, 2.0, 0.5]) == pytest.approx(3.0)
    assert lock.wander([2.0, 0.5, -1.0]) == pytest.approx(3.0)


def test_wander_needs_two_phases():
    with pytest.raises(MeasureError):
        lock.wander([1.0])
    with pytest.raises(MeasureError):
        lock.wander([1.0, np.nan])


def test_cycles_count_32_per_reference_period():
    rises = np.arange(0, 700) * PERIOD + 10e-12
    assert lock.cycles(rises, 4e-9, 84e-9) == 640
    slow = np.arange(0, 700) * (PERIOD * 1.01) + 10e-12
    assert lock.cycles(slow, 4e-9, 84e-9) < 640


def test_cycles_window_must_be_covered():
    with pytest.raises(MeasureError):
        lock.cycles(np.arange(10) * PERIOD, 0.5 * PERIOD, 20 * PERIOD)


def test_pulse_count_in_a_window():
    time = np.linspace(0, 100e-9, 100001)
    values = np.zeros_like(time)
    for start in (10e-9, 50e-9, 70e-9):
        values[(time >= start) & (time < start + 0.2e-9)] = 1.2
    assert lock.pulse_count(time, values, 0.6, 40e-9, 100e-9) == 2
    assert lock.pulse_count(time, values, 0.6, 0, 40e-9) == 1
    assert lock.pulse_count(time, values, 0.6, 50.1e-9, 60e-9) == 1


def test_rail_power_of_two_rails():
    time = np.linspace(0, 1e-9, 11)
    power = lock.rail_power(time, [np.full(11, -2e-3), np.full(11, -10e-3)], [1.2, 1.5], 0, 1e-9)
    assert power == pytest.approx(2e-3 * 1.2 + 10e-3 * 1.5)
    with pytest.raises(MeasureError):
        lock.rail_power(time, [np.full(11, -2e-3)], [1.2, 1.5], 0, 1e-9)


def test_count_window_lies_between_crossings():
    assert lock.count_offset([0.0, 2.0, -2.0], PERIOD) == pytest.approx(PERIOD / 2)
    assert lock.count_offset([-178.0, 178.0], PERIOD) == pytest.approx(0.0, abs=1e-3 * PERIOD) or \
        lock.count_offset([-178.0, 178.0], PERIOD) == pytest.approx(PERIOD, abs=1e-3 * PERIOD)
    assert lock.count_offset([90.0], PERIOD) == pytest.approx(PERIOD / 4)
    assert lock.count_offset([-90.0], PERIOD) == pytest.approx(3 * PERIOD / 4)


def test_count_window_keeps_640_at_a_half_period_lock():
    # crossings half a period from every sampling edge, with the tank a little fast
    edges = np.arange(0, 21) * 4e-9 + 1e-9
    rises = np.arange(-40, 700) * (PERIOD * 0.99999) + 1e-9 - PERIOD / 2 + 0.3e-12
    phases = lock.tank_phase(rises, edges)
    offset = lock.count_offset(phases, PERIOD)
    assert lock.cycles(rises, edges[0] + offset, edges[-1] + offset) == 640


def test_count_offset_needs_phases():
    with pytest.raises(MeasureError):
        lock.count_offset([], PERIOD)
    with pytest.raises(MeasureError):
        lock.count_offset([np.nan], PERIOD)
